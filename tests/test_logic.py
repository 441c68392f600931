# ------------------------------------------------------------------ test_logic.py
# Logic bench driver, plant model and synthesis of the logic

import shutil
import subprocess
from pathlib import Path

import pytest

import logic
import logic_plant
from logic_plant import DIVIDE, F_REF, REF_FS, Controls, Plant
from ngspice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"
ROOT  = Path(__file__).resolve().parent.parent
MIXED = {"reset_outputs", "startup_search", "aperture", "bad_writes"}


# ------------------------------------------------------------------ results
def test_figures_count_misses_apart_from_the_reset_test(capsys):
    found = logic.figures(CASES / "logic_results_mixed.xml", CASES / "logic_reset_clean.json", MIXED)

    assert found == {"failures": 1, "cases": 3, "unknown_outputs": 0}
    assert "miss: aperture" in capsys.readouterr().out


def test_figures_carry_unknown_outputs():
    found = logic.figures(CASES / "logic_results_mixed.xml", CASES / "logic_reset_unknown.json", MIXED)

    assert found["unknown_outputs"] == 3


def test_a_case_that_did_not_run_fails():
    with pytest.raises(SimulationError, match="drift_restart"):
        logic.figures(CASES / "logic_results_mixed.xml", CASES / "logic_reset_clean.json",
                      MIXED | {"drift_restart"})


@pytest.mark.parametrize("results, reset", [
    ("logic_results_garbled.xml", "logic_reset_clean.json"),
    ("logic_results_skipped.xml", "logic_reset_clean.json"),
    ("logic_results_reset_only.xml", "logic_reset_clean.json"),
    ("logic_results_mixed.xml", "logic_reset_garbled.json"),
    ("logic_results_mixed.xml", "no_such_record.json"),
    ("no_such_results.xml", "logic_reset_clean.json"),
])
def test_missing_or_garbled_inputs_fail(results, reset):
    with pytest.raises(SimulationError):
        logic.figures(CASES / results, CASES / reset, {"reset_outputs"})


def test_every_case_of_the_bench_is_found():
    names = logic.defined(ROOT / "benches" / "logic_tb.py")

    assert logic.RESET in names
    assert len(names - {logic.RESET}) >= 8


# ------------------------------------------------------------------ plant
def test_higher_band_code_is_slower_by_one_step():
    plant = Plant()

    assert plant.centre(0) - plant.centre(1) == pytest.approx(45e6)
    assert plant.centre(0) > plant.centre(15)
    assert plant.centre(0) - plant.centre(15) == pytest.approx(15 * 45e6)


def test_band_span_over_the_swing():
    plant = Plant()
    low = plant.frequency(7, plant.clamp(-1.0))
    high = plant.frequency(7, plant.clamp(2.0))

    assert high - low == pytest.approx(105e6)


def test_needed_vtune_gives_the_channel_frequency():
    plant = Plant(kvco_scale=0.7)
    for channel in (0, 1):
        vtune = plant.needed(6, channel)
        assert plant.frequency(6, vtune) == pytest.approx(DIVIDE[channel] * F_REF)


def test_strong_up_source_leads_and_trim_down_reduces_it():
    plant = Plant(mismatch=0.05)

    assert plant.lead_fs(8) == pytest.approx(10_000)
    assert plant.lead_fs(5) == pytest.approx(-2_000)
    assert Plant(mismatch=-0.05).lead_fs(8) < 0


def test_locked_edges_sit_at_the_reference_less_the_lead():
    plant = Plant(mismatch=0.05)
    word = (1 << 11) | (1 << 12) | (1 << 16) | (1 << 17) | (8 << 4) | 9
    controls = Controls(word)
    plant.vtune = plant.needed(9, 0)

    edge = plant.next_edge(100 * REF_FS, 100 * REF_FS, controls)
    following = plant.next_edge(edge, edge, controls)

    assert plant.locked
    assert (edge + 10_000 - logic_plant.REF_HALF_FS) % REF_FS == 0
    assert following - edge == REF_FS


def test_controls_unpack_every_field():
    word = (1 << 18) | (1 << 15) | (1 << 10) | (2 << 8) | (13 << 4) | 6
    controls = Controls(word)

    assert (controls.band, controls.trim, controls.gain, controls.s) == (6, 13, 2, 1)
    assert controls.lck and controls.engage and not controls.preset and not controls.closed


# ------------------------------------------------------------------ synthesis
def test_logic_synthesises_in_yosys():
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not installed")
    sources = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    script = f"read_slang {sources}; synth -top solaf_ctrl; select -assert-none t:$_DLATCH*; stat"
    done = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, timeout=300)

    assert done.returncode == 0, (done.stdout + done.stderr)[-2000:]
    assert "=== solaf_ctrl ===" in done.stdout
