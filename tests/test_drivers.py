# ------------------------------------------------------------------ test_drivers.py
# Bench drivers run against a scripted simulator

import copy
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

import lock
import ngspice
import plant
import tuning
from model import time as model_time
from model.loop import Filter, Loop
from ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / lock.REFERENCE_HZ

# scripted circuit
LATENCY_S  = 0.137e-9      # reference source to detector
ANCHOR_S   = 1.733e-9      # counter release to its first div edge
SLOW_HZ    = 3e6           # loaded tank below the tuning run's frequency
EARLY_S    = 8e-9          # the tank runs EARLY_HZ slow until this long before the release
EARLY_HZ   = 20e6
SUPPLY_A   = 10e-3
SAMPLE_S   = 3e-12
RAMP_S     = 30e-12


def tuning_ghz(band, vtune):
    """Band curves of the scripted tuning runs: 50 MHz a code, 140 MHz/V."""
    return 6.3 - 0.05 * band + 0.14 * (vtune - 0.575)


# ------------------------------------------------------------------ scripted simulator
class Circuit:
    """Stands in for ngspice.run on the top-level bench decks. It reads the deck's sources
    and writes the wrdata file that a loop with the given response would give."""

    def __init__(self, response=lambda cycle: 1.0, drop=None, control_drift_s=0.0, miscount=None,
                 latency=LATENCY_S, anchor=ANCHOR_S, slow_hz=SLOW_HZ):
        self.response = response
        self.drop = drop
        self.control_drift_s = control_drift_s
        self.miscount = miscount
        self.latency = latency
        self.anchor = anchor
        self.slow_hz = slow_hz
        self.decks = {}

    def __call__(self, folder, name, body, header, netlist, includes=()):
        self.decks[name] = body
        vdd = float(re.search(r"^vdd_ip\s+vdd\s+0\s+(\S+)", body, re.M).group(1))
        vtune = float(re.search(r"v\(xtop\.cpout\)=(\S+)", body).group(1))
        band = sum(int(float(re.search(rf"^vband{k}\s+\S+\s+0\s+(\S+)", body, re.M).group(1)) > 0) << k
                   for k in range(4))
        divide = 30 + int(float(re.search(r"^vs\s+\S+\s+0\s+(\S+)", body, re.M).group(1)) > 0)
        stop = float(re.search(r"^tran\s+\S+\s+(\S+)", body, re.M).group(1))
        output = re.search(r"^wrdata\s+(\S+)", body, re.M).group(1)
        release = self.rise_time(body, "div_rstb")
        pfd = self.rise_time(body, "pfd_rstb")
        pump = self.rise_time(body, "cp_en")

        # free-running oscillator and counter
        frequency = 1e9 * tuning_ghz(band, vtune) - self.slow_hz
        div = release + self.anchor + np.arange(0, int((stop - release) * frequency / divide) + 2) * divide / frequency

        # reference at the detector
        found = re.search(r"^vref\s+\S+\s+0\s+(pulse|pwl)\(0 \S+ (\S+)", body, re.M)
        delay = float(found.group(2)) + self.latency
        ref = delay + np.arange(0, int((stop - delay) / PERIOD) + 2) * PERIOD if found.group(1) == "pulse" \
            else np.array([delay])

        if name == "control":
            div = div + self.control_drift_s * (div - div[0]) / PERIOD

        # tank cycles at each div edge, one more in the div period that ends at a miscounted cycle
        levels = divide * np.arange(div.size, dtype=float)
        if pfd is not None and pump is not None:
            after = ref[ref > pfd]
            for cycle, edge in enumerate(after):
                nearest = np.argmin(np.abs(div - edge))
                div[nearest] = edge + (div[nearest] - edge) * self.response(cycle)
                if cycle == self.miscount:
                    levels[nearest:] += 1
            if self.drop is not None:
                keep = np.abs(div - after[self.drop]) > PERIOD / 2
                div, levels = div[keep], levels[keep]

        t = np.arange(0.0, stop, SAMPLE_S)
        count = np.interp(t, div, levels, left=np.nan, right=np.nan)
        count = np.where(t < div[0], levels[0] - (div[0] - t) * frequency, count)
        early = release - EARLY_S
        count = np.where(t < early, levels[0] - (div[0] - early) * frequency - (early - t) * (frequency - EARLY_HZ),
                         count)
        count = np.where(t > div[-1], levels[-1] + (t - div[-1]) * frequency, count)
        columns = [self.train(t, ref, PERIOD / 2, vdd, single=found.group(1) == "pwl"),
                   self.train(t, div, PERIOD / 2, vdd),
                   np.sin(2 * np.pi * (count + 0.3)),
                   np.full(t.size, vtune),
                   np.full(t.size, SUPPLY_A)]
        table = np.column_stack([block for column in columns for block in (t, column)])
        np.savetxt(Path(folder) / output, table, fmt="%.9e")
        return ""

    @staticmethod
    def rise_time(body, name):
        found = re.search(rf"^v{name}\s+\S+\s+0\s+pwl\(0 0 (\S+)", body, re.M)
        return float(found.group(1)) if found else None

    @staticmethod
    def train(t, rises, high, vdd, single=False):
        corners, levels = [], []
        for rise in rises:
            corners += [rise - RAMP_S / 2, rise + RAMP_S / 2]
            levels += [0.0, vdd]
            if not single:
                corners += [rise + high - RAMP_S / 2, rise + high + RAMP_S / 2]
                levels += [vdd, 0.0]
        return np.interp(t, corners, levels, left=0.0, right=levels[-1])


@pytest.fixture
def here(tmp_path, monkeypatch):
    monkeypatch.setattr(lock, "bench_cells", lambda here: [])
    monkeypatch.setattr(tuning, "nodesets", lambda here: NODESETS)
    monkeypatch.setattr(tuning, "oscillate",
                        lambda here, points, name, guesses="": np.array([tuning_ghz(*point) for point in points]))
    return {"name": "slow", "vdd": 1.2, "folder": tmp_path, "header": tmp_path / "header.spice",
            "netlist": tmp_path / "cells.spice"}


NODESETS = (".nodeset v(ib_vco)=0.38\n.nodeset v(xvco.nbias)=0.38\n"
            ".ic v(tp)=0.7667 v(tn)=0.7667 v(ib_vco)=0.3888 v(xvco.nbias)=0.3892\n.param kick=4.6e-13\n")


def simulate_with(monkeypatch, circuit):
    monkeypatch.setattr(ngspice, "run", circuit)
    return circuit


# ------------------------------------------------------------------ lock point and start-up
def test_lock_point_from_the_band_curves(here):
    band, vtune, kvco, tank = lock.lock_point(here, 31)

    assert band == 7
    assert kvco == pytest.approx(140e6, rel=1e-9)
    assert vtune == pytest.approx(0.575 + (5.952e9 - 5.95e9) / 140e6, abs=1e-9)
    assert 1e9 * tuning_ghz(band, vtune) == pytest.approx(31 * 192e6, rel=1e-12)


def test_lock_point_for_n_30(here):
    band, vtune, kvco, tank = lock.lock_point(here, 30)

    assert band == 11
    assert 1e9 * tuning_ghz(band, vtune) == pytest.approx(30 * 192e6, rel=1e-12)


def test_lock_point_refuses_a_falling_curve(here, monkeypatch):
    monkeypatch.setattr(tuning, "oscillate", lambda here, points, name, guesses="":
                        np.array([tuning_ghz(band, 1.15 - vtune) for band, vtune in points]))

    with pytest.raises(SimulationError, match="does not rise"):
        lock.lock_point(here, 31)


def test_trim_frequency_before_the_release(here, monkeypatch):
    circuit = simulate_with(monkeypatch, Circuit())

    frequency = lock.trim_frequency(here, 7, 0.6, 31)

    assert frequency == pytest.approx(1e9 * tuning_ghz(7, 0.6) - SLOW_HZ, rel=1e-7)
    assert re.search(r"^tran\s+\S+\s+(\S+)", circuit.decks["start"], re.M).group(1) == f"{lock.RELEASE_S:.5e}"
    assert Circuit.rise_time(circuit.decks["start"], "cp_en") is None


def test_start_up_frequency_latency_and_edges(here, monkeypatch):
    circuit = simulate_with(monkeypatch, Circuit())

    edges, frequency, latency = lock.start_up(here, 7, 0.6, 31, cycles=2.5, name="start")

    assert frequency == pytest.approx(1e9 * tuning_ghz(7, 0.6) - SLOW_HZ, rel=1e-7)
    assert latency == pytest.approx(LATENCY_S, abs=1e-14)
    assert edges[0] == pytest.approx(lock.RELEASE_S + ANCHOR_S, abs=1e-14)
    assert np.diff(edges) == pytest.approx(31 / frequency, rel=1e-9)
    assert len(edges) == 3
    deck = circuit.decks["start"]
    assert "vcp_en cp_en_src 0 0" in deck
    assert "vpfd_rstb pfd_rstb_src 0 0" in deck


def test_start_up_without_a_div_edge_fails(here, monkeypatch):
    simulate_with(monkeypatch, Circuit())

    with pytest.raises(SimulationError, match="no div edge"):
        lock.start_up(here, 7, 0.6, 31, cycles=0.2)


def test_settled_tank_from_the_tuning_start():
    tank = lock.settled_tank(NODESETS)

    assert tank == {"tp": 0.7667, "tn": 0.7667, "ib_vco": 0.3888, "xvco.nbias": 0.3892}


@pytest.mark.parametrize("guesses", ["", ".nodeset v(tp)=0.6\n", ".ic v(ib_vco)=0.39\n"])
def test_settled_tank_missing_fails(guesses):
    with pytest.raises(SimulationError, match="settled start"):
        lock.settled_tank(guesses)


def test_decks_start_the_tank_settled_with_a_kick(here, monkeypatch):
    circuit = simulate_with(monkeypatch, Circuit(slow_hz=0))

    lock.transient(here, 31, 100e-12, 3 * PERIOD)

    for name in ("start", "control", "loop"):
        line = re.search(r"^\.ic v\(xtop\.tp\).*$", circuit.decks[name], re.M).group(0)
        assert line == (f".ic v(xtop.tp)={0.7667 + lock.KICK_V:.6f} v(xtop.tn)={0.7667 - lock.KICK_V:.6f} "
                        "v(xtop.ib_vco)=0.388800 v(xtop.xvco.nbias)=0.389200")


# ------------------------------------------------------------------ step placement
@pytest.mark.parametrize("latency, anchor", [(0.137e-9, 1.733e-9), (0.9e-9, 4.9e-9), (0.05e-9, 0.3e-9)])
@pytest.mark.parametrize("step", [100e-12, 280e-12])
def test_step_placed_from_anchor_latency_and_step(here, monkeypatch, latency, anchor, step):
    circuit = simulate_with(monkeypatch, Circuit(latency=latency, anchor=anchor))

    result = lock.transient(here, 31, step, 3 * PERIOD)

    errors = lock.measure.phase_errors(result["ref_edges"], result["div_edges"])
    assert errors[0] == pytest.approx(step, abs=0.05e-12)
    deck = circuit.decks["loop"]
    pump = Circuit.rise_time(deck, "cp_en")
    release = Circuit.rise_time(deck, "pfd_rstb")
    assert pump == pytest.approx(lock.PUMP_ON_S)
    assert release - pump > 20e-9
    assert release == pytest.approx(lock.RELEASE_S + anchor + lock.RELEASE_PHASE * PERIOD, abs=1e-14)
    assert result["ref_edges"][0] == pytest.approx(lock.RELEASE_S + anchor + PERIOD - step, abs=1e-14)


def test_trim_puts_the_loop_run_on_n_times_the_reference(here, monkeypatch):
    simulate_with(monkeypatch, Circuit())

    result = lock.transient(here, 31, 100e-12, 3 * PERIOD)

    assert result["setup"]["vtune_v"] == pytest.approx(0.575 + (2e6 + SLOW_HZ) / 140e6, abs=1e-5)
    assert result["control_hz"] == pytest.approx(31 * 192e6, rel=3e-7)


# ------------------------------------------------------------------ cycles bench
def test_cycles_correction_against_the_control(here, monkeypatch):
    simulate_with(monkeypatch, Circuit(response=lambda cycle: 0.9 ** cycle, slow_hz=0))

    figures = lock.cycles(here)

    assert figures["error_reduction_pct"] == pytest.approx(100 * (1 - 0.9 ** 10), abs=0.01)
    assert figures["step_ps"] == pytest.approx(100, abs=0.05)
    assert figures["error_ps"] == pytest.approx(100 * 0.9 ** 10, abs=0.05)
    assert figures["control_step_ps"] == pytest.approx(100, abs=0.05)
    assert figures["control_error_ps"] == pytest.approx(100, abs=0.05)
    assert figures["count_errors"] == 0
    assert figures["counted"] == 10
    assert figures["slips"] == 0
    assert figures["control_slips"] == 0
    assert figures["band"] == 7


def test_cycles_correction_is_taken_against_a_drifting_control(here, monkeypatch):
    simulate_with(monkeypatch, Circuit(response=lambda cycle: 0.5, control_drift_s=3e-12, slow_hz=0))

    figures = lock.cycles(here)

    # the control drifts 3 ps a cycle from the anchoring div edge, one period before cycle 0
    assert figures["control_step_ps"] == pytest.approx(103, abs=0.05)
    assert figures["control_error_ps"] == pytest.approx(133, abs=0.05)
    assert figures["error_reduction_pct"] == pytest.approx(100 * (1 - 50 / 133), abs=0.05)


def test_cycles_trim_takes_the_tank_off_its_tuning_run(here, monkeypatch):
    circuit = simulate_with(monkeypatch, Circuit(response=lambda cycle: 0.9 ** cycle))

    figures = lock.cycles(here)

    assert Circuit.rise_time(circuit.decks["start"], "cp_en") is None
    assert figures["vtune_v"] == pytest.approx(0.575 + (2e6 + SLOW_HZ) / 140e6, abs=1e-5)
    assert figures["offset_mhz"] == pytest.approx(0, abs=1e-3)
    assert figures["control_error_ps"] == pytest.approx(figures["control_step_ps"], abs=0.05)
    assert figures["error_reduction_pct"] == pytest.approx(100 * (1 - 0.9 ** 10), abs=0.01)


@pytest.mark.parametrize("response", [
    lambda cycle: 1 - 0.15 * cycle,      # overshoot to -50 ps
    lambda cycle: 1 + 0.05 * cycle,      # wrong sign
    lambda cycle: 1.0,                   # no action
], ids=["overshoot", "wrong sign", "no action"])
def test_cycles_figure_fails_the_row_without_a_true_correction(here, monkeypatch, response):
    simulate_with(monkeypatch, Circuit(response=response))

    assert lock.cycles(here)["error_reduction_pct"] < 10


def test_cycles_counts_a_wrong_div_period(here, monkeypatch):
    simulate_with(monkeypatch, Circuit(response=lambda cycle: 0.9 ** cycle, miscount=4))

    figures = lock.cycles(here)

    assert figures["count_errors"] == 1
    assert figures["counted"] == 10


def test_cycles_slip_fails_plainly(here, monkeypatch):
    simulate_with(monkeypatch, Circuit(response=lambda cycle: 0.9 ** cycle, drop=5))

    with pytest.raises(SimulationError, match=r"1 cycle slips.*\[5\]"):
        lock.cycles(here)


def test_control_that_changes_sign_fails(here, monkeypatch):
    simulate_with(monkeypatch, Circuit(control_drift_s=-15e-12))

    with pytest.raises(SimulationError, match="not in lock"):
        lock.cycles(here)


# ------------------------------------------------------------------ whole-loop bench
SPEC_LOOP = Loop(icp_up=400e-6, icp_dn=400e-6, kvco=140e6, divide=30, vtune=0.6,
                 filter=Filter(r1=6.8e3, c1=56e-12, c2=2.2e-12, r3=2e3, c3=2.7e-12, cvar=1e-12,
                               r4=2e3, c4=2.7e-12), extra={"band": 11})
LOOP_CYCLES = 39           # whole cycles that fit in 40 periods after the release


class Measured:
    start = NODESETS

    def at(self, divide, where="lock"):
        assert (divide, where) == (30, "lock")
        return SPEC_LOOP


@pytest.fixture
def modelled(monkeypatch):
    monkeypatch.setattr(lock, "RUN_S", 40 * PERIOD)
    monkeypatch.setattr(plant, "measure", lambda here, divides: Measured())
    return model_time.simulate(SPEC_LOOP, LOOP_CYCLES, engage_cycle=0, start=model_time.Start(delay=280e-12))


def test_loop_figures(here, monkeypatch, modelled):
    simulate_with(monkeypatch, Circuit(response=lambda cycle: 0.95 ** cycle))

    figures = lock.run({**here, "name": "tt"})

    assert figures["step_ps"] == pytest.approx(280, abs=0.05)
    assert figures["phase_error_ps"] == pytest.approx(280 * 0.95 ** (LOOP_CYCLES - 20), abs=0.05)
    assert figures["last_drift_ps"] == pytest.approx(280 * (0.95 ** (LOOP_CYCLES - 1) - 0.95 ** (LOOP_CYCLES - 20)),
                                                     abs=0.05)
    assert figures["power_mw"] == pytest.approx(1e3 * 1.2 * SUPPLY_A, rel=1e-9)
    assert figures["slips"] == 0
    assert figures["error_reduction_pct"] == pytest.approx(100 * (1 - 0.95 ** 10), abs=0.01)
    assert figures["model_error_pct"] == pytest.approx(
        100 * np.max(np.abs(280e-12 * 0.95 ** np.arange(LOOP_CYCLES) - modelled)) / 280e-12, abs=0.02)
    assert (here["folder"] / "lock_tt.png").stat().st_size > 1000


@pytest.mark.parametrize("cycle, extra", [(7, 0.1), (30, -0.25)])
def test_model_error_pairs_cycles(here, monkeypatch, modelled, cycle, extra):
    shape = modelled / modelled[0]
    simulate_with(monkeypatch, Circuit(response=lambda k: shape[min(k, shape.size - 1)] + extra * (k == cycle)))

    figures = lock.run(here)

    assert figures["model_error_pct"] == pytest.approx(100 * abs(extra), abs=0.02)


def test_model_that_matches_gives_no_error(here, monkeypatch, modelled):
    shape = modelled / modelled[0]
    simulate_with(monkeypatch, Circuit(response=lambda k: shape[min(k, shape.size - 1)]))

    assert lock.run(here)["model_error_pct"] == pytest.approx(0, abs=0.02)


def test_loop_slip_fails(here, monkeypatch, modelled):
    simulate_with(monkeypatch, Circuit(response=lambda cycle: 0.95 ** cycle, drop=30))

    with pytest.raises(SimulationError, match="1 cycle slips"):
        lock.run(here)


# ------------------------------------------------------------------ tuning sweep
def curves_ghz(band, vtune):
    """30 MHz a code, a slope that grows 2 MHz/V a code, and a bend."""
    return 6.2 - 0.03 * band + (0.15 + 0.002 * band) * (vtune - 0.6) - 0.02 * (vtune - 0.6) ** 2


@pytest.fixture
def sweep(tmp_path, monkeypatch):
    monkeypatch.setattr(tuning, "swing", lambda here: (0.2, 1.0))
    monkeypatch.setattr(tuning, "_operating_point", lambda here: {})
    monkeypatch.setattr(tuning, "settle", lambda here, guesses="": {
        "centre": 0.77, "swing": 1.3, "tail": 0.2, "tail_min": 0.18, "nodes": {},
        "frequency": 1e9 * curves_ghz(tuning.SETTLE_BAND, tuning.SETTLE_VTUNE) - 2e6})
    monkeypatch.setattr(tuning, "start", lambda settled: "")
    asked = []

    def oscillate(here, points, name, guesses="", with_stress=False):
        asked.append((name, points))
        found = np.array([curves_ghz(*point) for point in points])
        return (found, 1.1 + 0.01 * len(asked)) if with_stress else found

    monkeypatch.setattr(tuning, "oscillate", oscillate)
    return asked


@pytest.mark.parametrize("corner", ["tt", "slow"])
def test_tuning_figures(tmp_path, sweep, corner):
    figures = tuning.run({"name": corner, "vdd": 1.2, "folder": tmp_path})

    assert figures["low_ghz"] == pytest.approx(curves_ghz(15, 0.2))
    assert figures["high_ghz"] == pytest.approx(curves_ghz(0, 1.0))
    # band 0 is the narrowest, 120 MHz, and its neighbour reaches 0.8 MHz further
    assert figures["overlap_min"] == pytest.approx(1 - (0.03 - 0.0008) / 0.12)
    assert (figures["swing_low_v"], figures["swing_high_v"]) == (0.2, 1.0)
    # of the bands for 5.76 and 5.952 GHz (15 and 8), band 15 lies nearer 5.8 GHz
    assert figures["kvco_mhz_per_v"] == pytest.approx(150 + 2 * 15, rel=1e-6)
    assert figures["bank_step_mhz"] == pytest.approx(30, rel=1e-6)
    assert figures["settle_error_mhz"] == pytest.approx(2.0, abs=1e-6)
    assert figures["vstress_v"] == pytest.approx(1.12)
    assert len(sweep[0][1]) == 16 * 3 + 1


def test_tuning_overlap_sees_a_code_out_of_order(tmp_path, sweep, monkeypatch):
    swapped = lambda band, v: curves_ghz(band if band != 8 else 4, v)
    monkeypatch.setattr(tuning, "oscillate", lambda here, points, name, guesses="", with_stress=False:
                        (np.array([swapped(*point) for point in points]), 1.0))

    assert tuning.run({"name": "tt", "vdd": 1.2, "folder": tmp_path})["overlap_min"] < 0


# ------------------------------------------------------------------ output buffer duty
def duty_deck(duty, tmp_path, period=1 / 5.8e9, stop_after=None):
    """The control block of the outbuf deck run on a differential PWL of known duty. The
    buffer's internal nodes that the deck probes are resistors to its rail."""
    text = (ROOT / "benches" / "outbuf.spice").read_text()
    control = re.search(r"^\.control\n.*?^\.endc\n", text, re.M | re.S).group(0)
    corners, levels = [0.0], [-0.3]
    edge = 10e-12
    for cycle in range(int(6.5e-9 / period) + 2):
        start = 0.2e-9 + cycle * period
        if stop_after is not None and start > stop_after:
            break
        corners += [start, start + edge, start + duty * period, start + duty * period + edge]
        levels += [-0.3, 0.3, 0.3, -0.3]
    points = " ".join(f"{c:.6e} {v}" for c, v in zip(corners, levels))
    deck = tmp_path / "duty.spice"
    deck.write_text("* duty lines on a known waveform\n"
                    f"voutp outp 0 pwl({points})\n"
                    "voutn outn 0 0\n"
                    "vdd vdd 0 1.2\n"
                    "vbufmeter vdd vddbuf 0\n"
                    "rload vddbuf 0 300\n"
                    ".subckt probes rail\nrgatep rail gatep 1k\nrgaten rail gaten 1k\nrtail rail tail 1k\n.ends\n"
                    "xout vddbuf probes\n"
                    + control + ".end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    return done.stdout + done.stderr


def printed(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    return float(found[-1]) if found else None


@pytest.mark.parametrize("duty", [0.45, 0.55, 0.50])
def test_outbuf_duty_lines_on_a_known_waveform(tmp_path, duty):
    log = duty_deck(duty, tmp_path)

    assert "error" not in log.lower()
    assert printed(log, "duty_pct") == pytest.approx(100 * duty, abs=0.05)
    assert printed(log, "freq_ghz") == pytest.approx(5.8, rel=1e-4)
    assert printed(log, "supply_ma") == pytest.approx(4.0, rel=1e-3)


def test_outbuf_duty_lines_refuse_a_waveform_that_stops(tmp_path):
    log = duty_deck(0.45, tmp_path, stop_after=5e-9)

    assert printed(log, "duty_pct") is None
    assert "crossings of v(outp) - v(outn) not found" in log


# ------------------------------------------------------------------ control beside the loop run
class ShiftedControl(Circuit):
    """A circuit whose full control run puts its first div edge SHIFT later than the
    short run of the same deck does."""

    def __init__(self, shift, **kwargs):
        super().__init__(**kwargs)
        self.shift = shift

    def __call__(self, folder, name, body, header, netlist, includes=()):
        if name != "control":
            return super().__call__(folder, name, body, header, netlist, includes)
        # the control runs in a thread beside the loop run, so it gets a copy of its own
        twin = copy.copy(self)
        twin.anchor += self.shift
        return Circuit.__call__(twin, folder, name, body, header, netlist, includes)


def test_loop_run_is_placed_from_the_short_run_and_the_control_runs_beside_it(here, monkeypatch, modelled):
    circuit = simulate_with(monkeypatch, Circuit(response=lambda cycle: 0.95 ** cycle))

    figures = lock.run(here)

    assert {"start", "anchor", "control", "loop"} <= set(circuit.decks)
    anchor_stop = float(re.search(r"^tran\s+\S+\s+(\S+)", circuit.decks["anchor"], re.M).group(1))
    control_stop = float(re.search(r"^tran\s+\S+\s+(\S+)", circuit.decks["control"], re.M).group(1))
    assert anchor_stop == pytest.approx(lock.RELEASE_S + lock.ANCHOR_CYCLES * PERIOD)
    assert control_stop == pytest.approx(lock.RELEASE_S + lock.CONTROL_CYCLES * PERIOD)
    assert circuit.decks["anchor"].replace(f"{anchor_stop:.5e}", "") == \
        circuit.decks["control"].replace(f"{control_stop:.5e}", "").replace("control.txt", "anchor.txt")
    assert figures["step_ps"] == pytest.approx(280, abs=0.05)


@pytest.mark.parametrize("shift, fails", [(0.5e-12, False), (2e-12, True)])
def test_control_that_leaves_the_short_runs_anchor_fails(here, monkeypatch, modelled, shift, fails):
    simulate_with(monkeypatch, ShiftedControl(shift, response=lambda cycle: 0.95 ** cycle))

    if fails:
        with pytest.raises(SimulationError, match="anchoring div edge"):
            lock.run(here)
    else:
        assert lock.run(here)["step_ps"] == pytest.approx(280, abs=0.05)
