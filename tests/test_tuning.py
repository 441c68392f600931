# ------------------------------------------------------------------ test_tuning.py
# Swing, gain, lock window and stress figures of the tuning bench

import re

import numpy as np
import pytest

from ngspice import SimulationError
from tuning import follow_range, gain_spread, kvco, landing, start, stress, stressed_devices, window


# ------------------------------------------------------------------ follow_range
def buffer_sweep(low, high, step=0.005, supply=1.2):
    """Ideal follower clipped at low and high, swept over the supply."""
    vin = np.arange(0.0, supply + step / 2, step)
    return vin, np.clip(vin, low, high)


def test_follow_range_of_clipped_follower():
    vin, vout = buffer_sweep(0.2, 0.95)

    low, high = follow_range(vin, vout)

    assert low == pytest.approx(0.2, abs=0.011)
    assert high == pytest.approx(0.95, abs=0.011)


def test_follow_range_is_reported_at_the_output():
    vin, vout = buffer_sweep(0.2, 0.95)
    vout = vout + 0.004

    low, high = follow_range(vin, vout)

    assert low == pytest.approx(vout[np.flatnonzero(np.abs(vout - vin) <= 0.01)[0]])
    assert high > low


def test_follow_range_keeps_the_longer_of_two_runs():
    vin, vout = buffer_sweep(0.0, 1.2)
    vout = vout.copy()
    vout[(vin > 0.3) & (vin < 0.35)] += 0.05

    assert follow_range(vin, vout)[0] == pytest.approx(0.35, abs=0.006)

    vout = np.clip(vin, 0.0, 1.2)
    vout[(vin > 0.85) & (vin < 0.9)] += 0.05

    assert follow_range(vin, vout)[1] == pytest.approx(0.85, abs=0.006)


def test_follow_range_tolerance_is_ten_millivolts():
    vin, vout = buffer_sweep(0.0, 1.2)

    assert follow_range(vin, vout + 0.009) == pytest.approx((0.009, 1.209), abs=1e-9)
    with pytest.raises(SimulationError):
        follow_range(vin, vout + 0.011)


@pytest.mark.parametrize("vin, vout", [
    ([], []),
    ([0.0, 0.1], [0.0, 0.1]),
    ([0.0, 0.1, 0.2], [0.0, 0.1]),
    ([0.0, 0.1, 0.2], [0.0, np.nan, 0.2]),
])
def test_follow_range_refuses_garbled_sweep(vin, vout):
    with pytest.raises(SimulationError):
        follow_range(vin, vout)


# ------------------------------------------------------------------ kvco
VTUNES = np.linspace(0.2, 0.95, 5)


def test_kvco_slope_of_the_band_nearest_target():
    slopes = np.array([0.10, 0.14, 0.20])
    middles = np.array([6.0, 5.81, 5.6])
    curves = middles[:, None] + slopes[:, None] * (VTUNES - VTUNES[2])

    band, slope = kvco(curves, VTUNES)

    assert band == 1
    assert slope == pytest.approx(140.0)


def test_kvco_band_choice_in_both_orders():
    curves = np.array([5.79, 5.82])[:, None] + 0.1 * (VTUNES - VTUNES[2])

    assert kvco(curves, VTUNES)[0] == 0
    assert kvco(curves[::-1], VTUNES)[0] == 1


def test_kvco_keeps_its_sign():
    curves = np.array([[5.8 - 0.14 * (v - VTUNES[2]) for v in VTUNES]])

    assert kvco(curves, VTUNES)[1] == pytest.approx(-140.0)


@pytest.mark.parametrize("curves, vtunes", [
    (np.empty((0, 5)), VTUNES),
    (np.ones((2, 4)), VTUNES),
    (np.array([[5.8, np.nan, 5.9, 5.95, 6.0]]), VTUNES),
    (np.ones((2, 2)), VTUNES[:2]),
])
def test_kvco_refuses_garbled_curves(curves, vtunes):
    with pytest.raises(SimulationError):
        kvco(curves, vtunes)


# ------------------------------------------------------------------ landing
MIDDLES = np.array([6.2, 6.15, 6.1, 6.05, 6.0, 5.95, 5.9, 5.85, 5.8, 5.75, 5.7])


def test_landing_takes_the_nearest_band_and_half_the_gaps():
    band, low, high = landing(MIDDLES, 5.76, resolution=0.005)

    assert band == 9
    assert low == pytest.approx(5.75 - 0.025 - 0.005)
    assert high == pytest.approx(5.75 + 0.025 + 0.005)


def test_landing_uses_frequency_order_not_code_order():
    middles = np.array([5.80, 5.70, 5.75, 5.90])

    band, low, high = landing(middles, 5.74, resolution=0.0)

    assert band == 2
    assert low == pytest.approx(5.725)
    assert high == pytest.approx(5.775)


def test_landing_at_the_last_band_reuses_the_inner_gap():
    band, low, high = landing(MIDDLES, 5.69, resolution=0.0)

    assert band == 10
    assert high - low == pytest.approx(0.05)


@pytest.mark.parametrize("middles", [[5.8], [5.8, np.nan], [[5.8, 5.9]]])
def test_landing_refuses_garbled_centres(middles):
    with pytest.raises(SimulationError):
        landing(middles, 5.8)


# ------------------------------------------------------------------ window and gain spread
VFINE = np.linspace(0.2, 1.0, 9)


def test_window_inverts_a_straight_curve():
    curve = 5.8 + 0.14 * (VFINE - 0.6)

    low, high = window(VFINE, curve, 5.8 - 0.028, 5.8 + 0.028)

    assert low == pytest.approx(0.4)
    assert high == pytest.approx(0.8)


def test_window_refuses_a_target_off_the_band():
    curve = 5.8 + 0.14 * (VFINE - 0.6)

    with pytest.raises(SimulationError):
        window(VFINE, curve, 5.7, 5.8)


def test_window_refuses_a_falling_curve():
    curve = 5.8 - 0.14 * (VFINE - 0.6)

    with pytest.raises(SimulationError):
        window(VFINE, curve, 5.79, 5.81)


def test_gain_spread_of_a_straight_curve_is_flat():
    curve = 5.8 + 0.14 * (VFINE - 0.6)

    assert gain_spread(VFINE, curve, 0.43, 0.77) == pytest.approx((140.0, 140.0))


def test_gain_spread_sees_only_the_window():
    slopes = np.array([0.05, 0.14, 0.14, 0.14, 0.14, 0.10, 0.02, 0.02])
    curve = 5.7 + np.concatenate(([0.0], np.cumsum(slopes * 0.1)))

    largest, smallest = gain_spread(VFINE, curve, 0.3, 0.7)

    assert largest == pytest.approx(140.0)
    assert smallest == pytest.approx(140.0)
    assert gain_spread(VFINE, curve, 0.3, 0.8)[1] == pytest.approx(100.0)


# ------------------------------------------------------------------ device stress
CELLS = """
.subckt vco vdd vss ib en vtune band3 band2 band1 band0 tp tn
XMN1 tp tn tail vss sg13_lv_nmos w=72u l=0.13u ng=36 m=1
XMV0P vtune g0p vtune vss sg13_lv_nmos w=48u l=0.25u ng=48 m=1 rfmode=1
XCV0P tp g0p cap_cmim w=6.4u l=6.4u m=1
XRB0P b0p b0b vss rppd w=0.5u l=40u m=1 b=0
.ends
.subckt prescaler vdd vss ib inp inn mc en out
XCCP inp ckp cap_cmim w=6e-6 l=6e-6 m=1
XM1CT t1 ckp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM1A m1p q1p t1 vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1
.ends
.subckt outbuf vdd vss ib inp inn en outp outn
XCcouplen inn gaten cap_cmim w=6.27u l=6.27u m=1
XMminus outp gaten tail vss sg13_lv_nmos w=10u l=0.13u ng=4 m=1
XMtail tail bias vss vss sg13_lv_nmos w=200u l=0.13u ng=40 m=1
.ends
"""


def test_stressed_devices_are_the_oscillator_and_the_driven_gates():
    devices = dict(stressed_devices(CELLS))

    assert devices == {
        "xvco.xmn1": ["tp", "tn", "xvco.tail", "0"],
        "xvco.xmv0p": ["vtune", "xvco.g0p", "vtune", "0"],
        "xpre.xm1ct": ["xpre.t1", "xpre.ckp", "0", "0"],
        "xout.xmminus": ["outp", "xout.gaten", "xout.tail", "0"],
    }


def test_stressed_devices_refuse_a_missing_cell():
    with pytest.raises(SimulationError):
        stressed_devices(CELLS.replace(".subckt outbuf", ".subckt other"))


def test_stress_is_the_widest_spread_of_any_device():
    t = np.linspace(0.0, 1e-9, 5)
    nodes = ["a", "b", "c"]
    columns = [np.array([0.2, 1.3, 0.2, 0.2, 0.2]), np.full(5, 0.1), np.full(5, 1.0)]
    devices = [("one", ["a", "b", "b", "0"]), ("two", ["c", "c", "c", "0"])]

    assert stress(t, columns, nodes, devices) == pytest.approx(1.3)


# ------------------------------------------------------------------ settled start
def test_start_holds_the_tank_centre_and_the_slow_nodes():
    lines = start({"centre": 0.76, "swing": 1.3, "frequency": 5.8e9,
                   "nodes": {"ib_vco": 0.39, "xvco.nbias": 0.391}})

    assert ".ic v(tp)=0.76 v(tn)=0.76 v(ib_vco)=0.39 v(xvco.nbias)=0.391" in lines
    assert re.search(r"^\.param kick=4\.6e-13$", lines, re.M)


def test_start_takes_a_trimmed_kick_when_the_settling_run_gives_one():
    lines = start({"centre": 0.76, "swing": 1.3, "kick": 3.2e-13, "nodes": {}})

    assert re.search(r"^\.param kick=3\.2e-13$", lines, re.M)


# ------------------------------------------------------------------ near_channels
def scripted_bank(step_mhz, monkeypatch, calls):
    """Bank falling STEP_MHZ a code from 6.3 GHz at mid-swing, counted by run."""
    import tuning

    def oscillate(here, points, name, guesses=""):
        calls.append([band for band, _ in points])
        return np.array([6.3 - step_mhz * 1e-3 * band for band, _ in points])

    monkeypatch.setattr(tuning, "oscillate", oscillate)
    return tuning


@pytest.mark.parametrize("channels", [(5.76e9, 5.952e9), (5.952e9, 5.76e9)])
def test_near_channels_holds_each_channel_and_its_neighbours(monkeypatch, channels):
    calls = []
    tuning = scripted_bank(45, monkeypatch, calls)

    middles = tuning.near_channels({}, 0.58, "", channels)

    for channel in channels:
        nearest = int(round((6.3e9 - channel) / 45e6))
        assert {nearest - 1, nearest, nearest + 1} <= set(middles)
    assert middles[12] == pytest.approx(6.3e9 - 12 * 45e6)
    assert len(middles) < 16
    assert calls[0] == tuning.FIRST_BANDS


def test_near_channels_refuses_a_bank_that_rises(monkeypatch):
    calls = []
    tuning = scripted_bank(-45, monkeypatch, calls)

    with pytest.raises(SimulationError, match="do not fall"):
        tuning.near_channels({}, 0.58, "", [5.76e9])


# ------------------------------------------------------------------ oscillate
def scripted_tank(decks):
    """Stands in for ngspice.run on oscillate's decks: each wrdata file gets a sine at
    6.3 GHz less 50 MHz a code plus 150 MHz/V, from the alter lines before it."""
    def run(folder, name, body, header, netlist, includes=()):
        bits, vtune, points = {}, None, []
        for line in body.splitlines():
            if match := re.match(r"alter vband(\d) dc = (\S+)", line):
                bits[int(match.group(1))] = float(match.group(2)) > 0
            elif match := re.match(r"alter vtune dc = (\S+)", line):
                vtune = float(match.group(1))
            elif match := re.match(r"wrdata (\S+) ", line):
                band = sum(int(bits[k]) << k for k in range(4))
                t = np.arange(0.0, 2.2e-9, 1e-12)
                frequency = 1e9 * (6.3 - 0.05 * band + 0.15 * (vtune - 0.6))
                np.savetxt(match.group(1), np.column_stack((t, np.sin(2 * np.pi * frequency * t))))
                points.append((band, vtune))
        decks[name] = points
        return ""
    return run


@pytest.mark.parametrize("count", [1, 2, 3, 7, 49])
def test_oscillate_runs_every_point_once_and_keeps_their_order(tmp_path, monkeypatch, count):
    import ngspice
    import tuning

    decks = {}
    monkeypatch.setattr(ngspice, "run", scripted_tank(decks))
    points = [(band % 16, 0.2 + 0.8 * k / count) for k, band in enumerate(range(3, 3 + count))]

    here = {"vdd": 1.2, "folder": tmp_path, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    found = tuning.oscillate(here, points, "bands")

    expected = [6.3 - 0.05 * band + 0.15 * (vtune - 0.6) for band, vtune in points]
    assert found == pytest.approx(expected, abs=2e-4)
    shares = min(count, tuning.OSCILLATE_WORKERS)
    assert sorted(decks) == (["bands"] if shares == 1 else [f"bands_w{j}" for j in range(shares)])
    assert [point for name in sorted(decks) for point in decks[name]] == [(band, round(vtune, 4)) for band, vtune in points]
