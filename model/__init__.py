# ------------------------------------------------------------------ __init__.py
# Phase-domain loop and noise model of the synthesizer
