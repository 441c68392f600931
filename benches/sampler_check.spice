* SOLAF sampler decision point at one corner

* ------------------------------------------------------------------ sampler_check.spice
* Arbiter decision point, read as the logic reads it

.include corner.spice
.include sg13g2_stdcell.spice
.include ../build/netlist/sampler.spice

.param tper  = 5.2083n
.param tedge = 0.5n
.param skew  = 0

* ------------------------------------------------------------------ supplies
vsampler vdds    0  {vsup}
vlogic   vddl    0  {vsup}
vss      vss     0  0

* ------------------------------------------------------------------ ref and div
* Both come through 200 ohm and two kit inverters. div is held high for two
* fifths of the period, less than ref, to show that the capture comes while
* both inputs are still high.
vrefsrc  refsrc  0  pulse(0 {vsup} {tedge} 40p 40p {tper/2 - 40p} {tper})
vdivsrc  divsrc  0  pulse(0 {vsup} {tedge + skew} 40p 40p {0.4*tper - 40p} {tper})
rref     refsrc  refin  200
rdiv     divsrc  divin  200
xinvref  refmid  refin  vddl vss sg13g2_inv_4
xbufref  ref     refmid vddl vss sg13g2_inv_4
xinvdiv  divmid  divin  vddl vss sg13g2_inv_4
xbufdiv  div     divmid vddl vss sg13g2_inv_4

* PFD input flops on the same nets
xpfdref  pfdup   pfdupb ref vddl vddl vddl vss sg13g2_dfrbp_1
xpfddiv  pfddn   pfddnb div vddl vddl vddl vss sg13g2_dfrbp_1

* ------------------------------------------------------------------ device under test
xsampler vdds vss ref div q sampler

* ------------------------------------------------------------------ logic
* The logic's first synchroniser flop. Its clock is ref divided by four, so its
* edge comes a clock-to-Q after a ref edge. It samples q 0.2 ns after the next
* ref edge, which is the earliest read the logic makes of a decision.
vlclksrc lclksrc 0  pulse(0 {vsup} {tedge + tper + 0.2n} 40p 40p {tper} {4*tper})
xinvlclk lclkb   lclksrc vddl vss sg13g2_inv_1
xbuflclk lclk    lclkb   vddl vss sg13g2_inv_1
xsync    sync    syncb  lclk q vddl vddl vss sg13g2_dfrbp_1

.control
set num_threads=1
option method=trap

* Vectors that outlive a run are kept in the const plot, because every tran
* starts a plot of its own. A failed measure keeps its old value, so each is
* set to -1 first.

* ------------------------------------------------------------------ rails and times
op
let supply = v(vddl)
setplot const
let supply     = op1.supply
let half       = supply/2
let tcycle     = 5.2083e-9
let tfirst     = 0.5e-9
let twidth     = 0.4*tcycle - 40e-12
let tread      = tfirst + tcycle + 0.8e-9
let tstop      = tread + 0.1e-9
let tlong      = tfirst + 2*tcycle + 0.3e-9
let tfrom      = tfirst + tcycle
let tto        = tfrom + tcycle
let tdiv       = 0
let lower      = -20e-12
let upper      =  20e-12
let middle     = 0
let skew_lower = 0
let skew_upper = 0
let failed     = 0
let step       = 0
let supply_ua  = 0
let capture_ns = 0
let buffer_skew_ps = 0
setplot op1
set supply = $&const.supply
set half   = $&const.half
set tread  = $&const.tread
set tstop  = $&const.tstop

* ------------------------------------------------------------------ supply current
* Two cycles with div 20 ps early, averaged over the second
let const.tdiv = tfirst + lower
alter @vdivsrc[pulse] = [ 0 $supply $&tdiv 40p 40p $&twidth $&tcycle ]
tran 1p $&tlong 0 5p
let isupply = 1
meas tran isupply avg i(vsampler) from=$&tfrom to=$&tto
let const.supply_ua = -isupply*1e6
let tref    = -1
let tcap    = -1
meas tran tref when v(ref)=$half rise=1
meas tran tcap when v(xsampler.capture)=$half rise=1
if tcap < 0
  echo "error: no capture edge"
  let const.failed = 1
end
let const.capture_ns = (tcap - tref)*1e9

* Skew that the input buffers add, div after ref. It holds the latch's kickback
* onto the side that won, so it is not zero at a nominal corner.
let trefb = -1
let tdivp = -1
let tdivb = -1
meas tran trefb when v(xsampler.refb)=$half rise=1
meas tran tdivp when v(div)=$half rise=1
meas tran tdivb when v(xsampler.divb)=$half rise=1
if trefb < 0
  let const.failed = 1
end
if tdivb < 0
  let const.failed = 1
end
let const.buffer_skew_ps = ((tdivb - tdivp) - (trefb - tref))*1e12

* ------------------------------------------------------------------ ends of the range
alter @vdivsrc[pulse] = [ 0 $supply $&tdiv 40p 40p $&twidth $&tcycle ]
tran 1p $tstop 0 5p
let sign = -1
let tref = -1
let tlag = -1
meas tran sign find v(sync) at=$tread
meas tran tref when v(ref)=$half rise=1
meas tran tlag when v(div)=$half rise=1
if sign < half
  echo "error: div 20 ps early is read as lag, or q was not read"
  let const.failed = 1
end
let const.skew_lower = tlag - tref

let const.tdiv = tfirst + upper
alter @vdivsrc[pulse] = [ 0 $supply $&tdiv 40p 40p $&twidth $&tcycle ]
tran 1p $tstop 0 5p
let sign = -1
let tref = -1
let tlag = -1
meas tran sign find v(sync) at=$tread
meas tran tref when v(ref)=$half rise=1
meas tran tlag when v(div)=$half rise=1
if sign > half
  echo "error: div 20 ps late is read as lead"
  let const.failed = 1
end
if sign < 0
  echo "error: q was not read"
  let const.failed = 1
end
let const.skew_upper = tlag - tref

* ------------------------------------------------------------------ bisection
* Nine halvings of 40 ps leave 0.08 ps
while step < 9
  let const.middle = (lower + upper)/2
  let const.tdiv   = tfirst + middle
  alter @vdivsrc[pulse] = [ 0 $supply $&tdiv 40p 40p $&twidth $&tcycle ]
  tran 1p $tstop 0 5p
  let sign = -1
  let tref = -1
  let tlag = -1
  meas tran sign find v(sync) at=$tread
  meas tran tref when v(ref)=$half rise=1
  meas tran tlag when v(div)=$half rise=1
  if tref < 0
    let const.failed = 1
  end
  if tlag < 0
    let const.failed = 1
  end
  if sign < 0
    let const.failed = 1
  end
  if sign > half
    let const.lower      = middle
    let const.skew_lower = tlag - tref
  else
    let const.upper      = middle
    let const.skew_upper = tlag - tref
  end
  let const.step = step + 1
end

* ------------------------------------------------------------------ figures
* The decision point is the pin skew (div after ref) midway between the last
* runs read as lead and as lag.
if failed > 0
  echo "error: a run gave no edge or no read"
else
  let decision_ps = 0.5e12*(skew_lower + skew_upper)
  print decision_ps
  print capture_ns
  print buffer_skew_ps
  print supply_ua
end
.endc

.end
