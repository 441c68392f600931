# ------------------------------------------------------------------ logic_plant.py
# Oscillator, loop and divider seen by the control logic

import math
import random
from dataclasses import dataclass, field

# ------------------------------------------------------------------ plan values
# Typed in from the architecture document (sections 2 to 4), not measured.
REF_HALF_FS  = 2_604_167                 # the testbench top's half period
REF_FS       = 2 * REF_HALF_FS
F_REF        = 1e15 / REF_FS             # 192 MHz
DIVIDE       = (30, 31)                  # channel 0 at 5.76 GHz, channel 1 at 5.952 GHz
BANDS        = 16
BAND_STEP    = 45e6                      # each set bank bit lowers the frequency
CENTRE       = 5.85e9                    # middle of the 16 band centres at mid-swing
KVCO         = 140e6                     # Hz/V at the band centre
SWING        = 0.75                      # buffer swing, 105 MHz a band
MID          = 0.6                       # preset level
LOOP_TAU     = 0.3e-6                    # vtune settling with the loop closed
PRESET_TAU   = 0.05e-6
LOCK_HZ      = 0.5e6                     # capture range of the phase detector
RESET_DELAY  = 200e-12                   # PFD reset overlap
TRIM_STEP    = 0.02                      # UP source change a trim code
TRIM_MIDDLE  = 8


@dataclass
class Plant:
    """Loop state advanced once a div cycle. Controls come from the logic's outputs."""

    mismatch:      float = 0.04              # UP over DN at trim code 8
    shift_hz:      float = 0.0               # all bands moved (process, temperature)
    kvco_scale:    float = 1.0
    jitter_fs:     float = 0.0               # rms of each div edge in lock
    engaged_error: float = 0.0               # counts a lock window while engaged (clamped vtune)
    standby_drift: float = 0.0               # volts lost from C1 over one standby
    seed:          int = 1
    kicks:         list = field(default_factory=list)   # (start_fs, stop_fs, hz)

    def __post_init__(self):
        self.random = random.Random(self.seed)
        self.vtune = MID
        self.locked = False
        self.held = False
        self.index = 0
        self.time = 0

    # -------------------------------------------------------------- oscillator
    def centre(self, band):
        return CENTRE + (7.5 - band) * BAND_STEP + self.shift_hz

    def kvco(self):
        return KVCO * self.kvco_scale

    def frequency(self, band, vtune):
        return self.centre(band) + self.kvco() * (vtune - MID)

    def clamp(self, vtune):
        return min(max(vtune, MID - SWING / 2), MID + SWING / 2)

    def needed(self, band, channel):
        return MID + (DIVIDE[channel] * F_REF - self.centre(band)) / self.kvco()

    def lead_fs(self, trim):
        """Static phase of div ahead of the reference set by the pump balance."""
        return RESET_DELAY * (self.mismatch + (trim - TRIM_MIDDLE) * TRIM_STEP) * 1e15

    def kick(self, now):
        return sum(hz for start, stop, hz in self.kicks if start <= now < stop)

    # -------------------------------------------------------------- loop
    def advance(self, now, c):
        """Move vtune to time NOW under controls C."""
        step = max(now - self.time, 0) * 1e-15
        self.time = now
        if c.hold and not self.held:
            self.vtune -= self.standby_drift
        self.held = c.hold
        if c.preset:
            self.vtune += (MID - self.vtune) * (1 - math.exp(-step / PRESET_TAU))
        elif c.closed:
            target = self.clamp(self.needed(c.band, c.s))
            self.vtune += (target - self.vtune) * (1 - math.exp(-step / LOOP_TAU))

    def next_edge(self, now, last, c):
        """Time of the next div rising edge after an edge at LAST."""
        self.advance(now, c)
        divide = DIVIDE[c.s]
        offset = self.kick(now)
        if c.closed and c.engage and self.engaged_error:
            self.locked = False
            return last + round(REF_FS / (1 + self.engaged_error / 256))
        frequency = self.frequency(c.band, self.vtune) + offset
        reach = abs(frequency - divide * F_REF) < LOCK_HZ and not offset
        if c.closed and reach:
            lead = self.lead_fs(c.trim)
            if not self.locked:
                self.locked = True
                self.index = round((last + REF_FS + lead - REF_HALF_FS) / REF_FS)
            else:
                self.index += 1
            edge = REF_HALF_FS + self.index * REF_FS - round(lead)
            if self.jitter_fs:
                edge += round(self.random.gauss(0.0, self.jitter_fs))
            while edge <= now + REF_HALF_FS // 2:
                self.index += 1
                edge += REF_FS
            return edge
        self.locked = False
        return last + round(divide * 1e15 / frequency)


class Controls:
    """The logic's outputs unpacked from the testbench top's control word."""

    def __init__(self, word):
        self.band     = word & 0xF
        self.trim     = (word >> 4) & 0xF
        self.gain     = (word >> 8) & 0x3
        self.s        = (word >> 10) & 1
        self.cp_en    = (word >> 11) & 1
        self.vco_en   = (word >> 12) & 1
        self.hold     = (word >> 13) & 1
        self.preset   = (word >> 14) & 1
        self.engage   = (word >> 15) & 1
        self.div_rstb = (word >> 16) & 1
        self.pfd_rstb = (word >> 17) & 1
        self.lck      = (word >> 18) & 1
        self.running  = self.vco_en and self.div_rstb
        self.closed   = (self.running and self.cp_en and self.pfd_rstb
                         and not self.hold and not self.preset)
