# ------------------------------------------------------------------ test_noise.py
# Jitter integration and noise transfer shapes

import numpy as np
import pytest

from model import noise
from model.loop import Filter, Loop, closed_loop


def plan_loop():
    part = Filter(r1=6.8e3, c1=56e-12, c2=2.2e-12, r3=4.7e3, c3=0.82e-12, cvar=0.3e-12, r4=2e3, c4=2.4e-12)
    return Loop(icp_up=400e-6, icp_dn=400e-6, kvco=140e6, divide=30, vtune=0.6, filter=part)


def flat_sources(**levels):
    f = np.geomspace(1e3, 1e8, 101)
    floor = np.full_like(f, 1e-40)
    values = {name: floor.copy() for name in
              ("pump", "filter_engaged", "filter_bypassed", "buffer_engaged", "buffer_bypassed",
               "oscillator", "varactor", "reference", "divider")}
    values.update({name: np.full_like(f, level) for name, level in levels.items()})
    return noise.Sources(frequency=f, **values)


# ------------------------------------------------------------------ integration
def test_flat_noise_gives_hand_jitter():
    # -120 dBc/Hz from 10 kHz to 40 MHz at 5.76 GHz:
    # sqrt(2 * 1e-12 * 39.99e6) / (2 pi 5.76e9) = 247.11 fs
    f = np.geomspace(10e3, 40e6, 500)
    assert noise.rms_jitter(f, np.full_like(f, 1e-12), 5.76e9) == pytest.approx(247.11e-15, rel=1e-4)


def test_band_outside_the_integration_is_ignored():
    f = np.geomspace(1e3, 1e9, 3000)
    ssb = np.where((f >= 10e3) & (f <= 40e6), 1e-14, 1e-6)
    inside = np.geomspace(10e3, 40e6, 500)
    assert noise.rms_jitter(f, ssb, 5.76e9) == pytest.approx(
        noise.rms_jitter(inside, np.full_like(inside, 1e-14), 5.76e9), rel=2e-2)


def test_short_band_fails():
    f = np.geomspace(10e3, 10e6, 100)
    with pytest.raises(ValueError):
        noise.rms_jitter(f, np.full_like(f, 1e-12), 5.76e9)


# ------------------------------------------------------------------ transfers
def test_reference_gains_n_squared_in_band_and_falls_outside():
    loop = plan_loop()
    level = 2 * 10 ** (-150 / 10)
    f = np.array([10e3, 100e3, 40e6])
    out = noise.output_noise(loop, flat_sources(reference=level), f)["reference"]
    assert 10 * np.log10(out[0]) == pytest.approx(-150 + 20 * np.log10(30), abs=0.05)
    expected = 10 ** (-150 / 10) * np.abs(30 * closed_loop(loop, f)) ** 2
    assert out == pytest.approx(expected, rel=1e-9)
    assert out[2] < out[0] / 100


def test_vtune_noise_above_the_loop_is_plain_fm():
    loop = plan_loop()
    f = np.array([40e6])
    volts = 1e-16
    out = noise.output_noise(loop, flat_sources(filter_engaged=volts), f)["filter"]
    assert out[0] == pytest.approx(volts * (140e6 / 40e6) ** 2 / 2, rel=0.01)


def test_oscillator_is_high_passed():
    loop = plan_loop()
    f = np.array([10e3, 40e6])
    out = noise.output_noise(loop, flat_sources(oscillator=1e-12), f)["oscillator"]
    assert out[1] == pytest.approx(0.5e-12, rel=0.01)
    assert out[0] < 1e-3 * out[1]


def test_total_adds_in_power():
    loop = plan_loop()
    sources = flat_sources(reference=2e-15, oscillator=1e-13, pump=1e-23)
    found = noise.jitter(loop, sources)
    parts = np.sqrt(sum(found[name] ** 2 for name in noise.SOURCES))
    assert found["total"] == pytest.approx(parts, rel=1e-9)


def test_negative_or_nan_source_fails():
    loop = plan_loop()
    for bad in (-1e-20, np.nan):
        sources = flat_sources(pump=1e-23)
        sources.pump[5] = bad
        with pytest.raises(ValueError):
            noise.jitter(loop, sources)


def test_plot_writes_a_png(tmp_path):
    path = tmp_path / "noise.png"
    noise.plot(path, plan_loop(), flat_sources(reference=2e-15, oscillator=1e-13))
    assert path.read_bytes()[:4] == b"\x89PNG"


# ------------------------------------------------------------------ bench arithmetic
RAW = """Title: * small
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 9
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_spectrum\tvoltage-density
\t3\tonoise_r.xa.r1\tvoltage-density
\t4\tonoise_r.xa.r1_thermal\tvoltage-density
\t5\tonoise_n.xb.xm1.nsg13_lv_nmos\tvoltage-density
\t6\tonoise_n.xb.xm1.nsg13_lv_nmos_flicker\tvoltage-density
\t7\tonoise_n.xb.xm1.nsg13_lv_nmos_idid\tvoltage-density
\t8\tonoise_rset\tvoltage-density
Values:
 0\t1.0e3
\t1.0
\t13.0
\t3.0
\t3.0
\t12.0
\t9.6
\t7.2
\t4.0
 1\t1.0e4
\t1.0
\t5.0
\t3.0
\t3.0
\t4.0
\t0.0
\t4.0
\t0.0
"""


def test_raw_devices_are_grouped_by_cell(tmp_path):
    import noise as bench
    path = tmp_path / "small.raw"
    path.write_text(RAW)
    names, values = bench.read_raw(path)
    assert values[:, 0] == pytest.approx([1e3, 1e4])
    found = bench.contributions(names, values, {"a": ["xa"], "b": ["xb"], None: ["rset"]})
    assert found["a"] == pytest.approx([9, 9])
    assert found["b"] == pytest.approx([144, 16])
    assert bench.flicker(names, values, ["xb"]) == pytest.approx([92.16, 0])
    with pytest.raises(bench.SimulationError):
        bench.contributions(names, values, {"a": ["xa"], "b": ["xb"]})


def test_negative_device_noise_fails(tmp_path):
    import noise as bench
    path = tmp_path / "bad.raw"
    path.write_text(RAW.replace("\t3.0\n\t3.0\n\t12.0", "\t-3.0\n\t3.0\n\t12.0"))
    names, values = bench.read_raw(path)
    with pytest.raises(bench.SimulationError):
        bench.contributions(names, values, {"a": ["xa"], "b": ["xb"], None: ["rset"]})


def test_kick_steps_are_recovered_through_a_drifting_frequency():
    import noise as bench
    period = 1 / 5.76e9
    kicks = bench.kick_times(period)
    t = np.arange(0, kicks[-1][0] + 0.7e-9, period / 200)

    # each kick's phase step follows a cosine of its phase on the cycle
    phase = 2 * np.pi * 5.76e9 * t + 2 * np.pi * 4e14 * t ** 2
    expected = []
    for centre, node, charge in kicks:
        at = (np.interp(centre, t, phase)) % (2 * np.pi)
        step = (1 if node == "tp" else -1) * 4e11 * np.cos(at) * charge
        expected.append(step / charge)
        phase = phase + step * (t > centre)
    vp, vn = 0.6 + 0.3 * np.sin(phase), 0.6 - 0.3 * np.sin(phase)
    phases, nodes, gains, found_period, residual = bench.sensitivity(t, vp, vn, kicks)
    assert gains == pytest.approx(np.array(expected), abs=0.005 * 4e11)
    assert residual < 5e-15


def test_fourier_fit_returns_its_series():
    import noise as bench
    phases = np.linspace(0, 2 * np.pi, 12, endpoint=False)
    values = 0.1 + 2 * np.cos(phases) - 0.5 * np.sin(2 * phases)
    coefficients = bench.fourier_fit(phases, values)
    assert bench.fourier_value(coefficients, [0.3]) == pytest.approx(
        0.1 + 2 * np.cos(0.3) - 0.5 * np.sin(0.6))


def test_flicker_of_a_balanced_sensitivity_cancels():
    import noise as bench
    points = 12
    phases = np.linspace(0, 2 * np.pi, points, endpoint=False)
    ones = np.ones(3)
    low = {}
    for m in range(points):
        # one device feeding tp alone, its generator steady over the cycle
        low[m, "p"], low[m, "n"], low[m, "s"] = {"m1": ones}, {"m1": 0 * ones}, {"m1": ones}
    balanced = bench.flicker_level(low, np.cos(phases), np.zeros(points))
    offset = bench.flicker_level(low, 1 + np.cos(phases), np.zeros(points))
    assert balanced == pytest.approx(0 * ones, abs=1e-20)
    assert offset == pytest.approx(ones)


def test_tn_kicks_fold_onto_tp_half_a_cycle_later():
    import noise as bench
    phases = np.linspace(0, 2 * np.pi, 24, endpoint=False)
    nodes = np.array(["tp", "tn"] * 12)
    gains = np.where(nodes == "tp", 4e11 * np.cos(phases), -4e11 * np.cos(phases))
    coefficients, scatter = bench.symmetric_fit(phases, nodes, gains)
    assert scatter < 1e-9
    assert coefficients[1] == pytest.approx(4e11)
    _, lopsided = bench.symmetric_fit(phases, nodes, np.where(nodes == "tp", gains, -gains))
    assert lopsided > 0.5


def test_varactor_gates_are_found_on_either_side(tmp_path):
    import noise as bench
    path = tmp_path / "cells.spice"
    path.write_text(
        ".subckt vco vdd vss ib en vtune band3 band2 band1 band0 tp tn\n"
        "XMV1 vtune ga vtune vss sg13_lv_nmos w=1u l=0.25u rfmode=1\n"
        "XMV2 gb vtune gb vss sg13_lv_nmos w=2u l=0.25u rfmode=1\n"
        "XMV3 vtune tp vtune vss sg13_lv_nmos w=1u l=0.25u rfmode=1\n"
        "XM1 tp tn tail vss sg13_lv_nmos w=1u l=0.13u\n"
        ".ends\n")
    assert bench.varactor_gates(path) == [("ga", 0.25), ("gb", 0.5)]


def test_figures_name_each_source_and_the_buffer_cost():
    loop = plan_loop()
    sources = flat_sources(reference=2e-15, oscillator=1e-13, pump=1e-23, buffer_engaged=1e-16)
    found = noise.figures(loop, sources)
    parts = noise.jitter(loop, sources)
    assert found["jitter_ps"] == pytest.approx(parts["total"] * 1e12)
    assert found["buffer_jitter_fs"] == pytest.approx(parts["buffer"] * 1e15)
    assert found["jitter_without_buffer_ps"] ** 2 == pytest.approx(
        found["jitter_ps"] ** 2 - (found["buffer_jitter_fs"] / 1e3) ** 2, rel=1e-6)
    assert found["buffer_in_band_cost_db"] > 0
    assert 10 * np.log10(1e-13 / 2) == pytest.approx(found["oscillator_free_dbc"])
