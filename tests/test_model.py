# ------------------------------------------------------------------ test_model.py
# Loop model, its time-domain twin and the plant's arithmetic

import numpy as np
import pytest
from scipy.interpolate import CubicSpline

import modelbench
import plant
from model import loop as model
from model import time as timing
from ngspice import SimulationError

REFERENCE_HZ = 192e6


# ------------------------------------------------------------------ hand check
# Second-order filter, R1 10 k, C1 150 pF, C2 10 pF, with the third pole and the
# adaptive pole pushed beyond 100 GHz. For a type-2 loop
#   G = K (1 + s tz) / (s^2 Ct (1 + s tp)),  K = Icp Kvco / N,  Ct = C1 + C2
#   tz = R1 C1 = 1.5 us,  tp = R1 C1 C2 / Ct = 93.75 ns,  tz / tp = 16
# The margin peaks at wc = 1 / sqrt(tz tp) = 4 / tz = 2.6667e6 rad/s (424.41 kHz),
# where |1 + j wc tz| / |1 + j wc tp| = sqrt(17) / (sqrt(17) / 4) = 4, so |G| = 1 needs
#   K = wc^2 Ct / 4 = 7.1111e12 * 160e-12 / 4 = 284.44 A Hz / V
# and Icp 100 uA with N = 10 takes Kvco = 28.444 MHz/V. The margin there is
#   atan(4) - atan(1/4) = 75.964 - 14.036 = 61.93 deg.
HAND_CROSSOVER_HZ = 424.41e3
HAND_MARGIN_DEG = 61.93


def hand_loop(**measured):
    part = model.Filter(r1=10e3, c1=150e-12, c2=10e-12, r3=1.0, c3=1e-18, cvar=0.0, r4=1.0, c4=1e-18)
    return model.Loop(icp_up=100e-6, icp_dn=100e-6, kvco=28.444e6, divide=10, vtune=0.6, filter=part,
                      **measured)


@pytest.mark.parametrize("engaged", [False, True])
def test_crossover_and_margin_match_the_hand_figures(engaged):
    loop = hand_loop()

    assert model.crossover(loop, engaged) == pytest.approx(HAND_CROSSOVER_HZ, rel=2e-3)
    assert model.phase_margin(loop, engaged) == pytest.approx(HAND_MARGIN_DEG, abs=0.05)


def test_measured_data_gives_the_same_figures():
    frequency = np.geomspace(1e3, 1e9, 241)
    part = hand_loop().filter
    loop = hand_loop(frequency=frequency, z_bypassed=part.z(frequency, False), z_engaged=part.z(frequency, True))

    assert model.crossover(loop) == pytest.approx(HAND_CROSSOVER_HZ, rel=2e-3)
    assert model.phase_margin(loop) == pytest.approx(HAND_MARGIN_DEG, abs=0.1)


def test_gain_moves_the_crossover_off_the_margin_peak():
    loop = hand_loop()

    assert model.crossover(loop, gain=2.0) > HAND_CROSSOVER_HZ
    assert model.phase_margin(loop, gain=2.0) < HAND_MARGIN_DEG
    assert model.phase_margin(loop, gain=0.5) < HAND_MARGIN_DEG


def test_closed_loop_3db_lies_above_the_crossover():
    loop = hand_loop()

    assert HAND_CROSSOVER_HZ < model.closed_loop_3db(loop) < 4 * HAND_CROSSOVER_HZ


def test_measured_data_is_not_extrapolated():
    frequency = np.geomspace(1e4, 1e8, 81)
    part = hand_loop().filter
    loop = hand_loop(frequency=frequency, z_bypassed=part.z(frequency, False), z_engaged=part.z(frequency, True))

    with pytest.raises(ValueError):
        loop.z(np.array([1e3]))


def test_rational_form_equals_the_network():
    part = model.Filter(6.8e3, 56e-12, 2.2e-12, 4.7e3, 0.82e-12, 0.3e-12, 2e3, 2.4e-12)
    f = np.geomspace(1e3, 1e9, 31)
    s = 2j * np.pi * f
    for engaged in (False, True):
        numerator, denominator = part.rational(engaged)
        assert np.allclose(np.polyval(numerator, s) / np.polyval(denominator, s), part.z(f, engaged), rtol=1e-9)


# ------------------------------------------------------------------ time model
def plan_loop(**changes):
    part = model.Filter(6.8e3, 56e-12, 2.2e-12, 4.7e3, 0.82e-12, 0.3e-12, 2e3, 2.4e-12)
    values = dict(icp_up=400e-6, icp_dn=400e-6, kvco=140e6, divide=30, vtune=0.6, filter=part,
                  overlap_s=1e-12)
    values.update(changes)
    return model.Loop(**values)


@pytest.mark.parametrize("engaged", [False, True])
def test_small_step_follows_the_closed_loop(engaged):
    loop = plan_loop()
    step = 5e-12
    cycles = 300

    errors = timing.simulate(loop, cycles, phase_step=step, engage_cycle=0 if engaged else None)
    expected = step * model.error_step(loop, np.arange(cycles) / REFERENCE_HZ, engaged)

    assert errors[0] == pytest.approx(step, rel=1e-6)
    assert np.max(np.abs(errors - expected)) < 0.05 * step
    assert abs(errors[-1]) < 0.02 * step


def test_settles_to_the_static_offset_of_the_mismatch():
    # Iup 420 uA, Idn 380 uA, 200 ps overlap: DN leads by 200 * 40 / 380 = 21.05 ps
    loop = plan_loop(icp_up=420e-6, icp_dn=380e-6, overlap_s=200e-12)

    assert timing.static_offset(loop) == pytest.approx(-21.05e-12, abs=0.01e-12)
    errors = timing.simulate(loop, 400, phase_step=50e-12)
    assert errors[-1] == pytest.approx(-21.05e-12, abs=0.2e-12)


def test_switching_charge_moves_the_static_offset():
    # 400 uA both ways, 200 ps overlap, 8 fC taken out every cycle: UP runs 20 ps longer
    loop = plan_loop(overlap_s=200e-12, pulse_charge=-8e-15)

    assert timing.static_offset(loop) == pytest.approx(20e-12, abs=0.01e-12)
    errors = timing.simulate(loop, 400, phase_step=50e-12)
    assert errors[-1] == pytest.approx(20e-12, abs=0.2e-12)


def test_engage_in_lock_carries_the_capacitors_across():
    loop = plan_loop()

    errors = timing.simulate(loop, 60, engage_cycle=30)
    assert np.max(np.abs(errors)) < 0.05e-12


def test_fast_oscillator_pulls_the_div_edge_ahead():
    errors = timing.simulate(plan_loop(), 400, frequency_step=5e6)

    assert np.min(errors) < -20e-12
    assert abs(errors[-1]) < 0.5e-12


def test_pump_held_off_lets_the_phase_drift():
    loop = plan_loop()
    start = timing.Start(c1_error=0.0, delay=10e-12, pump_on=1.0)

    errors = timing.simulate(loop, 20, frequency_step=1e6, start=start)
    # free running 1 MHz fast at N = 30: the div edge gains 1e6 / 5.76e9 of a period a cycle
    drift = 1e6 / (30 * REFERENCE_HZ) / REFERENCE_HZ
    assert np.allclose(np.diff(errors), -drift, rtol=1e-6)


def bent_curve(square=-4e8, cube=-3e9, vtune=0.6, kvco=140e6):
    """Points of a band whose frequency departs from the tangent at VTUNE by a cubic."""
    v = np.linspace(0.2, 1.0, 9)
    d = v - vtune
    return v, 30 * REFERENCE_HZ + kvco * d + square * d ** 2 + cube * d ** 3


def test_curve_steps_match_a_fine_integration():
    # One 2 ns step on the curve against the straight step plus the curve's departure
    # from its tangent, summed by the midpoint rule along the same network's vtune.
    vtunes, frequencies = bent_curve()
    spline = CubicSpline(vtunes, frequencies)
    bent = timing._Mode(plan_loop(curve=(vtunes, frequencies)), False, 30 * REFERENCE_HZ)
    straight = timing._Mode(plan_loop(), False, 30 * REFERENCE_HZ)
    x = np.array([0.70, 0.66, 0.64, 0.64, 0.0])
    h, pieces = 2e-9, 4000

    extra = 0.0
    for k in range(pieces):
        vtune = straight.step(x, 400e-6, (k + 0.5) * h / pieces)[2]
        extra += (spline(vtune) - spline(0.6) - 140e6 * (vtune - 0.6)) * h / pieces
    whole = bent.step(x, 400e-6, h)
    linear = straight.step(x, 400e-6, h)

    assert np.allclose(whole[:4], linear[:4], rtol=1e-12)
    assert whole[4] - linear[4] == pytest.approx(extra, rel=1e-6)


def test_a_straight_curve_leaves_the_linear_loop():
    straight = timing.simulate(plan_loop(), 200, phase_step=100e-12)
    curved = timing.simulate(plan_loop(curve=bent_curve(0.0, 0.0)), 200, phase_step=100e-12)

    assert np.allclose(straight, curved, rtol=0, atol=1e-17)


def test_a_curve_that_flattens_above_the_lock_voltage_slows_the_pull_in():
    # div lags, so UP raises vtune into the flat part of the curve: the error falls later
    step = 200e-12
    straight = timing.simulate(plan_loop(), 60, phase_step=step)
    flattening = timing.simulate(plan_loop(curve=bent_curve(-3e8, -2e9)), 60, phase_step=step)

    assert np.all(flattening[5:25] > straight[5:25])
    assert abs(flattening[-1] - straight[-1]) < 0.1 * step


def test_the_curve_goes_on_along_its_end_slope():
    vtunes, frequencies = bent_curve()
    bend = timing._bend(plan_loop(curve=(vtunes, frequencies)))
    slope = CubicSpline(vtunes, frequencies)(1.0, 1)

    assert bend(1.3) - bend(1.2) == pytest.approx((slope - 140e6) * 0.1, rel=1e-9)


def test_a_curve_of_three_points_fails():
    with pytest.raises(ValueError, match="four or more"):
        timing.simulate(plan_loop(curve=([0.2, 0.6, 1.0], [5.7e9, 5.76e9, 5.8e9])), 10)


# ------------------------------------------------------------------ plant arithmetic
def test_lock_window_on_a_straight_band():
    vtunes = np.linspace(0.2, 1.0, 5)
    curve = 5.8e9 + 140e6 * (vtunes - 0.6)

    window = plant.lock_window(vtunes, curve, 0.6, 5.76e9)

    assert window["lock"][0] == pytest.approx(0.6 - 40e6 / 140e6, abs=1e-9)
    assert window["low"][0] == pytest.approx(0.6 - 28e6 / 140e6, abs=1e-9)
    assert window["high"][0] == pytest.approx(0.6 + 28e6 / 140e6, abs=1e-9)
    for vtune, kvco, reached in window.values():
        assert kvco == pytest.approx(140e6, rel=1e-9)
        assert reached


def test_lock_point_out_of_reach_fails():
    vtunes = np.linspace(0.2, 1.0, 5)
    curve = 5.8e9 + 140e6 * (vtunes - 0.6)

    with pytest.raises(SimulationError):
        plant.lock_window(vtunes, curve, 0.6, 5.952e9)


def test_window_end_out_of_reach_is_taken_at_the_curve_end():
    # flat above 0.6 V: the band's centre plus 28 MHz is never reached
    vtunes = np.linspace(0.2, 1.0, 9)
    curve = 5.8e9 + 140e6 * np.minimum(vtunes - 0.6, 0.1) + 1e6 * vtunes

    window = plant.lock_window(vtunes, curve, 0.6, 5.78e9)

    vtune, kvco, reached = window["high"]
    assert not reached
    assert vtune == pytest.approx(1.0)
    assert kvco < 20e6
    assert window["low"][2] and window["lock"][2]


def test_filter_fit_recovers_the_network():
    part = model.Filter(6.8e3, 56e-12, 2.2e-12, 4.7e3, 0.82e-12, 0.3e-12, 2e3, 2.4e-12)
    f = np.geomspace(1e3, 1e9, 241)
    point = {"frequency": f,
             "z_bypassed": part.z(f, False), "z_engaged": part.z(f, True),
             "in_bypassed": plant._input(part, f, False), "in_engaged": plant._input(part, f, True),
             "output": 1 / (2j * np.pi * f * (part.c4 + part.cvar) + 1 / part.r4)}

    found, misfit = plant.fit_filter(point)

    assert misfit < 1e-6
    for name in ("r1", "c1", "c2", "r3", "c3", "cvar", "r4", "c4"):
        assert getattr(found, name) == pytest.approx(getattr(part, name), rel=1e-4)


def test_overlap_of_two_pulses():
    t = np.linspace(0, 10e-9, 10001)
    up = np.where((t > 6e-9) & (t < 6.3e-9), 1.2, 0.0)
    down = np.where((t > 6.05e-9) & (t < 6.25e-9), 1.2, 0.0)

    assert plant.overlap(t, up, down, 1.2, 5e-9) == pytest.approx(0.2e-9, abs=2e-12)


def test_cycle_charge_takes_the_last_whole_cycle():
    period = 1 / REFERENCE_HZ
    t = np.linspace(0, 1e-9 + 4 * period, 40001)
    current = np.zeros_like(t)
    for k, amps in enumerate((1e-3, 2e-3, 3e-3, 4e-3)):
        current[(t > 1e-9 + k * period) & (t < 1e-9 + k * period + 100e-12)] = amps

    assert plant.cycle_charge(t, current, period) * 1e15 == pytest.approx(400, rel=2e-3)


def test_pulse_transfer_recovers_currents_and_switching_charge():
    # pulses deliver 90% of 300 uA up and 95% of 320 uA down, 250 ps overlap, 4 fC lost a cycle
    up, down, overlap_s, lost = 0.9 * 300e-6, 0.95 * 320e-6, 250e-12, -4e-15
    at_zero = (up - down) * overlap_s + lost
    charges = {"t": at_zero, "late": at_zero + up * plant.PULSE_S, "early": at_zero - down * plant.PULSE_S}

    up_gain, down_gain, extra = plant.pulse_transfer(charges, 300e-6, 320e-6, overlap_s)

    assert up_gain == pytest.approx(0.9, rel=1e-9)
    assert down_gain == pytest.approx(0.95, rel=1e-9)
    assert extra == pytest.approx(lost, abs=1e-20)


def test_pulse_transfer_with_a_dead_source_fails():
    charges = {"t": 0.0, "late": 0.0, "early": -50e-15}

    with pytest.raises(SimulationError):
        plant.pulse_transfer(charges, 300e-6, 300e-6, 250e-12)


def test_overlap_without_a_pulse_fails():
    t = np.linspace(0, 10e-9, 1001)

    with pytest.raises(SimulationError):
        plant.overlap(t, np.zeros_like(t), np.zeros_like(t), 1.2, 5e-9)


def test_the_point_nearest_a_bandwidth_limit_is_taken():
    assert modelbench.nearest_limit([1.9e6, 1.3e6, 2.5e6]) == 1
    assert modelbench.nearest_limit([1.9e6, 1.5e6, 3.0e6]) == 2


def test_sampling_lag_is_half_a_reference_period():
    # 1.92 MHz against 192 MHz: 0.01 of a period, half of it 1.8 deg
    assert model.sampling_lag_deg(plan_loop(), 1.92e6) == pytest.approx(1.8)


# ------------------------------------------------------------------ plant runs side by side
def scripted_plant(monkeypatch, order):
    """The plant's runs scripted: a straight band curve of 200 MHz/V about 5.76 and
    5.952 GHz at mid-swing, a flat 300 uA pump and a filter of fixed parts."""
    vtunes = 0.6 + plant.CURVE_OFFSETS_V

    def oscillator(here, divides):
        order.append("oscillator")
        curves = {divide: (9 - k, vtunes, divide * REFERENCE_HZ + 200e6 * (vtunes - 0.6))
                  for k, divide in enumerate(divides)}
        return (0.1, 1.1), 0.6, curves, ""

    def pump(here):
        order.append("pump")
        vout = np.linspace(0.1, 1.1, 101)
        flat = np.full(vout.size, 300e-6)
        return ({"vout": vout, "up": flat, "down": flat, "leak": 0 * flat}, 200e-12,
                {"up_gain": 1.0, "down_gain": 1.0, "charge": 0.0})

    def filter_ac(here, points):
        order.append("filter")
        return [{"offset": 0.0, "frequency": None, "z_bypassed": None, "z_engaged": None} for _ in points]

    part = model.Filter(r1=6.8e3, c1=56e-12, c2=2.2e-12, r3=4.7e3, c3=0.82e-12, cvar=1e-12, r4=2e3, c4=2.7e-12)
    monkeypatch.setattr(plant, "oscillator", oscillator)
    monkeypatch.setattr(plant, "pump", pump)
    monkeypatch.setattr(plant, "filter_ac", filter_ac)
    monkeypatch.setattr(plant, "fit_filter", lambda response: (part, 0.0))


def test_plant_starts_the_run_beside_at_the_first_lock_point(monkeypatch):
    order = []
    scripted_plant(monkeypatch, order)
    started = []

    parts = plant.measure({}, beside=lambda band, vtune, divide: started.append((band, vtune, divide)) or "kicked")

    lock = parts.at(plant.DIVIDES[0])
    assert parts.beside.result() == "kicked"
    assert started == [(lock.extra["band"], pytest.approx(lock.vtune), plant.DIVIDES[0])]
    assert lock.vtune == pytest.approx(0.6, abs=1e-6)
    assert sorted(order) == ["filter", "oscillator", "pump"]


def test_plant_without_a_run_beside_holds_none(monkeypatch):
    scripted_plant(monkeypatch, [])

    assert plant.measure({}).beside is None
