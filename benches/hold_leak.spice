* SOLAF loop filter C1 hold leakage at 105 C

* ------------------------------------------------------------------ hold_leak.spice
* C1 leakage, drift and hold switch resistance over the lock window

* Models, cells, {vdd} and the temperature come from signoff. Run it at 105 C
* (signoff sim ... --at temp=105), where junction and gate leakage peak.

.param vc1 = 0.57

* ------------------------------------------------------------------ supplies and controls
vdd       vdd       0         {vdd}
vss       vss       0         0
vholdsrc  holdsrc   vss       {vdd}
vholdbsrc holdbsrc  vss       0
rhold     holdsrc   hold      1k
rholdb    holdbsrc  holdb     1k
vlowsrc   lowsrc    vss       0
vhighsrc  highsrc   vss       {vdd}
rlowdrive  lowsrc    low       1k
rhighdrive highsrc   high      1k
vpreset   preset    vss       0

* ------------------------------------------------------------------ leakage, C1 forced
* The pump node starts standby at the C1 voltage, so both are set to vc1.
vforce    xleak.c1top vss     {vc1}
vinleak   inleak    vss       {vc1}
xleak     vdd vss inleak hold holdb preset outleak loopfilter

* ------------------------------------------------------------------ drift, C1 free
vindrift  indrift   vss       {vc1}
xdrift    vdd vss indrift hold holdb preset outdrift loopfilter
.ic v(xdrift.c1top) = {vc1}

* ------------------------------------------------------------------ on-resistance, hold released
vforceon  xon.c1top vss       {vc1}
itest     vss       inon      10u
xon       vdd vss inon low high preset outon loopfilter

.control
set num_threads=1

* ------------------------------------------------------------------ sweep over the lock window
let window   = vector(11) * 0.058 + 0.28
let leak     = vector(11) * 0
let ron      = vector(11) * 0
let k = 0
while k < 11
  let v = window[k]
  alter vforce   dc = $&v
  alter vinleak  dc = $&v
  alter vforceon dc = $&v
  op
  let point_leak = 1e12 * i(vforce)
  let point_ron  = (v(xon.zero) - v(xon.c1top)) / 10u
  let leak[k]    = point_leak
  let ron[k]     = point_ron
  echo "at $&v V: leak $&point_leak pA, switch $&point_ron ohm"
  let k = k + 1
end
let leak_abs = abs(leak)
let leak_pa  = vecmax(leak_abs)
let ron_ohm  = vecmax(ron)
print leak_pa ron_ohm

* ------------------------------------------------------------------ 10 ms of standby at the worst point
let k     = 0
let worst = 0
while k < 11
  if leak_abs[k] >= leak_pa
    let worst = window[k]
  end
  let k = k + 1
end
set worst_vc1 = $&worst
alterparam vc1=$worst_vc1
reset
let c1_start = -1
let c1_end   = -1
tran 20u 10.2m 0 20u
meas tran c1_start find v(xdrift.c1top) at=0.2m
meas tran c1_end   find v(xdrift.c1top) at=10.2m
if c1_start < 0
  echo "hold_leak: no C1 voltage at the start of the standby run"
  quit 1
end
if c1_end < 0
  echo "hold_leak: no C1 voltage at the end of the standby run"
  quit 1
end
let c1_drift_mv = 1000 * abs(c1_end - c1_start)
let drift_vc1   = $worst_vc1
print c1_drift_mv drift_vc1
.endc
.end
