# ------------------------------------------------------------------ test_settle.py
# Accumulator deck, engage hit and model agreement of the settling run

import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import measure
import settle
from ngspice import SimulationError

PERIOD = 1 / settle.REFERENCE_HZ
TARGET = settle.DIVIDE * settle.REFERENCE_HZ
HERE = {"vdd": 1.2, "name": "tt"}


def plant_with(vtunes, frequencies, lock_v, kvco=140e6):
    loop = SimpleNamespace(vtune=lock_v, kvco=kvco)
    return SimpleNamespace(curves={settle.DIVIDE: (7, np.asarray(vtunes), np.asarray(frequencies))},
                           at=lambda divide, where="lock": loop)


def line_curve(lock_v=0.55, kvco=140e6):
    vtunes = np.linspace(0.2, 0.95, 5)
    return plant_with(vtunes, TARGET + kvco * (vtunes - lock_v), lock_v, kvco)


def evaluate(expression, **values):
    """A B-source expression of the deck evaluated in Python."""
    text = expression
    for name, value in values.items():
        text = text.replace(f"v({name})", f"({value!r})")
    text = text.replace("tanh", "np.tanh").replace("sin(", "np.sin(").replace("pi", "np.pi")
    return eval(text, {"np": np})


def source(deck, name):
    found = re.search(rf"(?m)^{name} .*?(?:i|v) = (.*)$", deck)
    assert found, f"no {name} in the deck"
    return found.group(1)


# ------------------------------------------------------------------ accumulator
def test_accumulator_centres_on_the_lock_voltage():
    fit = settle.accumulator(line_curve(0.55, 140e6))

    assert fit["band"] == 7
    assert fit["vtune"] == pytest.approx(0.55)
    assert np.polyval(fit["curve"], 0.1) == pytest.approx(TARGET + 14e6, rel=1e-9)


def test_accumulator_follows_a_bent_curve():
    vtunes = np.linspace(0.2, 0.95, 5)
    bend = 140e6 * (vtunes - 0.55) - 60e6 * (vtunes - 0.55) ** 2
    fit = settle.accumulator(plant_with(vtunes, TARGET + bend, 0.55))

    assert np.polyval(fit["curve"], -0.05) == pytest.approx(TARGET - 7e6 - 0.15e6, rel=1e-6)
    assert np.polyval(fit["curve"], 0.05) == pytest.approx(TARGET + 7e6 - 0.15e6, rel=1e-6)


def test_accumulator_refuses_a_curve_off_the_lock_point():
    vtunes = np.linspace(0.2, 0.95, 5)
    measured = plant_with(vtunes, TARGET + 140e6 * (vtunes - 0.55), 0.60)

    with pytest.raises(SimulationError):
        settle.accumulator(measured)


def test_horner_matches_the_polynomial():
    curve = np.array([3e6, -2e7, 1.4e8, 5.76e9])
    expression = settle.horner(curve, 0.5)

    for vtune in (0.3, 0.5, 0.81):
        assert evaluate(expression, vtune=vtune) == pytest.approx(np.polyval(curve, vtune - 0.5), rel=1e-9)


# ------------------------------------------------------------------ deck
@pytest.fixture
def deck():
    fit = settle.accumulator(line_curve(0.55, 140e6))
    return settle.deck(HERE, fit, settle.plan())


def test_faster_oscillator_advances_div(deck):
    advance = source(deck, "badvance")

    assert evaluate(advance, vtune=0.55) == pytest.approx(0, abs=1e-6)
    assert evaluate(advance, vtune=0.65) == pytest.approx(1e9 * 14e6 / TARGET, rel=1e-6)
    assert evaluate(advance, vtune=0.45) < 0


def test_div_edge_lies_the_step_behind_the_reference(deck):
    wave = source(deck, "bdiv")
    t = settle.REFERENCE_S + 5 * PERIOD + np.linspace(0, PERIOD, 20001)
    level = np.array([evaluate(wave.replace("time", repr(x)), advance=0.0) for x in t])
    rising = np.flatnonzero((level[:-1] < 0.6) & (level[1:] >= 0.6))

    assert rising.size == 1
    k = rising[0]
    crossing = t[k] + (0.6 - level[k]) / (level[k + 1] - level[k]) * (t[k + 1] - t[k])
    behind = (crossing - settle.REFERENCE_S - 25e-12) % PERIOD
    assert behind == pytest.approx(settle.STEP_S, abs=0.2e-12)


def test_div_edge_follows_the_advance(deck):
    wave = source(deck, "bdiv")
    t = settle.REFERENCE_S + np.linspace(0, PERIOD, 20001)

    def rising(advance_ns):
        level = np.array([evaluate(wave.replace("time", repr(x)), advance=advance_ns) for x in t])
        return t[1:][(level[:-1] < 0.6) & (level[1:] >= 0.6)][0]

    assert rising(0.1) - rising(0.0) == pytest.approx(-100e-12, abs=0.2e-12)


def test_deck_releases_the_pfd_and_keeps_the_oscillator_off(deck):
    assert re.search(r"(?m)^xpfd +vdd 0 ref div pfd_rstb up upb dn dnb pfd$", deck)
    assert re.search(r"(?m)^xvco +vdd 0 ib_vco vco_en vtune ", deck)
    assert re.search(r"(?m)^vvco_en +vco_en_src 0 0$", deck)
    assert re.search(r"(?m)^xadaptive .* buffer_en vtune adaptive$", deck)
    assert "set num_threads=1" in deck


def test_plan_orders_pump_release_and_engage():
    times = settle.plan()
    edge = settle.REFERENCE_S + settle.RELEASE_CYCLE * PERIOD

    assert settle.PUMP_ON_S < edge < times["release"] < edge + PERIOD / 2
    assert times["engage"] == pytest.approx(edge + (settle.ENGAGE_CYCLE + 0.5) * PERIOD)
    assert times["stop"] > edge + (settle.CYCLES + 0.5) * PERIOD


# ------------------------------------------------------------------ figures
def test_engage_cycle_is_the_first_edge_after_engage():
    edges = np.arange(10) * PERIOD

    assert settle.engage_cycle(edges, 3.5 * PERIOD) == 4
    with pytest.raises(SimulationError):
        settle.engage_cycle(edges, -PERIOD)
    with pytest.raises(SimulationError):
        settle.engage_cycle(edges, 20 * PERIOD)


def test_engage_hit_is_the_largest_move_after_engage():
    errors = np.array([40, 30, 20, 20, 35, 12, 20, 20, 20, 20, 20, 20, 20, 20]) * 1e-12

    assert settle.engage_hit(errors, 4, 4) == pytest.approx(15e-12)
    assert settle.engage_hit(-errors, 4, 4) == pytest.approx(-15e-12)
    assert settle.engage_hit(errors, 5, 4) == pytest.approx(-23e-12)


def test_engage_hit_needs_cycles_on_both_sides():
    errors = np.zeros(12)

    with pytest.raises(ValueError):
        settle.engage_hit(errors, 0, 4)
    with pytest.raises(ValueError):
        settle.engage_hit(errors, 10, 4)


def test_model_error_is_the_worst_cycle_over_the_step():
    measured = np.array([280, 150, 20, -30, -10, 0]) * 1e-12
    modelled = np.array([280, 170, 10, -58, -12, 1]) * 1e-12

    assert measure.model_error(measured, modelled, 280e-12) == pytest.approx(10.0)
    assert measure.model_error(modelled, measured, -280e-12) == pytest.approx(10.0)
    assert measure.model_error(measured, measured, 280e-12) == 0


@pytest.mark.parametrize("modelled, step", [(np.zeros(5), 280e-12), (np.zeros(6), 0.0),
                                            (np.zeros(6), np.nan)])
def test_model_error_refuses_bad_input(modelled, step):
    with pytest.raises(ValueError):
        measure.model_error(np.zeros(6), modelled, step)


def test_settle_plot_is_written(tmp_path):
    times = np.arange(60) * PERIOD
    errors = 280e-12 * np.exp(-times / 100e-9)

    control = {"times": times[:20], "errors": np.full(20, 280e-12)}

    settle.plot(tmp_path / "lock_settle_tt.png", times, errors, 30.5 * PERIOD, errors * 1.05, control)

    assert Path(tmp_path / "lock_settle_tt.png").stat().st_size > 1000


def test_repeated_time_points_are_dropped():
    t = np.array([0.0, 1.0, 2.0, 2.0])
    kept = settle.drop_repeats([t, np.array([5.0, 6.0, 7.0, 8.0])])

    assert list(kept[0]) == [0.0, 1.0, 2.0]
    assert list(kept[1]) == [5.0, 6.0, 7.0]


def test_time_running_backwards_fails():
    with pytest.raises(SimulationError):
        settle.drop_repeats([np.array([0.0, 2.0, 1.0]), np.zeros(3)])
