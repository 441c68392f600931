# ------------------------------------------------------------------ test_pickers.py
# Worst-point picking of the bench drivers

import itertools
import math
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.special import jv

import modelbench
import relock
import settle
from model import loop as model
from model import time as model_time
from ngspice import SimulationError
from pfdcp import REFERENCE_HZ, summarize

LIMIT_PS = 50


def sideband_dbc(kvco, amplitude, reference=REFERENCE_HZ):
    """First sideband of a carrier modulated by a vtune tone, from Bessel functions."""
    beta = kvco * amplitude / reference
    return 20 * math.log10(jv(1, beta) / jv(0, beta))


# ------------------------------------------------------------------ pfdcp offsets and spur
def lock_ends(kvco_low, kvco_high):
    return {"low":  {"vlock": 0.31, "band": 9, "kvco": kvco_low},
            "high": {"vlock": 0.87, "band": 6, "kvco": kvco_high}}


def pump_point(untrimmed, trimmed, engaged, bypassed, code=6):
    return {"untrimmed": untrimmed, "trimmed": trimmed, "code": code, "visited": [(8, 1), (7, 1), (6, -1)],
            "engaged_ripple": engaged, "bypassed_ripple": bypassed}


# untrimmed, trimmed, engaged ripple and bypassed ripple at each end
OFFSET_CASES = {
    "low worse":       ((-18e-12,  1.2e-12, 60e-6, 240e-6), ( 11e-12, -0.4e-12, 20e-6,  90e-6)),
    "high worse":      (( 11e-12, -0.4e-12, 20e-6,  90e-6), (-18e-12,  1.2e-12, 60e-6, 240e-6)),
    "signs flipped":   (( 18e-12, -1.2e-12, 60e-6, 240e-6), (-11e-12,  0.4e-12, 20e-6,  90e-6)),
    "trim worse high": ((-18e-12,  0.4e-12, 20e-6, 240e-6), ( 11e-12, -1.2e-12, 60e-6,  90e-6)),
}


@pytest.mark.parametrize("low, high", OFFSET_CASES.values(), ids=OFFSET_CASES.keys())
def test_offsets_are_the_worst_of_each_kind(low, high):
    points = {"low": pump_point(*low), "high": pump_point(*high)}
    untrimmed = max(low[0], high[0], key=abs)
    trimmed = max(low[1], high[1], key=abs)

    figures = summarize(lock_ends(140e6, 140e6), points)

    assert figures["offset_untrimmed_signed_ps"] == pytest.approx(untrimmed * 1e12)
    assert figures["offset_untrimmed_ps"] == pytest.approx(abs(untrimmed) * 1e12)
    assert figures["offset_signed_ps"] == pytest.approx(trimmed * 1e12)
    assert figures["offset_ps"] == pytest.approx(abs(trimmed) * 1e12)
    for where, values in (("low", low), ("high", high)):
        assert figures[f"offset_untrimmed_{where}_ps"] == pytest.approx(values[0] * 1e12)
        assert figures[f"offset_{where}_ps"] == pytest.approx(values[1] * 1e12)


@pytest.mark.parametrize("low, high", OFFSET_CASES.values(), ids=OFFSET_CASES.keys())
def test_spur_is_taken_at_the_worse_lock_voltage(low, high):
    points = {"low": pump_point(*low), "high": pump_point(*high)}

    figures = summarize(lock_ends(140e6, 140e6), points)

    assert figures["spur_dbc"] == pytest.approx(sideband_dbc(140e6, max(low[2], high[2])), abs=0.01)
    assert figures["spur_bypassed_dbc"] == pytest.approx(sideband_dbc(140e6, max(low[3], high[3])), abs=0.01)
    for where, values in (("low", low), ("high", high)):
        assert figures[f"spur_{where}_dbc"] == pytest.approx(sideband_dbc(140e6, values[2]), abs=0.01)
        assert figures[f"ripple_{where}_uv"] == pytest.approx(values[2] * 1e6)


@pytest.mark.parametrize("first, second", [("low", "high"), ("high", "low")])
def test_spur_weighs_the_ripple_by_its_own_kvco(first, second):
    # The end with the smaller ripple has three times the Kvco, so it gives the spur.
    kvco = {first: 100e6, second: 300e6}
    ripple = {first: 60e-6, second: 40e-6}
    points = {where: pump_point(5e-12, 1e-12, ripple[where], 4 * ripple[where]) for where in ("low", "high")}

    figures = summarize(lock_ends(kvco["low"], kvco["high"]), points)

    assert figures["spur_dbc"] == pytest.approx(sideband_dbc(300e6, 40e-6), abs=0.01)
    assert figures["spur_bypassed_dbc"] == pytest.approx(sideband_dbc(300e6, 160e-6), abs=0.01)
    assert figures[f"kvco_{second}_mhz_per_v"] == pytest.approx(300)


GARBLED_POINTS = {
    "NaN offset":         lambda points: points["low"].update(trimmed=math.nan),
    "NaN ripple":         lambda points: points["high"].update(engaged_ripple=math.nan),
    "ripple of zero":     lambda points: points["low"].update(bypassed_ripple=0.0),
    "no engaged ripple":  lambda points: points["high"].pop("engaged_ripple"),
    "no high point":      lambda points: points.pop("high"),
}


@pytest.mark.parametrize("garble", GARBLED_POINTS.values(), ids=GARBLED_POINTS.keys())
def test_garbled_trim_points_fail(garble):
    points = {"low": pump_point(*OFFSET_CASES["low worse"][0]), "high": pump_point(*OFFSET_CASES["low worse"][1])}
    garble(points)

    with pytest.raises((SimulationError, KeyError)):
        summarize(lock_ends(140e6, 140e6), points)


# ------------------------------------------------------------------ settle error
def settling_errors(last):
    """200 cycles: a step that decays over the first 100, a 9 ps cycle just ahead of the last
    20, then LAST."""
    errors = 280e-12 * np.exp(-np.arange(200) / 25.0)
    errors[-21] = 9e-12
    errors[-20:] = last
    return errors


LAST_CYCLES = {
    "negative worst":        ([0.4, -3.1, 1.4] + [0.2] * 17, 3.1),
    "positive worst":        ([0.4, 3.1, -1.4] + [0.2] * 17, 3.1),
    "worst on the first":    ([-2.6] + [0.5, -0.3] * 9 + [0.1], 2.6),
    "worst on the last":     ([0.5, -0.3] * 9 + [0.1, 2.6], 2.6),
}


@pytest.mark.parametrize("last, expected_ps", LAST_CYCLES.values(), ids=LAST_CYCLES.keys())
def test_settle_error_is_the_worst_of_the_last_20_cycles(last, expected_ps):
    errors = settling_errors(np.array(last) * 1e-12)

    assert settle.last_error(errors) * 1e12 == pytest.approx(expected_ps)


@pytest.mark.parametrize("errors", [np.array([]), np.full(10, 1e-12), settling_errors(np.full(20, math.nan)),
                                    settling_errors(np.array([1e-12] * 19 + [math.inf]))],
                         ids=["no cycles", "short run", "NaN", "inf"])
def test_settle_error_of_a_missing_or_garbled_run_fails(errors):
    with pytest.raises(ValueError):
        settle.last_error(errors)


# ------------------------------------------------------------------ relock time
@pytest.mark.parametrize("times, index", [([2.9e-6, 1.2e-6, 1.7e-6], 0), ([1.7e-6, 1.2e-6, 2.9e-6], 2),
                                          ([1.2e-6, 2.9e-6, 1.45e-6], 1)])
def test_relock_takes_the_slowest_point(times, index):
    assert relock.slowest(times) == index


@pytest.mark.parametrize("times", [[], [1.2e-6, math.nan, 1.7e-6], [math.inf, 1.2e-6]])
def test_relock_of_missing_or_garbled_times_fails(times):
    with pytest.raises(ValueError):
        relock.slowest(times)


def stub_relock(monkeypatch, tmp_path, settled):
    """relock.run on stand-ins: each point's phase error falls under the limit at the cycle
    given in SETTLED. Returns the run's figures and the labels of the control runs."""
    part = SimpleNamespace(c1=56e-12, c2=2.2e-12, c3=0.82e-12, cvar=0.3e-12)
    loops = {where: SimpleNamespace(label=f"N30 {where}", vtune=0.6, filter=part, extra={"band": 7})
             for where in settled}
    measured = SimpleNamespace(at=lambda divide, where="lock": loops[where])
    controls = []

    def simulate(loop, cycles, engage_cycle=None, start=None):
        if start.pump_on > cycles / relock.REFERENCE_HZ / 2:
            controls.append(loop.label)
            return np.full(cycles, 300e-12)
        errors = np.zeros(cycles)
        errors[:settled[loop.label.split()[-1]]] = 2 * LIMIT_PS * 1e-12
        return errors

    monkeypatch.setattr(relock.plant, "measure", lambda here, divides: measured)
    monkeypatch.setattr(relock, "standby", lambda here, vtunes: [(0.01, 0.2)] * len(vtunes))
    monkeypatch.setattr(relock, "oscillator_start", lambda here, band, vtune: (20e-9, 1.5e-9))
    monkeypatch.setattr(relock, "pump_start", lambda here, vtune: (8e-9, 0.2e-9))
    monkeypatch.setattr(relock, "model_time", SimpleNamespace(Start=model_time.Start, simulate=simulate))
    return relock.run({"folder": tmp_path, "name": "tt", "vdd": 1.2}), controls


@pytest.mark.parametrize("settled, slowest", [({"lock": 150, "low": 420, "high": 260}, "low"),
                                              ({"lock": 150, "low": 260, "high": 420}, "high"),
                                              ({"lock": 420, "low": 150, "high": 260}, "lock")])
def test_relock_run_reports_its_slowest_point(monkeypatch, tmp_path, settled, slowest):
    figures, controls = stub_relock(monkeypatch, tmp_path, settled)
    period_ns = 1e9 / relock.REFERENCE_HZ
    fastest = min(settled, key=settled.get)

    assert figures["time_ns"] == pytest.approx(figures[f"time_{slowest}_ns"])
    assert figures["time_ns"] - figures[f"time_{fastest}_ns"] == pytest.approx(270 * period_ns)
    assert controls == [f"N30 {slowest}"]


# ------------------------------------------------------------------ model margin
def model_loop(kvco):
    part = model.Filter(6.8e3, 56e-12, 2.2e-12, 4.7e3, 0.82e-12, 0.3e-12, 2e3, 2.4e-12)
    return model.Loop(icp_up=400e-6, icp_dn=400e-6, kvco=kvco, divide=30, vtune=0.6, filter=part,
                      label=f"{kvco / 1e6:.0f} MHz/V")


# At 70, 100 and 200 MHz/V the crossover lies near 1.0, 1.4 and 2.6 MHz. The least margin
# is at 200 MHz/V, the most at 100 MHz/V, and 70 MHz/V lies nearest the bandwidth row.
MARGIN_LOOPS = [model_loop(kvco) for kvco in (70e6, 100e6, 200e6)]
MARGIN_FIGURES = {loop.label: model.summary(loop) for loop in MARGIN_LOOPS}


def test_margin_loops_spread_apart():
    margins = sorted(figure.margin_deg for figure in MARGIN_FIGURES.values())

    assert margins[1] - margins[0] > 2 and margins[2] - margins[1] > 1
    assert min(MARGIN_FIGURES, key=lambda label: MARGIN_FIGURES[label].margin_deg) == "200 MHz/V"
    assert modelbench.nearest_limit([figure.crossover_hz for figure in MARGIN_FIGURES.values()]) == 0


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))), ids=str)
def test_model_takes_the_worst_margin_in_any_order(order):
    loops = [MARGIN_LOOPS[k] for k in order]
    least = MARGIN_FIGURES["200 MHz/V"]
    nearest = MARGIN_FIGURES["70 MHz/V"]

    found = modelbench.worst(loops, True)

    assert found["pm_deg"] == pytest.approx(least.margin_deg, abs=1e-9)
    assert found["pm_sampled"] == pytest.approx(least.margin_deg - 180 * least.crossover_hz / REFERENCE_HZ,
                                                abs=1e-9)
    assert found["point"] == "70 MHz/V"
    assert found["bw_mhz"] == pytest.approx(nearest.crossover_hz / 1e6)
    assert found["closed_mhz"] == pytest.approx(nearest.closed_loop_hz / 1e6)
    assert found["bw_low_mhz"] == pytest.approx(nearest.crossover_hz / 1e6)
    assert found["bw_high_mhz"] == pytest.approx(least.crossover_hz / 1e6)


@pytest.mark.parametrize("crossovers, index", [([1.9e6, 1.3e6, 2.5e6], 1), ([2.5e6, 1.3e6, 1.9e6], 1),
                                               ([1.5e6, 1.9e6, 3.0e6], 2), ([3.0e6, 1.9e6, 1.5e6], 0),
                                               ([0.9e6, 3.3e6], 0), ([3.3e6, 0.9e6], 1)])
def test_nearest_limit_in_both_orders(crossovers, index):
    assert modelbench.nearest_limit(crossovers) == index


@pytest.mark.parametrize("loops", [[], [MARGIN_LOOPS[0], model_loop(math.nan)]], ids=["no loops", "NaN Kvco"])
def test_model_margin_of_missing_or_garbled_loops_fails(loops):
    with pytest.raises(ValueError):
        modelbench.worst(loops, True)
