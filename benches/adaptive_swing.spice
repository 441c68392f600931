* SOLAF adaptive buffer range

* ------------------------------------------------------------------ adaptive_swing.spice
* Adaptive buffer DC range and offset

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/adaptive.spice

.param supply = 1.2
.temp 27

* ------------------------------------------------------------------ supplies and controls
vdd      vdd     0       {supply}
vss      vss     0       0
ibias    vdd     ib      20u
vin      src     vss     dc 0.6 pulse(0.6 0.65 10n 50p 50p 30n 60n)
rin      src     in      4.7k
vctl     ctl     vss     {supply}
rengage  ctl     engage  1k
rengageb vss     engageb 1k
ren      ctl     en      1k

* ------------------------------------------------------------------ device under test
xadapt   vdd vss ib in engage engageb en vtune adaptive
* varactors stand in as 0.3 pF of MIM
xvaractor vtune vss cap_cmim w=14.1u l=14.1u

.control
set num_threads=1
op
let supply_ua = -1e6 * i(vdd)
print supply_ua

* ------------------------------------------------------------------ range
dc vin 0 1.2 0.005
let error_mv     = 1000 * (v(vtune) - v(in))
let track        = abs(error_mv) lt 10
let low_mask     = v(in) * track + 2 * (1 - track)
let high_mask    = v(in) * track - 2 * (1 - track)
let range_low_v  = vecmin(low_mask)
let range_high_v = vecmax(high_mask)
meas dc offset_mid_mv find error_mv at=0.6
meas dc error_low_mv  find error_mv at=0.2
meas dc error_high_mv find error_mv at=0.95
print range_low_v range_high_v offset_mid_mv error_low_mv error_high_mv

* ------------------------------------------------------------------ step
* A 50 mV step at mid swing shows the buffer settling into R4 and C4.
tran 10p 40n 0 10p
meas tran drive_peak  max v(xadapt.drive) from=10n to=20n
meas tran drive_final find v(xadapt.drive) at=38n
meas tran settle_ns   when v(vtune)=0.649 rise=1 td=10n
let overshoot_pct = 100 * (drive_peak - drive_final) / 0.05
let settle_ns     = (settle_ns - 10n) * 1e9
print overshoot_pct settle_ns
.endc
.end
