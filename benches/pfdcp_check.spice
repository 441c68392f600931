PFD and charge pump check
* ------------------------------------------------------------------
* pfdcp_check.spice
* PFD, charge pump, bias and sampler check
* ------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/pfd.spice
.include ../build/netlist/cp.spice
.include ../build/netlist/sampler.spice

.param vsup = 1.2
.param tper = 5.2083n
.param tpw  = {tper/2 - 40p}

* ------------------------------------------------------------------ supplies
vbias   vddb    0  {vsup}
vpfd    vddp    0  {vsup}
vpump   vddc    0  {vsup}
vsamp   vdds    0  {vsup}
vlogic  vddl    0  {vsup}
vss     vss     0  0

* ------------------------------------------------------------------ clocks
vrefsrc refsrc  0  pulse(1.2 0 1n 40p 40p {tpw} {tper})
vdivsrc divsrc  0  pulse(1.2 0 1n 40p 40p {tpw} {tper})
rref    refsrc  refin  200
rdiv    divsrc  divin  200
xinvref ref     refin  vddl vss sg13g2_inv_4
xinvdiv div     divin  vddl vss sg13g2_inv_4

* ------------------------------------------------------------------ controls
* en high, gain code 01, trim code 8
ven     enh     0  {vsup}
vgain1  gain1h  0  0
vgain0  gain0h  0  {vsup}
vtrim3  trim3h  0  {vsup}
vtrim2  trim2h  0  0
vtrim1  trim1h  0  0
vtrim0  trim0h  0  0
ren     enh     en     1k
vrstb   rstbh   0  {vsup}
rrstb   rstbh   rstb   1k
rgain1  gain1h  gain1  1k
rgain0  gain0h  gain0  1k
rtrim3  trim3h  trim3  1k
rtrim2  trim2h  trim2  1k
rtrim1  trim1h  trim1  1k
rtrim0  trim0h  trim0  1k

* ------------------------------------------------------------------ blocks
xbias   vddb vss ib_cp ib_buf ib_vco ib_cml ib_out bias
xpfd    vddp vss ref div rstb up upb dn dnb pfd
xcp     vddc vss ib_cp up upb dn dnb en trim3 trim2 trim1 trim0 gain1 gain0 out cp
xsamp   vdds vss ref div q sampler

* ------------------------------------------------------------------ loads
* Diodes stand in for the other bias consumers, and a flop input for the logic.
.subckt consumer ib vss
xdiode ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
.ends
xload1  ib_buf  vss  consumer
xload2  ib_vco  vss  consumer
xload3  ib_cml  vss  consumer
xload4  ib_out  vss  consumer
xflop   qlogic  qlogicb ref q vddl vddl vss sg13g2_dfrbp_1

* The source holds the loop filter node and reads the pump current.
vout    out     0  0.6

.control
set num_threads=1
option method=trap

* ------------------------------------------------------------------ zero offset
tran 1p 17n 0 2p
meas tran tref    when v(ref)=0.6 rise=3
meas tran tdiv    when v(div)=0.6 rise=3
meas tran tuprise when v(upb)=0.6 fall=3
meas tran tupfall when v(upb)=0.6 rise=3
meas tran tdnrise when v(dn)=0.6  rise=3
meas tran tdnfall when v(dn)=0.6  fall=3
meas tran qcycle  integ i(vout) from=10.7n to=15.9083n
meas tran ibias   avg i(vbias) from=10.7n to=15.9083n
meas tran ipfd    avg i(vpfd)  from=10.7n to=15.9083n
meas tran ipump   avg i(vpump) from=10.7n to=15.9083n
meas tran isamp   avg i(vsamp) from=10.7n to=15.9083n
meas tran upstart find v(up) at=0.5n
meas tran dnstart find v(dn) at=0.5n
meas tran supply  find v(vddp) at=10n
let skew = (tdiv - tref)*1e12
* Reset overlap is taken on the PFD outputs (upb low, dn high) here; cp_check reads it
* on the pump's own switch gates.
let lastrise = (tuprise + tdnrise + abs(tuprise - tdnrise))/2
let firstfall = (tupfall + tdnfall - abs(tupfall - tdnfall))/2
let width = (firstfall - lastrise)*1e12
let charge = qcycle*1e15
let offset = qcycle/400u*1e12
let power_bias = -ibias*1e6
let power_pfd = -ipfd*supply*1e6
let power_pump = -ipump*1e6
let power_sampler = -isamp*supply*1e6
set input_skew_ps  = $&skew
set reset_width_ps = $&width
set charge_fc      = $&charge
set offset_ps      = $&offset
set bias_ua        = $&power_bias
set pfd_uw         = $&power_pfd
set pump_ua        = $&power_pump
set sampler_uw     = $&power_sampler
set up_at_start    = $&upstart
set dn_at_start    = $&dnstart

* ------------------------------------------------------------------ UP and DN currents
* The first edge after the operating point is used, because dump starts at out
* there and an unbalanced pulse every cycle would walk it away. div lags by
* 1.2 ns for UP alone and leads by 1.2 ns for DN alone, and the current is
* averaged 0.6 to 1.1 ns after the earlier edge.
alter @vdivsrc[pulse] = [ 1.2 0 2.2n 40p 40p 2.5641n 5.2083n ]
foreach level 0.3 0.6 0.9
  alter vout dc = $level
  tran 1p 3n 0 2p
  meas tran tedge when v(ref)=0.6 rise=1
  let t1 = tedge + 0.6n
  let t2 = tedge + 1.1n
  meas tran iup avg i(vout) from=$&t1 to=$&t2
  let current = iup*1e6
  set up_$level = $&current
end

alter @vdivsrc[pulse] = [ 1.2 0 1n 40p 40p 2.5641n 5.2083n ]
alter @vrefsrc[pulse] = [ 1.2 0 2.2n 40p 40p 2.5641n 5.2083n ]
foreach level 0.3 0.6 0.9
  alter vout dc = $level
  tran 1p 3n 0 2p
  meas tran tedge when v(div)=0.6 rise=1
  let t1 = tedge + 0.6n
  let t2 = tedge + 1.1n
  meas tran idn avg i(vout) from=$&t1 to=$&t2
  let current = -idn*1e6
  set dn_$level = $&current
end

* ------------------------------------------------------------------ trim step
* Code 9 against code 8 at out = 0.6 V
alter vout dc = 0.6
alter @vrefsrc[pulse] = [ 1.2 0 1n 40p 40p 2.5641n 5.2083n ]
alter @vdivsrc[pulse] = [ 1.2 0 2.2n 40p 40p 2.5641n 5.2083n ]
alter vtrim0 dc = 1.2
tran 1p 3n 0 2p
meas tran tedge when v(ref)=0.6 rise=1
let t1 = tedge + 0.6n
let t2 = tedge + 1.1n
meas tran iup9 avg i(vout) from=$&t1 to=$&t2
let step = 100*(iup9*1e6 - $up_0.6)/$up_0.6
set trim_step_pct = $&step

* Codes 0 and 15 give the ends of the trim range.
alter vtrim0 dc = 0
alter vtrim3 dc = 0
tran 1p 3n 0 2p
meas tran tedge when v(ref)=0.6 rise=1
let t1 = tedge + 0.6n
let t2 = tedge + 1.1n
meas tran iup0 avg i(vout) from=$&t1 to=$&t2
let step = 100*(iup0*1e6 - $up_0.6)/$up_0.6
set trim_code0_pct = $&step
alter vtrim0 dc = 1.2
alter vtrim1 dc = 1.2
alter vtrim2 dc = 1.2
alter vtrim3 dc = 1.2
tran 1p 3n 0 2p
meas tran tedge when v(ref)=0.6 rise=1
let t1 = tedge + 0.6n
let t2 = tedge + 1.1n
meas tran iup15 avg i(vout) from=$&t1 to=$&t2
let step = 100*(iup15*1e6 - $up_0.6)/$up_0.6
set trim_code15_pct = $&step
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0

* ------------------------------------------------------------------ sampler
* The 20 ps lead and lag hold at the PFD inputs, so the source delay takes out the input skew.
let delay = 0.98n - $input_skew_ps*1p
set lead_delay = $&delay
let delay = 1.02n - $input_skew_ps*1p
set lag_delay = $&delay
alter @vdivsrc[pulse] = [ 1.2 0 $lead_delay 40p 40p 2.5641n 5.2083n ]
tran 1p 9n 0 2p
meas tran qlead find v(q) at=8.5n
meas tran supply find v(vdds) at=8.5n
let level = qlead/supply
set q_div_lead = $&level
alter @vdivsrc[pulse] = [ 1.2 0 $lag_delay 40p 40p 2.5641n 5.2083n ]
tran 1p 9n 0 2p
meas tran qlag find v(q) at=8.5n
meas tran supply find v(vdds) at=8.5n
let level = qlag/supply
set q_div_lag = $&level

* ------------------------------------------------------------------ report
let mismatch = 200*($up_0.3 - $dn_0.3)/($up_0.3 + $dn_0.3)
set mismatch_low_pct = $&mismatch
let mismatch = 200*($up_0.6 - $dn_0.6)/($up_0.6 + $dn_0.6)
set mismatch_mid_pct = $&mismatch
let mismatch = 200*($up_0.9 - $dn_0.9)/($up_0.9 + $dn_0.9)
set mismatch_high_pct = $&mismatch
echo
echo "pfdcp_check results"
echo "input_skew_ps      = $input_skew_ps"
echo "reset_width_ps     = $reset_width_ps"
echo "up_at_start_v      = $up_at_start"
echo "dn_at_start_v      = $dn_at_start"
echo "up_0.3_ua          = $up_0.3"
echo "up_0.6_ua          = $up_0.6"
echo "up_0.9_ua          = $up_0.9"
echo "dn_0.3_ua          = $dn_0.3"
echo "dn_0.6_ua          = $dn_0.6"
echo "dn_0.9_ua          = $dn_0.9"
echo "mismatch_0.3_pct   = $mismatch_low_pct"
echo "mismatch_0.6_pct   = $mismatch_mid_pct"
echo "mismatch_0.9_pct   = $mismatch_high_pct"
echo "trim_step_pct      = $trim_step_pct"
echo "trim_code0_pct     = $trim_code0_pct"
echo "trim_code15_pct    = $trim_code15_pct"
echo "charge_fc          = $charge_fc"
echo "offset_ps          = $offset_ps"
echo "q_div_lead         = $q_div_lead"
echo "q_div_lag          = $q_div_lag"
echo "bias_ua            = $bias_ua"
echo "pfd_uw             = $pfd_uw"
echo "pump_ua            = $pump_ua"
echo "sampler_uw         = $sampler_uw"
.endc

.end
