# ------------------------------------------------------------------ conftest.py
# Bench code and the model on the import path

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT)]
