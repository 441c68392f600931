# ------------------------------------------------------------------ test_relock.py
# Wake timing, droop and settling arithmetic of the relock bench

from types import SimpleNamespace

import numpy as np
import pytest

import relock
from ngspice import SimulationError

NETLIST = """* cells
.subckt other vdd vss a
XC9 a vss cap_cmim w=200u l=200u m=1
.ends
.subckt loopfilter vdd vss in hold holdb preset out
XR1 in zero vss rppd w=1u l=25.4u m=1 b=0
XC1 c1top vss cap_cmim w=96.56u l=96.56u m=4
XC2 in vss cap_cmim w=38.25u l=38.25u m=1
XC3 out vss cap_cmim w=22.3e-6 l=22.3e-6 m=1
XCwire in vss cparasitic C=8f
.ends
"""


# ------------------------------------------------------------------ logic timing
def test_sequence_reads_the_wake_parameters(tmp_path):
    path = tmp_path / "sequencer.sv"
    path.write_text("module m #(\n    parameter int   CLOSE_CYCLES   = 4,\n"
                    "    parameter int   WAKE_CYCLES    = 16\n) ();\nendmodule\n")

    assert relock.sequence(path) == (16, 4)


def test_sequence_without_a_parameter_fails(tmp_path):
    path = tmp_path / "sequencer.sv"
    path.write_text("module m #(parameter int WAKE_CYCLES = 16) ();\nendmodule\n")

    with pytest.raises(SimulationError):
        relock.sequence(path)


def test_the_project_sequencer_has_its_wake_parameters():
    wake, close = relock.sequence()

    assert wake > 0 and close > 0


# ------------------------------------------------------------------ netlist reading
@pytest.mark.parametrize("text, value", [("96.56u", 96.56e-6), ("37e-6", 37e-6), ("4", 4.0),
                                         ("2meg", 2e6), ("5f", 5e-15)])
def test_numbers_with_suffixes(text, value):
    assert relock._number(text) == pytest.approx(value)


def test_c1_is_the_largest_capacitor_of_the_filter(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)

    assert relock.c1_node(path) == "c1top"


def test_c1_node_of_a_missing_cell_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("loopfilter", "filter"))

    with pytest.raises(SimulationError):
        relock.c1_node(path)


# ------------------------------------------------------------------ droop
def test_c1_error_carries_the_charge_of_both_drifts():
    part = SimpleNamespace(c1=56e-12, c2=2.2e-12, c3=0.82e-12, cvar=0.3e-12)

    assert relock.c1_error(part, 0.02, 0.0) == pytest.approx(0.02)
    assert relock.c1_error(part, 0.0, 0.56) == pytest.approx(0.0332)
    assert relock.c1_error(part, 0.02, -0.56) == pytest.approx(-0.0132)


# ------------------------------------------------------------------ oscillator start
def growing_tank(rise_s, until=30e-9, hz=5.8e9):
    t = np.arange(0, until, 1 / hz / 40)
    envelope = 0.65 * np.clip(t / rise_s, 0, 1)
    return t, envelope * np.sin(2 * np.pi * hz * t)


def test_swing_time_of_a_linear_ramp():
    t, tank = growing_tank(10e-9)

    # 90% of the amplitude at 9 ns, read at the end of its 0.5 ns window
    assert relock.swing_time(t, tank, 30e-9) == pytest.approx(9.5e-9, abs=0.3e-9)
    assert relock.swing_time(t, -tank, 30e-9) == pytest.approx(9.5e-9, abs=0.3e-9)


def test_swing_time_scales_with_the_rise():
    fast = relock.swing_time(*growing_tank(5e-9), 30e-9)
    slow = relock.swing_time(*growing_tank(10e-9), 30e-9)

    assert slow - fast == pytest.approx(4.5e-9, abs=0.6e-9)


def test_swing_time_of_a_tank_still_growing_fails():
    t, tank = growing_tank(40e-9)

    with pytest.raises(SimulationError):
        relock.swing_time(t, tank, 30e-9)


# ------------------------------------------------------------------ pump start
def test_full_current_of_an_exponential():
    t = np.linspace(0, 150e-9, 15001)
    current = 400e-6 * (1 - np.exp(-np.clip(t - 2e-9, 0, None) / 10e-9))

    # 99% after 10 ns times ln(100) from en
    assert relock.full_current(t, current, 2e-9) == pytest.approx(2e-9 + 10e-9 * np.log(100), abs=0.1e-9)


def test_full_current_that_dips_counts_the_last_dip():
    t = np.linspace(0, 150e-9, 15001)
    current = np.full(t.size, 400e-6)
    current[(t > 30e-9) & (t < 40e-9)] = 300e-6

    assert relock.full_current(t, current, 2e-9) == pytest.approx(40e-9, abs=0.02e-9)


@pytest.mark.parametrize("current", [np.zeros(1001), -np.ones(1001)])
def test_pump_without_current_fails(current):
    with pytest.raises(SimulationError):
        relock.full_current(np.linspace(0, 150e-9, 1001), current, 2e-9)


def test_pump_still_rising_fails():
    t = np.linspace(0, 150e-9, 1501)

    with pytest.raises(SimulationError):
        relock.full_current(t, 400e-6 * t / t[-1], 2e-9)


# ------------------------------------------------------------------ settling
def test_settle_cycle_is_after_the_last_excursion():
    errors = np.array([300, 120, -60, 40, -51, 30, 10, 5, 0, 1]) * 1e-12

    assert relock.settle_cycle(errors) == 5
    assert relock.settle_cycle(-errors) == 5
    assert relock.settle_cycle(errors * 0.2) == 1
    assert relock.settle_cycle(np.full(5, 20e-12)) == 0


@pytest.mark.parametrize("errors", [np.array([300, 20, 60]) * 1e-12, np.array([]),
                                    np.array([300, np.nan, 0]) * 1e-12])
def test_settle_cycle_refuses_unsettled_or_missing_runs(errors):
    with pytest.raises(ValueError):
        relock.settle_cycle(errors)
