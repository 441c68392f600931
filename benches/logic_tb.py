# ------------------------------------------------------------------ logic_tb.py
# Self-checking cases of the control logic around the plant

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from logic_plant import DIVIDE, F_REF, REF_FS, REF_HALF_FS, Controls, Plant

WINDOW    = 64            # logic cycles a lock window (256 reference cycles)
SEARCH_US = 50            # both channels searched within this
LANDING   = 28.2e6        # worst landing from a band centre

# sequencer states
CLOSE, ACQUIRE, TRIM, LOCK, SLEEP = 4, 5, 6, 7, 9

# register map
CONTROL, BAND0, TRIM0, BAND1, TRIM1, GAIN, STATUS, STATE = range(8)
LOCKED, BAND_END, TRIM_END, CAL_FAIL, REFUSED = (1 << bit for bit in range(5))

OUTPUTS = ["clk_logic", "reg_rdata", "band", "trim", "gain", "s", "cp_en", "vco_en",
           "hold", "preset", "engage", "div_rstb", "pfd_rstb", "lck"]
BITS = {"band": 0, "trim": 4, "gain": 8, "s": 10, "cp_en": 11, "vco_en": 12, "hold": 13,
        "preset": 14, "engage": 15, "div_rstb": 16, "pfd_rstb": 17, "lck": 18}


# ------------------------------------------------------------------ harness
class Bench:
    """The logic, its plant and the logs of one case."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.changes = []     # (fs, control word)
        self.states = []      # (fs, state)
        self.windows = []     # (fs, count, ones, state)
        self.release = 0

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.div.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        await ClockCycles(dut.clk_ref, 16)
        cocotb.start_soon(self.drive())
        cocotb.start_soon(self.watch_controls())
        cocotb.start_soon(self.watch_states())
        cocotb.start_soon(self.watch_windows())
        dut.rst_n.value = 1
        self.release = now()

    def word(self):
        value = self.dut.controls.value
        return value.to_unsigned() if value.is_resolvable else None

    async def drive(self):
        """div edges at the plant's divided frequency, never the oscillator's."""
        dut = self.dut
        while True:
            word = self.word()
            if word is None or not Controls(word).running:
                dut.div.value = 0
                self.plant.locked = False
                if word is not None:
                    self.plant.advance(now(), Controls(word))
                await Timer(REF_FS, "fs")
                continue
            rise = now()
            dut.div.value = 1
            edge = self.plant.next_edge(rise, rise, Controls(word))
            high = (edge - rise) // 2
            await Timer(high, "fs")
            dut.div.value = 0
            await Timer(edge - rise - high, "fs")

    async def watch_controls(self):
        self.changes.append((now(), self.word()))
        while True:
            await self.dut.controls.value_change
            self.changes.append((now(), self.word()))

    async def watch_states(self):
        state = self.dut.dut.state
        self.states.append((now(), int(state.value)))
        while True:
            await state.value_change
            self.states.append((now(), int(state.value)))

    async def watch_windows(self):
        top = self.dut.dut
        while True:
            await RisingEdge(top.window_done)
            await ReadOnly()
            self.windows.append((now(), int(top.window_count.value), int(top.window_ones.value),
                                 int(top.state.value)))

    # -------------------------------------------------------------- waits, in logic cycles
    async def cycles(self, count):
        await ClockCycles(self.dut.clk_logic, count)

    async def until(self, condition, limit, step=8):
        """Wait until CONDITION holds; False after LIMIT logic cycles."""
        waited = 0
        while not condition():
            if waited >= limit:
                return False
            await self.cycles(step)
            waited += step
        return True

    def bit(self, name):
        word = self.word()
        return None if word is None else (word >> BITS[name]) & 1

    def field(self, name, width):
        return (self.word() >> BITS[name]) & ((1 << width) - 1)

    async def lock(self, windows=60):
        return await self.until(lambda: self.bit("lck") == 1, windows * WINDOW)

    # -------------------------------------------------------------- registers
    async def write(self, address, data):
        dut = self.dut
        await RisingEdge(dut.clk_logic)
        dut.reg_we.value = 1
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        await RisingEdge(dut.clk_logic)
        dut.reg_we.value = 0
        await self.cycles(2)

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.clk_logic)
        dut.reg_addr.value = address
        await self.cycles(2)
        return int(dut.reg_rdata.value)

    async def registers(self):
        return [await self.read(address) for address in range(8)]

    # -------------------------------------------------------------- logs
    def edges(self, name, level, since=0):
        """Times at which control NAME went to LEVEL."""
        found = []
        previous = None
        for time, word in self.changes:
            if word is None:
                continue
            value = (word >> BITS[name]) & 1
            if previous is not None and value != previous and value == level and time >= since:
                found.append(time)
            previous = value
        return found

    def steps(self, name, width, since=0):
        """Times at which the control field NAME changed."""
        found = []
        previous = None
        for time, word in self.changes:
            if word is None:
                continue
            value = (word >> BITS[name]) & ((1 << width) - 1)
            if previous is not None and value != previous and time >= since:
                found.append(time)
            previous = value
        return found

    def visited(self, state, since=0):
        return [time for time, value in self.states if value == state and time >= since]


def now():
    return get_sim_time("fs")


def nearest(plant, channel):
    """Band codes ordered by distance from the channel's frequency at mid-swing."""
    target = DIVIDE[channel] * F_REF
    return sorted(range(16), key=lambda code: abs(plant.centre(code) - target))


def landing(plant, channel, code):
    return abs(plant.centre(code) - DIVIDE[channel] * F_REF)


def record(name, **values):
    folder = Path(os.environ.get("LOGIC_RESULTS", "."))
    (folder / f"{name}.json").write_text(json.dumps(values))


# ------------------------------------------------------------------ reset test
@cocotb.test()
async def reset_outputs(dut):
    """Every output bit known once reset is released."""
    dut.rst_n.value = 0
    dut.div.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    await ClockCycles(dut.clk_ref, 16)
    dut.rst_n.value = 1

    unknown = set()
    for _ in range(4 * 256):
        await RisingEdge(dut.clk_ref)
        for name in OUTPUTS:
            value = getattr(dut, name).value
            for index, bit in enumerate(reversed(str(value))):
                if bit not in "01":
                    unknown.add(f"{name}[{index}]")
    record("reset", unknown_outputs=len(unknown), names=sorted(unknown))
    assert not unknown, f"unknown after reset: {sorted(unknown)}"


# ------------------------------------------------------------------ start-up
@cocotb.test()
async def startup_search(dut):
    """Both channels searched in time, loop closed bypassed, then trim and lock."""
    bench = Bench(dut, Plant(mismatch=0.04, seed=11))
    await bench.start()
    assert bench.bit("cp_en") == 0 and bench.bit("engage") == 0 and bench.bit("preset") == 1

    assert await bench.until(lambda: bench.visited(CLOSE), 60 * 48), "search never ended"
    searched = (bench.visited(CLOSE)[0] - bench.release) * 1e-9
    dut._log.info(f"both channels searched in {searched:.2f} us")
    assert searched < SEARCH_US, f"search took {searched:.1f} us"
    assert bench.edges("vco_en", 1)[0] < bench.visited(CLOSE)[0]

    assert await bench.lock(), "no lock"
    registers = await bench.registers()
    for channel, address in ((0, BAND0), (1, BAND1)):
        code = registers[address]
        assert code in nearest(bench.plant, channel)[:2], f"channel {channel} kept band {code}"
        assert landing(bench.plant, channel, code) <= LANDING
    assert registers[TRIM0] & 0x10, "trim-valid 0 clear in lock"
    assert not registers[TRIM1] & 0x10, "channel 1 trim-valid set without a trim"
    assert bench.visited(TRIM), "no trim before the first lock"
    close = bench.visited(CLOSE)[0]
    assert bench.edges("engage", 1, close)[0] >= bench.edges("lck", 1, close)[0]
    assert bench.bit("engage") == 1


@cocotb.test()
async def trim_fixed_offset(dut):
    """R1: a constant offset and no noise still starts and ends the trim."""
    plant = Plant(mismatch=0.05, jitter_fs=0, seed=12)
    bench = Bench(dut, plant)
    await bench.start()
    assert await bench.lock(), "no lock with a noiseless offset"

    trims = [time for time, value in bench.states if value == TRIM]
    assert trims, "trim never ran"
    start = trims[0]
    trimming = [ones for time, _, ones, state in bench.windows if state == TRIM and time > start]
    # The first samples after a step still carry the old sign through the synchroniser.
    assert trimming and trimming[0] == WINDOW, "sampler did not read a steady lead"
    assert all(min(ones, WINDOW - ones) <= 8 for ones in trimming), "sampler sign was not steady"
    code = bench.field("trim", 4)
    lead = plant.lead_fs(code) * 1e-3
    dut._log.info(f"trim stopped at code {code}, {lead:.1f} ps of lead left")
    assert abs(lead) <= 4.0 + 1e-6, f"trim {code} leaves {lead:.1f} ps"
    steps = bench.steps("trim", 4, start)
    assert steps, "trim never stepped"
    assert all(later - earlier >= WINDOW * 4 * REF_FS for earlier, later in zip(steps, steps[1:])), \
        "more than one trim step a window"
    assert (await bench.read(TRIM0)) & 0x10
    assert not (await bench.read(STATUS)) & TRIM_END


# ------------------------------------------------------------------ band search
@cocotb.test()
async def band_edge_low_gain(dut):
    """R2: target midway between two bands where Kvco is 30% low."""
    plant = Plant(kvco_scale=0.7, seed=13)
    bench = Bench(dut, plant)
    await bench.start()
    assert await bench.lock(), "no lock at the band edge"
    code = await bench.read(BAND0)
    assert code in nearest(plant, 0)[:2], f"kept band {code}"
    assert landing(plant, 0, code) <= LANDING


@cocotb.test()
async def band_end_target(dut):
    """R2: channel 1 beyond the centre of the end band, still within reach."""
    plant = Plant(shift_hz=-265.5e6, seed=14)
    bench = Bench(dut, plant)
    await bench.start()
    assert await bench.lock(), "channel 0 did not lock"
    assert await bench.read(BAND1) == 0, "channel 1 not at the end band"

    await bench.write(CONTROL, 0x01)
    await bench.cycles(4)
    assert bench.bit("s") == 1
    assert await bench.lock(), "no lock on the end band"
    assert bench.field("band", 4) == 0
    assert (await bench.read(STATUS)) & BAND_END
    assert not (await bench.read(STATUS)) & CAL_FAIL


@cocotb.test()
async def no_band_reaches(dut):
    """Calibration that cannot succeed: every band too fast."""
    plant = Plant(shift_hz=600e6, seed=15)
    bench = Bench(dut, plant)
    await bench.start()
    assert await bench.until(lambda: bench.visited(CLOSE), 60 * 48)
    await bench.cycles(40 * WINDOW)

    status = await bench.read(STATUS)
    assert status & CAL_FAIL, "calibration failure not flagged"
    assert status & BAND_END
    assert await bench.read(BAND0) == 15 and await bench.read(BAND1) == 15
    assert not bench.edges("lck", 1) and not bench.edges("engage", 1), "LCK rose"


@cocotb.test()
async def trim_end_code(dut):
    """Pump mismatch beyond the trim: the search stops at code 0 and flags it."""
    plant = Plant(mismatch=0.25, seed=16)
    bench = Bench(dut, plant)
    await bench.start()
    assert await bench.lock(), "no lock after the trim reached its end"
    assert bench.field("trim", 4) == 0
    assert (await bench.read(STATUS)) & TRIM_END
    assert (await bench.read(TRIM0)) == 0x10


# ------------------------------------------------------------------ channels
@cocotb.test()
async def channel_change_in_lock(dut):
    """R4 and S1: the other channel's codes load and its unsearched trim runs first."""
    plant = Plant(mismatch=0.06, seed=17)
    bench = Bench(dut, plant)
    await bench.start()
    assert await bench.lock()
    band1 = await bench.read(BAND1)
    assert not (await bench.read(TRIM1)) & 0x10

    written = now()
    await bench.write(CONTROL, 0x01)
    await bench.cycles(4)
    assert bench.bit("lck") == 0 and bench.bit("engage") == 0, "LCK held over the change"
    assert bench.bit("s") == 1 and bench.field("band", 4) == band1
    assert await bench.lock(), "no lock on channel 1"
    assert bench.visited(TRIM, written), "channel 1 trim never searched"
    assert (await bench.read(TRIM1)) & 0x10
    assert abs(plant.lead_fs(bench.field("trim", 4))) <= 4000 + 1


@cocotb.test()
async def channel_change_in_standby(dut):
    """R4: a channel written in standby is the one that wakes, trimmed once."""
    plant = Plant(mismatch=0.06, seed=18)
    bench = Bench(dut, plant)
    await bench.start()
    assert await bench.lock()
    band0, trim0 = await bench.read(BAND0), await bench.read(TRIM0)

    await bench.write(CONTROL, 0x02)
    assert await bench.until(lambda: bench.visited(SLEEP), 64)
    await bench.write(CONTROL, 0x03)
    woke = now()
    await bench.write(CONTROL, 0x01)
    assert await bench.lock(), "no lock on channel 1 after wake"
    assert bench.bit("s") == 1 and bench.field("band", 4) == await bench.read(BAND1)
    assert bench.visited(TRIM, woke), "channel 1 woke on an unsearched trim"

    await bench.write(CONTROL, 0x03)
    assert await bench.until(lambda: bench.visited(SLEEP, woke), 64)
    woke = now()
    await bench.write(CONTROL, 0x00)
    assert await bench.lock(8), "channel 0 did not return within its windows"
    assert not bench.visited(TRIM, woke), "kept trim searched again"
    assert bench.field("band", 4) == band0 and bench.field("trim", 4) == trim0 & 0xF


# ------------------------------------------------------------------ lock detection
@cocotb.test()
async def aperture(dut):
    """R5: div edges inside the sampler's aperture, seeded random sign."""
    plant = Plant(mismatch=0.04, jitter_fs=3000, seed=19)
    bench = Bench(dut, plant)
    await bench.start()
    assert await bench.lock()
    locked = now()
    await bench.cycles(40 * WINDOW)

    assert not bench.edges("lck", 0, locked), "LCK dropped on aperture counts"
    counts = [count for time, count, _, state in bench.windows if time > locked]
    ones = [value for time, _, value, _ in bench.windows if time > locked]
    assert len(counts) >= 38
    assert any(count != 256 for count in counts), "no count in the aperture"
    assert all(abs(count - 256) <= 1 for count in counts)
    assert any(0 < value < WINDOW for value in ones), "sampler sign never split"


@cocotb.test()
async def half_count_error(dut):
    """V4: half a count a window after engage drops LCK and reruns the search."""
    plant = Plant(engaged_error=0.5, seed=20)
    bench = Bench(dut, plant)
    await bench.start()
    assert await bench.lock()
    engaged = bench.edges("engage", 1)[0]
    assert await bench.until(lambda: bench.edges("lck", 0, engaged), 9 * WINDOW), "LCK held"
    dropped = bench.edges("lck", 0, engaged)[0]
    assert bench.edges("engage", 0, engaged)[0] == dropped
    assert await bench.until(lambda: bench.edges("preset", 1, dropped), 60 * WINDOW), \
        "search never restarted"
    restart = bench.edges("preset", 1, dropped)[0]
    losses = [time for time in bench.edges("lck", 0) if time < restart]
    dut._log.info(f"search restarted after {len(losses)} losses of lock")
    assert len(losses) <= 2, "losses soon after engage did not add up"


@cocotb.test()
async def loss_and_recovery(dut):
    """A one-window disturbance drops LCK, and lock returns on the same codes."""
    plant = Plant(seed=21)
    bench = Bench(dut, plant)
    await bench.start()
    assert await bench.lock()
    await bench.cycles(4 * WINDOW)
    codes = await bench.registers()
    start = now()
    plant.kicks.append((start, start + WINDOW * 4 * REF_FS, 80e6))

    assert await bench.until(lambda: bench.edges("lck", 0, start), 3 * WINDOW), "LCK held"
    assert bench.bit("engage") == 0
    assert await bench.lock(10), "no recovery"
    assert not bench.edges("preset", 1, start), "search restarted"
    assert not bench.visited(TRIM, start), "trim rerun"
    after = await bench.registers()
    assert after[BAND0] == codes[BAND0] and after[TRIM0] == codes[TRIM0]


@cocotb.test()
async def drift_restart(dut):
    """A band drift out of reach restarts the search after four windows."""
    plant = Plant(seed=22)
    bench = Bench(dut, plant)
    await bench.start()
    assert await bench.lock()
    await bench.cycles(6 * WINDOW)
    before = await bench.read(BAND0)
    start = now()
    plant.shift_hz = -95e6

    assert await bench.until(lambda: bench.edges("preset", 1, start), 8 * WINDOW), "no restart"
    dropped = bench.edges("lck", 0, start)[0]
    after = (bench.edges("preset", 1, start)[0] - dropped) / (WINDOW * 4 * REF_FS)
    dut._log.info(f"search restarted {after:.2f} windows after LCK fell")
    assert 2.9 <= after <= 3.25, "restart not after the fourth window without lock"
    assert await bench.lock(), "no lock after the restart"
    code = await bench.read(BAND0)
    assert code in nearest(plant, 0)[:2] and code != before


# ------------------------------------------------------------------ standby
@cocotb.test()
async def standby_wake(dut):
    """Standby keeps every code; wake orders oscillator, hold and the paired release."""
    plant = Plant(standby_drift=0.015, seed=23)
    bench = Bench(dut, plant)
    await bench.start()
    assert await bench.lock()
    codes = await bench.registers()

    await bench.write(CONTROL, 0x02)
    assert await bench.until(lambda: bench.visited(SLEEP), 64)
    await bench.cycles(10 * WINDOW)
    for name, level in (("cp_en", 0), ("vco_en", 0), ("hold", 1), ("div_rstb", 0),
                        ("pfd_rstb", 0), ("lck", 0), ("engage", 0)):
        assert bench.bit(name) == level, f"{name} not {level} in standby"
    asleep = await bench.registers()
    assert asleep[BAND0:GAIN + 1] == codes[BAND0:GAIN + 1], "codes lost in standby"

    woke = now()
    await bench.write(CONTROL, 0x00)
    assert await bench.lock(8), "LCK did not return"
    oscillator = bench.edges("vco_en", 1, woke)[0]
    closed = bench.edges("hold", 0, woke)[0]
    counter = bench.edges("div_rstb", 1, woke)[0]
    detector = bench.edges("pfd_rstb", 1, woke)[0]
    assert oscillator < closed < counter, "wake out of order"
    assert counter == detector, "div_rstb and pfd_rstb released apart"
    assert (counter - REF_HALF_FS) % REF_FS == 0, "release not at a reference edge"
    assert bench.edges("cp_en", 1, woke)[0] <= counter, "pump enabled after the release"
    windows = (bench.edges("lck", 1, woke)[0] - counter) / (WINDOW * 4 * REF_FS)
    dut._log.info(f"LCK returned {windows:.2f} windows after the release")
    assert windows <= 2.25, "LCK took more than two matching windows"
    assert not bench.visited(TRIM, woke)
    assert (await bench.registers())[BAND0:GAIN + 1] == codes[BAND0:GAIN + 1]


# ------------------------------------------------------------------ registers
@cocotb.test()
async def bad_writes(dut):
    """Out-of-range, reserved and read-only writes are refused and change nothing."""
    bench = Bench(dut, Plant(seed=24))
    await bench.start()
    await bench.cycles(32)
    await bench.write(BAND0, 0x03)
    assert (await bench.read(STATUS)) & REFUSED, "band write during the search accepted"
    await bench.write(STATUS, REFUSED)
    assert await bench.lock()

    refused = [(8, 0x01), (15, 0x00), (CONTROL, 0x04), (BAND0, 0x10), (TRIM0, 0x20),
               (BAND1, 0xFF), (GAIN, 0x04), (STATUS, 0x01), (STATUS, 0x80), (STATE, 0x00)]
    for address, data in refused:
        before = await bench.registers()
        word = bench.word()
        await bench.write(address, data)
        after = await bench.registers()
        assert after[STATUS] & REFUSED, f"write {data:#04x} to {address} accepted"
        assert after[:STATUS] == before[:STATUS], f"write {data:#04x} to {address} changed a register"
        assert bench.word() == word, f"write {data:#04x} to {address} moved an output"
        await bench.write(STATUS, REFUSED)
        assert not (await bench.read(STATUS)) & REFUSED

    await bench.write(GAIN, 0x02)
    assert bench.field("gain", 2) == 2 and not (await bench.read(STATUS)) & REFUSED
