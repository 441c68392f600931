# ------------------------------------------------------------------ test_pfdcp.py
# Offset, trim and spur arithmetic of the pfdcp bench

import math

import numpy as np
import pytest

from ngspice import SimulationError
from pfdcp import (CYCLES, FIRST_EDGE_S, PERIOD_S, REFERENCE_HZ, check_trim_direction, cycle_charge, landing,
                   majority, read_run, reads, ripple, spur_dbc, trim_search, trim_step, worst, zero_offset)

KVCO = 200e6


def uneven_time(stop, step=3e-12, seed=5):
    """A time axis with ngspice-like uneven steps."""
    steps = step * (0.3 + 1.4 * np.random.default_rng(seed).random(int(2 * stop / step)))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def amplitude_for(dbc, kvco=KVCO):
    return 2 * REFERENCE_HZ * 10 ** (dbc / 20) / kvco


# ------------------------------------------------------------------ spur
@pytest.mark.parametrize("dbc", [-30.0, -45.0, -60.0])
def test_known_ripple_gives_known_spur(dbc):
    amplitude = amplitude_for(dbc)
    t = uneven_time(4 * PERIOD_S)
    v = 0.6 + amplitude * np.sin(2 * math.pi * REFERENCE_HZ * t + 0.7)

    found = spur_dbc(KVCO, ripple(t, v, PERIOD_S, 2))

    assert found == pytest.approx(dbc, abs=0.5)


def test_spur_ignores_drift_and_harmonics():
    amplitude = amplitude_for(-45.0)
    t = uneven_time(4 * PERIOD_S)
    v = (0.6 + 2e5 * t + amplitude * np.cos(2 * math.pi * REFERENCE_HZ * t)
         + 5 * amplitude * np.cos(4 * math.pi * REFERENCE_HZ * t + 1.0))

    assert spur_dbc(KVCO, ripple(t, v, 0.5 * PERIOD_S, 3)) == pytest.approx(-45.0, abs=0.5)


def test_double_ripple_is_six_db_up():
    t = uneven_time(3 * PERIOD_S)
    small = ripple(t, 1e-5 * np.sin(2 * math.pi * REFERENCE_HZ * t), 0.0, 2)
    large = ripple(t, 2e-5 * np.sin(2 * math.pi * REFERENCE_HZ * t), 0.0, 2)

    assert spur_dbc(KVCO, large) - spur_dbc(KVCO, small) == pytest.approx(6.02, abs=0.05)
    assert spur_dbc(2 * KVCO, small) - spur_dbc(KVCO, small) == pytest.approx(6.02, abs=0.05)


def test_spur_formula():
    assert spur_dbc(140e6, 10e-6) == pytest.approx(20 * math.log10(140e6 * 10e-6 / (2 * 192e6)))


@pytest.mark.parametrize("kvco, amplitude", [(0.0, 1e-5), (-1e8, 1e-5), (1e8, 0.0), (1e8, math.nan)])
def test_spur_of_bad_inputs_fails(kvco, amplitude):
    with pytest.raises(ValueError):
        spur_dbc(kvco, amplitude)


BAD_RIPPLES = {
    "NaN in vtune":     lambda t, v: (t, np.where(t > 2e-9, math.nan, v), 0.0, 2),
    "lengths differ":   lambda t, v: (t, v[:-1], 0.0, 2),
    "window past end":  lambda t, v: (t, v, 2 * PERIOD_S, 2),
    "no samples":       lambda t, v: (t[:0], v[:0], 0.0, 2),
    "time runs back":   lambda t, v: (t[::-1], v, 0.0, 2),
}


@pytest.mark.parametrize("bad", BAD_RIPPLES.values(), ids=BAD_RIPPLES.keys())
def test_garbled_ripple_fails(bad):
    t = uneven_time(3 * PERIOD_S)
    v = 1e-5 * np.sin(2 * math.pi * REFERENCE_HZ * t)

    with pytest.raises(ValueError):
        ripple(*bad(t, v))


# ------------------------------------------------------------------ charge and offset
def test_cycle_charge_of_a_pulse():
    t = uneven_time(2 * PERIOD_S, step=1e-12)
    current = np.where((t > 1.0e-9) & (t < 1.01e-9), 300e-6, 0.0)

    assert cycle_charge(t, current, 0.5e-9, PERIOD_S) == pytest.approx(3e-15, rel=0.02)
    assert cycle_charge(t, -current, 0.5e-9, PERIOD_S) == pytest.approx(-3e-15, rel=0.02)


def test_cycle_charge_outside_the_run_fails():
    t = uneven_time(PERIOD_S)
    with pytest.raises(ValueError):
        cycle_charge(t, np.zeros_like(t), 0.5 * PERIOD_S, PERIOD_S)


def test_zero_offset_of_a_line():
    offsets = np.array([-10e-12, 0.0, 20e-12])
    charges = 300e-6 * (offsets - 4e-12)

    zero, slope = zero_offset(offsets, charges)

    assert zero == pytest.approx(4e-12, abs=1e-16)
    assert slope == pytest.approx(300e-6)


def test_swapped_sign_of_charge_is_caught():
    offsets = np.array([0.0, 20e-12])
    charges = -300e-6 * (offsets - 4e-12)

    with pytest.raises(ValueError, match="sign"):
        zero_offset(offsets, charges)


@pytest.mark.parametrize("offsets, charges", [([0.0], [1e-15]), ([0.0, 0.0], [1e-15, 2e-15]),
                                               ([0.0, 1e-11], [1e-15, math.nan])])
def test_zero_offset_of_bad_points_fails(offsets, charges):
    with pytest.raises(ValueError):
        zero_offset(offsets, charges)


def test_trim_that_moves_the_offset_the_right_way_passes():
    check_trim_direction([(8, -16e-12), (7, -8e-12), (6, 0.5e-12)])
    check_trim_direction([(9, -3e-12), (8, 5e-12)])


def test_trim_that_moves_the_offset_the_wrong_way_is_caught():
    with pytest.raises(ValueError, match="backwards"):
        check_trim_direction([(8, -16e-12), (7, -24e-12)])
    with pytest.raises(ValueError, match="backwards"):
        check_trim_direction([(7, -8e-12), (8, -16e-12), (9, -10e-12)])


def test_worst_keeps_its_sign_in_both_orders():
    assert worst([-12e-12, 7e-12]) == -12e-12
    assert worst([7e-12, -12e-12]) == -12e-12
    assert worst([3.0, -2.0]) == 3.0
    assert worst([-2.0, 3.0]) == 3.0
    with pytest.raises(ValueError):
        worst([])


# ------------------------------------------------------------------ sampler and trim
@pytest.mark.parametrize("ones, count, sign", [(3, 3, 1), (2, 3, 1), (1, 3, -1), (0, 3, -1), (2, 4, 0),
                                               (33, 64, 1), (31, 64, -1)])
def test_majority(ones, count, sign):
    assert majority(ones, count) == sign


@pytest.mark.parametrize("ones, count", [(4, 3), (-1, 3), (0, 0)])
def test_majority_of_bad_counts_fails(ones, count):
    with pytest.raises(ValueError):
        majority(ones, count)


def test_sampler_reads_half_a_period_after_each_edge():
    t = np.linspace(0.0, 4 * PERIOD_S, 4001)
    edges = np.array([0.2, 1.2, 2.2, 3.2]) * PERIOD_S
    q = np.where((t > 1.3 * PERIOD_S) & (t < 2.3 * PERIOD_S), 1.2, 0.0)

    assert reads(t, q, edges, 1.2, 3) == (1, 3)
    assert reads(t, 1.2 - q, edges, 1.2, 3) == (2, 3)


# signs by code, and the codes visited and kept as the sequencer does it
TRIM_TABLE = {
    "lead then reversal":   ({8: 1, 7: 1, 6: -1}, [8, 7, 6], 6),
    "lag then reversal":    ({8: -1, 9: 1}, [8, 9], 9),
    "reversal at once":     ({8: 1, 7: -1}, [8, 7], 7),
    "lead to the end":      ({code: 1 for code in range(16)}, [8, 7, 6, 5, 4, 3, 2, 1], 0),
    "lag to the end":       ({code: -1 for code in range(16)}, [8, 9, 10, 11, 12, 13, 14], 15),
    "lag near the end":     ({8: -1, 9: -1, 10: -1, 11: -1, 12: -1, 13: -1, 14: 1}, [8, 9, 10, 11, 12, 13, 14], 14),
}


@pytest.mark.parametrize("signs, codes, kept", TRIM_TABLE.values(), ids=TRIM_TABLE.keys())
def test_trim_search_steps_and_stops_as_the_logic(signs, codes, kept):
    visited, found = trim_search(signs.__getitem__)

    assert [code for code, _ in visited] == codes
    assert found == kept


def test_trim_step_keeps_the_code_of_the_reversal():
    assert trim_step(8, 1, True, False) == (7, False, True)
    assert trim_step(7, -1, False, True) == (7, True, True)
    assert trim_step(0, 1, True, False) == (0, True, False)
    assert trim_step(15, -1, True, False) == (15, True, False)


def test_trim_tie_fails():
    with pytest.raises(ValueError):
        trim_search({8: 0}.__getitem__)


# ------------------------------------------------------------------ band landing
def test_landing_on_neighbours_matches_the_whole_bank():
    import tuning

    bank = 6.2e9 - 45e6 * np.arange(16)
    for channel in (5.76e9, 5.952e9, 5.85e9):
        nearest = int(np.argmin(np.abs(bank - channel)))
        middles = {code: bank[code] for code in range(max(0, nearest - 1), min(16, nearest + 2))}
        whole = tuning.landing(bank / 1e9, channel / 1e9)

        band, low, high = landing(middles, channel)

        assert band == whole[0]
        assert low == pytest.approx(whole[1] * 1e9)
        assert high == pytest.approx(whole[2] * 1e9)


def test_landing_without_a_neighbour_fails():
    with pytest.raises(SimulationError):
        landing({9: 5.76e9, 11: 5.67e9}, 5.76e9)


# ------------------------------------------------------------------ run files
def pump_run(path, cycles=CYCLES, offset=2e-12, lead=True, drop=None):
    """A pump run's data file: clocks at the pins, a pulse pair each cycle that nets
    0.6 fC, the sampler high (lead) or low, and 50 uV of ripple on vtune."""
    vdd = 1.2
    t = uneven_time(FIRST_EDGE_S + (cycles - 0.5) * PERIOD_S + 0.2e-9, step=2e-12)
    phase = (t - FIRST_EDGE_S) % PERIOD_S
    ref = np.where((t >= FIRST_EDGE_S) & (phase < PERIOD_S / 2), vdd, 0.0)
    div = np.where((t >= FIRST_EDGE_S + offset) & ((t - FIRST_EDGE_S - offset) % PERIOD_S < PERIOD_S / 2), vdd, 0.0)
    current = np.where((t > FIRST_EDGE_S) & (phase > 0) & (phase < 20e-12), 330e-6, 0.0)
    current -= np.where((t > FIRST_EDGE_S) & (phase > 20e-12) & (phase < 38e-12), 333.3e-6, 0.0)
    sample = np.full_like(t, vdd if lead else 0.0)
    vtune = 0.5 + 50e-6 * np.sin(2 * math.pi * REFERENCE_HZ * t)
    columns = [ref, div, current, sample, vtune]
    if drop is not None:
        columns.pop(drop)
    np.savetxt(path, np.column_stack([item for column in columns for item in (t, column)]))
    return path


def test_run_file_gives_charge_sign_and_ripple(tmp_path):
    found = read_run(pump_run(tmp_path / "run.txt"), 1.2, CYCLES, 2e-12)

    assert found["charge"] == pytest.approx(330e-6 * 20e-12 - 333.3e-6 * 18e-12, rel=0.05)
    assert found["sign"] == 1
    assert found["skew"] == pytest.approx(0.0, abs=3e-12)
    assert found["ripple"] == pytest.approx(50e-6, rel=0.01)


def test_run_file_of_lagging_div_reads_lag(tmp_path):
    assert read_run(pump_run(tmp_path / "run.txt", lead=False), 1.2, CYCLES, 2e-12)["sign"] == -1


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_run(tmp_path / "absent.txt", 1.2, CYCLES, 0.0)


def test_run_file_short_of_a_column_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_run(pump_run(tmp_path / "run.txt", drop=4), 1.2, CYCLES, 2e-12)


def test_garbled_run_file_fails(tmp_path):
    path = pump_run(tmp_path / "run.txt")
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = "1.0e-9 garbled"
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(SimulationError):
        read_run(path, 1.2, CYCLES, 2e-12)


def test_run_file_with_a_missing_edge_fails(tmp_path):
    with pytest.raises(SimulationError, match="edges"):
        read_run(pump_run(tmp_path / "run.txt", cycles=CYCLES - 1), 1.2, CYCLES, 2e-12)


# ------------------------------------------------------------------ zero search
class LinePump:
    """Stands in for the pump bench: a charge line through ZERO, with a scatter that
    alternates in sign from run to run."""

    def __init__(self, zero, slope, scatter=0.0):
        self.zero, self.slope, self.scatter, self.offsets = zero, slope, scatter, []

    def run(self, vlock, code, offset, engaged=False):
        self.offsets.append(offset)
        noise = self.scatter * (-1) ** len(self.offsets)
        return {"offset": offset, "charge": self.slope * (offset - self.zero) + noise, "sign": 1}


def test_settle_finds_the_zero_of_a_clean_line():
    from pfdcp import settle

    pump = LinePump(12e-12, 0.3e-3)
    zero, found = settle(pump, 0.5, 8, 0.0, 0.25e-3)

    assert zero == pytest.approx(12e-12, abs=0.5e-12)
    assert abs(found["offset"] - zero) <= 1.5e-12


def test_settle_through_scattered_charge():
    from pfdcp import settle

    pump = LinePump(25e-12, 0.35e-3, scatter=0.8e-15)
    zero, found = settle(pump, 0.5, 8, 16e-12, 0.25e-3)

    assert zero == pytest.approx(25e-12, abs=3e-12)
    assert abs(found["offset"] - zero) <= 1.5e-12


# ------------------------------------------------------------------ trim on a scripted pump
class TrimPump:
    """Charge lines whose zero moves SHIFT a code from ZERO at code 8, and a sampler that
    reads lead for div offsets before DECISION."""

    def __init__(self, zero, shift, decision, slope=0.3e-3, near=None):
        self.zero, self.shift, self.decision, self.slope = zero, shift, decision, slope
        self.near = slope if near is None else near
        self.history = []

    def charge(self, offset, code):
        # slope NEAR about the zero, SLOPE beyond about 10 ps from it
        x = offset - self.zero_at(code)
        return self.slope * x - (self.slope - self.near) * 10e-12 * math.tanh(x / 10e-12)

    def zero_at(self, code):
        return self.zero + self.shift * (code - 8)

    def run(self, vlock, code, offset, engaged=False):
        found = {"vlock": vlock, "code": code, "offset": offset, "engaged": engaged,
                 "charge": self.charge(offset, code),
                 "sign": 1 if offset < self.decision else -1, "skew": 2e-12, "ripple": 1e-5}
        self.history.append(found)
        return found


def test_bracketed_sign_from_earlier_reads():
    from pfdcp import bracketed

    reads = [(0.0, 1), (10e-12, 1), (30e-12, -1)]

    assert bracketed(reads, 5e-12) == 1
    assert bracketed(reads, 40e-12) == -1
    assert bracketed(reads, 20e-12) is None
    assert bracketed(reads, 9.5e-12) is None
    assert bracketed([], 0.0) is None


@pytest.mark.parametrize("zero, shift, decision", [
    (30e-12, -7e-12, 0.0),      # div late, trim steps up through four codes
    (-25e-12, -6e-12, 2e-12),   # div early, trim steps down
    (12e-12, -5e-12, -1e-12),
])
def test_trim_point_keeps_the_sequencer_code(zero, shift, decision):
    from pfdcp import trim_point, trim_search

    pump = TrimPump(zero, shift, decision)

    point = trim_point(pump, 0.5)

    exact = lambda code: 1 if pump.zero_at(code) < decision else -1
    visited, kept = trim_search(exact)
    assert point["code"] == kept
    assert [code for code, _ in point["visited"]] == [code for code, _ in visited]
    assert point["untrimmed"] == pytest.approx(zero + 2e-12, abs=1.5e-12)
    assert point["trimmed"] == pytest.approx(pump.zero_at(kept) + 2e-12, abs=1.5e-12)
    last = [run for run in pump.history if run["code"] == kept][-1]
    assert abs(last["offset"] - pump.zero_at(kept)) <= 1.5e-12


def test_trim_point_reads_each_passing_code_once():
    from pfdcp import trim_point

    pump = TrimPump(40e-12, -7e-12, 0.0)

    point = trim_point(pump, 0.5)

    passing = [code for code, _ in point["visited"]][1:-1]
    assert passing
    for code in passing:
        assert sum(run["code"] == code for run in pump.history) == 1


@pytest.mark.parametrize("zero, shift, decision", [(30e-12, -7e-12, 0.0), (-20e-12, -9e-12, 1e-12)])
def test_trim_point_on_a_charge_that_bends_near_zero(zero, shift, decision):
    from pfdcp import trim_point, trim_search

    pump = TrimPump(zero, shift, decision, slope=0.3e-3, near=0.12e-3)

    point = trim_point(pump, 0.5)

    visited, kept = trim_search(lambda code: 1 if pump.zero_at(code) < decision else -1)
    assert point["code"] == kept
    assert point["trimmed"] == pytest.approx(pump.zero_at(kept) + 2e-12, abs=1.5e-12)
    assert len(pump.history) <= 3 * len(visited) + 2


def test_local_slope_needs_a_span():
    from pfdcp import local_slope

    close = [{"offset": 0.0, "charge": 0.0}, {"offset": 3e-12, "charge": 0.9e-15}]
    wide = close + [{"offset": 12e-12, "charge": 1.8e-15}]

    assert local_slope(close, 0.3e-3) == 0.3e-3
    assert local_slope(wide, 0.3e-3) == pytest.approx(0.15e-3, rel=0.3)
    assert local_slope(wide, 2e-3) == 2e-3


# ------------------------------------------------------------------ operating-point fallbacks
class FakeSession:
    """A pump session that finds no operating point unless its deck holds one of SOLVES."""
    solves = []
    opened = []

    def __init__(self, folder, name, deck):
        self.name = name
        self.deck = deck
        self.sent = []
        FakeSession.opened.append(name)

    def send(self, commands):
        self.sent.append(commands)
        if not any(option in self.deck for option in FakeSession.solves):
            raise SimulationError(f"{self.name}: ngspice failed: ['Error: Transient op failed, timestep too small']")
        return "done"

    def close(self):
        pass


@pytest.fixture
def fake_pump(monkeypatch, tmp_path):
    import pfdcp
    monkeypatch.setattr(pfdcp, "Session", FakeSession)
    monkeypatch.setattr(pfdcp, "deck", lambda here: "* pump\n.end\n")
    FakeSession.opened = []
    return pfdcp.Pump({"folder": tmp_path, "vdd": 1.2})


@pytest.mark.parametrize("solves, sessions", [
    ([".option klu"], ["pump", "pump_klu"]),
    ([".option rshunt=1e12"], ["pump", "pump_klu", "pump_shunt1t"]),
    ([".option rshunt=1e10"], ["pump", "pump_klu", "pump_shunt1t", "pump_shunt10g"]),
])
def test_pump_run_whose_operating_point_fails_is_run_again(fake_pump, solves, sessions):
    FakeSession.solves = solves

    assert fake_pump.send(["tran 5p 10n"]) == "done"
    assert FakeSession.opened == sessions
    assert fake_pump.reruns == 1
    assert fake_pump.fallbacks[sessions[-1].split("_")[1]].sent == [["tran 5p 10n"]]


def test_pump_run_that_no_solver_can_start_fails(fake_pump):
    FakeSession.solves = []

    with pytest.raises(SimulationError, match="op failed"):
        fake_pump.send(["tran 5p 10n"])
    assert fake_pump.reruns == 0


def test_pump_failure_other_than_the_operating_point_is_not_rerun(fake_pump, monkeypatch):
    def broken(commands):
        raise SimulationError("pump: ngspice quit")
    monkeypatch.setattr(fake_pump.session, "send", broken)

    with pytest.raises(SimulationError, match="quit"):
        fake_pump.send(["tran 5p 10n"])
    assert FakeSession.opened == ["pump"]
