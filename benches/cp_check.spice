* SOLAF charge pump and PFD check at one corner

* ------------------------------------------------------------------ cp_check.spice
* Pump current, switch timing, enable and standby reset

.include corner.spice
.include sg13g2_stdcell.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/pfd.spice
.include ../build/netlist/cp.spice

.param tper = 5.2083n
.param tpw  = {tper/2 - 40p}

* ------------------------------------------------------------------ supplies
vbias   vddb    0  {vsup}
vpfd    vddp    0  {vsup}
vpump   vddc    0  {vsup}
vpump2  vddc2   0  {vsup}
vlogic  vddl    0  {vsup}
vss     vss     0  0

* ------------------------------------------------------------------ bias
* One bias cell for each pump. Diodes stand in for the other bias consumers.
.subckt consumer ib vss
xdiode ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
.ends
xbias1  vddb vss ib_cp1 ib_buf1 ib_vco1 ib_cml1 ib_out1 bias
xbias2  vddb vss ib_cp2 ib_buf2 ib_vco2 ib_cml2 ib_out2 bias
xload1  ib_buf1 vss consumer
xload2  ib_vco1 vss consumer
xload3  ib_cml1 vss consumer
xload4  ib_out1 vss consumer
xload5  ib_buf2 vss consumer
xload6  ib_vco2 vss consumer
xload7  ib_cml2 vss consumer
xload8  ib_out2 vss consumer

* ------------------------------------------------------------------ PFD and pump
* ref and div come through 200 ohm and two kit inverters, the controls through 1 k.
vrefsrc refsrc  0  pulse({vsup} 0 1n 40p 40p {tpw} {tper})
vdivsrc divsrc  0  pulse({vsup} 0 1n 40p 40p {tpw} {tper})
rref    refsrc  refin   200
rdiv    divsrc  divin   200
xinvref refmid  refin   vddl vss sg13g2_inv_4
xbufref ref     refmid  vddl vss sg13g2_inv_4
xinvdiv divmid  divin   vddl vss sg13g2_inv_4
xbufdiv div     divmid  vddl vss sg13g2_inv_4

vrstb   rstbh   0  {vsup}
ven1    en1h    0  {vsup}
rrstb   rstbh   rstb    1k
ren1    en1h    en1     1k

* trim code 8, gain code 1
vtrim3  trim3h  0  {vsup}
vtrim2  trim2h  0  0
vtrim1  trim1h  0  0
vtrim0  trim0h  0  0
vgain1  gain1h  0  0
vgain0  gain0h  0  {vsup}
rtrim3  trim3h  trim3   1k
rtrim2  trim2h  trim2   1k
rtrim1  trim1h  trim1   1k
rtrim0  trim0h  trim0   1k
rgain1  gain1h  gain1   1k
rgain0  gain0h  gain0   1k

xpfd    vddp vss ref div rstb up upb dn dnb pfd
xcp1    vddc vss ib_cp1 up upb dn dnb en1 trim3 trim2 trim1 trim0 gain1 gain0 out1 cp
vout1   out1    0  0.6

* ------------------------------------------------------------------ pump alone
* Steady UP or DN through kit inverters, for the current and the enable step.
vupsrc  upsrc   0  pwl(0 0 1n 0 1.05n {vsup})
vdnsrc  dnsrc   0  pwl(0 0 1n 0 1.05n 0)
ven2src en2src  0  pwl(0 0 2n 0 2.05n {vsup})
xupb2   upb2    upsrc   vddl vss sg13g2_inv_4
xup2    up2     upb2    vddl vss sg13g2_inv_4
xdnb2   dnb2    dnsrc   vddl vss sg13g2_inv_4
xdn2    dn2     dnb2    vddl vss sg13g2_inv_4
xenb2   en2b    en2src  vddl vss sg13g2_inv_4
xen2    en2     en2b    vddl vss sg13g2_inv_4
xcp2    vddc2 vss ib_cp2 upsrc_n upb2_n dnsrc_n dnb2_n en2 trim3 trim2 trim1 trim0 gain1 gain0 out2 cp
vtie1   upsrc_n up2   0
vtie2   upb2_n  upb2  0
vtie3   dnsrc_n dn2   0
vtie4   dnb2_n  dnb2  0
vout2   out2    0  0.6

.control
set num_threads=1
option method=trap

* A measure that fails prints an error line and keeps no value under its own name, and the
* Makefile's check fails on either, so every measure below has a name of its own.

* ------------------------------------------------------------------ standby current
* en low: the bias stays on and both sources run into dump.
op
let standby      = -i(vpump2)*1e6
let bias_standby = -i(vbias)*0.5e6
let supply       = v(vddl)
let half         = v(vddl)/2
set standby_ua      = $&standby
set bias_standby_ua = $&bias_standby
set supply          = $&supply
set half            = $&half

* ------------------------------------------------------------------ enable step
* en rises at 2 ns with UP held on, then with DN held on, while the other source runs
* into dump alone. The final current is the mean over 6 to 7 ns, and the time given is
* the last one up to 12 ns at which the current is outside 1 % (2 %) of it, so a drift
* after the first nanoseconds counts too. drift_pct compares 11 to 12 ns with 6 to 7 ns.
tran 2p 12n 0 10p
meas tran up_en_s      when v(en2)=$half rise=1
let iout = i(vout2)
meas tran up_final_a   avg iout from=6n to=7n
meas tran up_late_a    avg iout from=11n to=12n
let deviation = abs(iout - up_final_a)/abs(up_final_a)
meas tran up_last1_s   when deviation=0.01 cross=last
meas tran up_last2_s   when deviation=0.02 cross=last
let up_enable      = (up_last1_s - up_en_s)*1e9
let up_enable_2pct = (up_last2_s - up_en_s)*1e9
let up_final       = up_final_a*1e6
let up_drift       = 100*(up_late_a - up_final_a)/up_final_a
set up_enable_ns      = $&up_enable
set up_enable_2pct_ns = $&up_enable_2pct
set up_final_ua       = $&up_final
set up_drift_pct      = $&up_drift

alter @vupsrc[pwl] = [ 0 0 1n 0 1.05n 0 ]
alter @vdnsrc[pwl] = [ 0 0 1n 0 1.05n $supply ]
tran 2p 12n 0 10p
meas tran dn_en_s      when v(en2)=$half rise=1
let iout = -i(vout2)
meas tran dn_final_a   avg iout from=6n to=7n
meas tran dn_late_a    avg iout from=11n to=12n
let deviation = abs(iout - dn_final_a)/abs(dn_final_a)
meas tran dn_last1_s   when deviation=0.01 cross=last
meas tran dn_last2_s   when deviation=0.02 cross=last
let dn_enable      = (dn_last1_s - dn_en_s)*1e9
let dn_enable_2pct = (dn_last2_s - dn_en_s)*1e9
let dn_final       = dn_final_a*1e6
let dn_drift       = 100*(dn_late_a - dn_final_a)/dn_final_a
set dn_enable_ns      = $&dn_enable
set dn_enable_2pct_ns = $&dn_enable_2pct
set dn_final_ua       = $&dn_final
set dn_drift_pct      = $&dn_drift

* ------------------------------------------------------------------ current against out
* en high with UP held on, then DN held on: gain code 1 at trim codes 0, 8 and 15, then
* gain code 0 at trim code 8. Levels are in mV in the names. Each figure goes into a
* variable at once, because the next sweep starts a new plot.
alter @ven2src[pwl] = [ 0 $supply 1n $supply ]
alter @vupsrc[pwl] = [ 0 $supply 1n $supply ]
alter @vdnsrc[pwl] = [ 0 0 1n 0 ]
alter vtrim3 dc = 0
dc vout2 0.26 0.92 0.02
let iout = i(vout2)*1e6
foreach level 280 300 600 860 900
  let at_v = $level/1000
  meas dc up_code0_at_$level find iout at=$&at_v
  let found = up_code0_at_$level
  set up_t0_g1_{$level} = $&found
end

alter vtrim3 dc = $supply
dc vout2 0.26 0.92 0.02
let iout = i(vout2)*1e6
foreach level 280 300 600 860 900
  let at_v = $level/1000
  meas dc up_code8_at_$level find iout at=$&at_v
  let found = up_code8_at_$level
  set up_t8_g1_{$level} = $&found
end

alter vtrim2 dc = $supply
alter vtrim1 dc = $supply
alter vtrim0 dc = $supply
dc vout2 0.26 0.92 0.02
let iout = i(vout2)*1e6
foreach level 280 300 600 860 900
  let at_v = $level/1000
  meas dc up_code15_at_$level find iout at=$&at_v
  let found = up_code15_at_$level
  set up_t15_g1_{$level} = $&found
end

alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
alter vgain0 dc = 0
dc vout2 0.26 0.92 0.02
let iout = i(vout2)*1e6
foreach level 280 300 600 860 900
  let at_v = $level/1000
  meas dc up_gain0_at_$level find iout at=$&at_v
  let found = up_gain0_at_$level
  set up_t8_g0_{$level} = $&found
end

alter @vupsrc[pwl] = [ 0 0 1n 0 ]
alter @vdnsrc[pwl] = [ 0 $supply 1n $supply ]
dc vout2 0.26 0.92 0.02
let iout = -i(vout2)*1e6
foreach level 280 300 600 860 900
  let at_v = $level/1000
  meas dc dn_gain0_at_$level find iout at=$&at_v
  let found = dn_gain0_at_$level
  set dn_g0_{$level} = $&found
end

alter vgain0 dc = $supply
dc vout2 0.26 0.92 0.02
let iout = -i(vout2)*1e6
foreach level 280 300 600 860 900
  let at_v = $level/1000
  meas dc dn_at_$level find iout at=$&at_v
  let found = dn_at_$level
  set dn_g1_{$level} = $&found
end

* Mismatch is the difference as a share of the mean at trim code 8, and the trim ends
* are taken against DN.
let mismatch_g1 = 200*($up_t8_g1_280 - $dn_g1_280)/($up_t8_g1_280 + $dn_g1_280)
let mismatch_g0 = 200*($up_t8_g0_280 - $dn_g0_280)/($up_t8_g0_280 + $dn_g0_280)
let trim_low    = 100*($up_t0_g1_280 - $dn_g1_280)/$dn_g1_280
let trim_high   = 100*($up_t15_g1_280 - $dn_g1_280)/$dn_g1_280
set mismatch_280mv_pct       = $&mismatch_g1
set mismatch_gain0_280mv_pct = $&mismatch_g0
set trim_code0_280mv_pct     = $&trim_low
set trim_code15_280mv_pct    = $&trim_high

let mismatch_g1 = 200*($up_t8_g1_300 - $dn_g1_300)/($up_t8_g1_300 + $dn_g1_300)
let mismatch_g0 = 200*($up_t8_g0_300 - $dn_g0_300)/($up_t8_g0_300 + $dn_g0_300)
let trim_low    = 100*($up_t0_g1_300 - $dn_g1_300)/$dn_g1_300
let trim_high   = 100*($up_t15_g1_300 - $dn_g1_300)/$dn_g1_300
set mismatch_300mv_pct       = $&mismatch_g1
set mismatch_gain0_300mv_pct = $&mismatch_g0
set trim_code0_300mv_pct     = $&trim_low
set trim_code15_300mv_pct    = $&trim_high

let mismatch_g1 = 200*($up_t8_g1_600 - $dn_g1_600)/($up_t8_g1_600 + $dn_g1_600)
let mismatch_g0 = 200*($up_t8_g0_600 - $dn_g0_600)/($up_t8_g0_600 + $dn_g0_600)
let trim_low    = 100*($up_t0_g1_600 - $dn_g1_600)/$dn_g1_600
let trim_high   = 100*($up_t15_g1_600 - $dn_g1_600)/$dn_g1_600
set mismatch_600mv_pct       = $&mismatch_g1
set mismatch_gain0_600mv_pct = $&mismatch_g0
set trim_code0_600mv_pct     = $&trim_low
set trim_code15_600mv_pct    = $&trim_high

let mismatch_g1 = 200*($up_t8_g1_860 - $dn_g1_860)/($up_t8_g1_860 + $dn_g1_860)
let mismatch_g0 = 200*($up_t8_g0_860 - $dn_g0_860)/($up_t8_g0_860 + $dn_g0_860)
let trim_low    = 100*($up_t0_g1_860 - $dn_g1_860)/$dn_g1_860
let trim_high   = 100*($up_t15_g1_860 - $dn_g1_860)/$dn_g1_860
set mismatch_860mv_pct       = $&mismatch_g1
set mismatch_gain0_860mv_pct = $&mismatch_g0
set trim_code0_860mv_pct     = $&trim_low
set trim_code15_860mv_pct    = $&trim_high

let mismatch_g1 = 200*($up_t8_g1_900 - $dn_g1_900)/($up_t8_g1_900 + $dn_g1_900)
let mismatch_g0 = 200*($up_t8_g0_900 - $dn_g0_900)/($up_t8_g0_900 + $dn_g0_900)
let trim_low    = 100*($up_t0_g1_900 - $dn_g1_900)/$dn_g1_900
let trim_high   = 100*($up_t15_g1_900 - $dn_g1_900)/$dn_g1_900
set mismatch_900mv_pct       = $&mismatch_g1
set mismatch_gain0_900mv_pct = $&mismatch_g0
set trim_code0_900mv_pct     = $&trim_low
set trim_code15_900mv_pct    = $&trim_high

* mismatch_pct is the largest in size at 0.3, 0.6 and 0.9 V over both gain codes, with its sign.
let worst = 0
foreach figure $mismatch_300mv_pct $mismatch_600mv_pct $mismatch_900mv_pct $mismatch_gain0_300mv_pct $mismatch_gain0_600mv_pct $mismatch_gain0_900mv_pct
  if abs($figure) > abs(worst)
    let worst = $figure
  end
end
set mismatch_pct = $&worst

* ------------------------------------------------------------------ switch timing
* rstb holds the PFD for the first 0.5 ns, so the flops start from reset and not from
* whatever state the operating point gives them.
* ref and div edges coincide. The gates are read at the third edge, at half the supply.
alter @vrstb[pwl] = [ 0 0 0.5n 0 0.55n $supply ]
* both_closed gives how long a dump switch stays on after its out switch turns on (rise)
* or before it turns off (fall).
tran 1p 17n 0 2p
meas tran tref      when v(ref)=$half rise=3
meas tran upon      when v(xcp1.gupb)=$half fall=3
meas tran upoff     when v(xcp1.gupb)=$half rise=3
meas tran dnon      when v(xcp1.gdn)=$half rise=3
meas tran dnoff     when v(xcp1.gdn)=$half fall=3
meas tran updumpoff when v(xcp1.gup)=$half rise=3
meas tran updumpon  when v(xcp1.gup)=$half fall=3
meas tran dndumpoff when v(xcp1.gdnb)=$half fall=3
meas tran dndumpon  when v(xcp1.gdnb)=$half rise=3
meas tran qcycle    integ i(vout1) from=10.7n to=15.9083n
meas tran ipfd      avg i(vpfd)   from=10.7n to=15.9083n
meas tran ipump     avg i(vpump)  from=10.7n to=15.9083n
let width_up  = (upoff - upon)*1e12
let width_dn  = (dnoff - dnon)*1e12
let laston    = (upon + dnon + abs(upon - dnon))/2
let firstoff  = (upoff + dnoff - abs(upoff - dnoff))/2
let overlap   = (firstoff - laston)*1e12
let delay_up  = (upon - tref)*1e12
let delay_dn  = (dnon - tref)*1e12
let make_up_rise = (updumpoff - upon)*1e12
let make_up_fall = (upoff - updumpon)*1e12
let make_dn_rise = (dndumpoff - dnon)*1e12
let make_dn_fall = (dnoff - dndumpon)*1e12
let charge    = qcycle*1e15
let pfd_power = -ipfd*$supply*1e6
let pump      = -ipump*1e6
set width_up_ps            = $&width_up
set width_dn_ps            = $&width_dn
set overlap_ps             = $&overlap
set delay_up_ps            = $&delay_up
set delay_dn_ps            = $&delay_dn
set both_closed_up_rise_ps = $&make_up_rise
set both_closed_up_fall_ps = $&make_up_fall
set both_closed_dn_rise_ps = $&make_dn_rise
set both_closed_dn_fall_ps = $&make_dn_fall
set qcycle_fc              = $&charge
set pfd_uw                 = $&pfd_power
set pump_ua                = $&pump

* A switch is taken as open when its gate is within 0.35 V (about a threshold) of the
* cascode node that it passes current from. At each edge of the third pulse the time from
* the leaving switch opening to the arriving one closing is the time both are open, so a
* negative figure is the overlap. The total over the cycle must be zero.
let up_out  = v(xcp1.gupb) - v(xcp1.ncu) + 0.35
let up_dump = v(xcp1.gup)  - v(xcp1.ncu) + 0.35
let dn_out  = v(xcp1.ncd) + 0.35 - v(xcp1.gdn)
let dn_dump = v(xcp1.ncd) + 0.35 - v(xcp1.gdnb)
meas tran up_dump_opens  when up_dump=0 rise=1 from=$&tref
meas tran up_out_closes  when up_out=0  fall=1 from=$&tref
meas tran up_out_opens   when up_out=0  rise=1 from=$&tref
meas tran up_dump_closes when up_dump=0 fall=1 from=$&tref
meas tran dn_dump_opens  when dn_dump=0 rise=1 from=$&tref
meas tran dn_out_closes  when dn_out=0  fall=1 from=$&tref
meas tran dn_out_opens   when dn_out=0  rise=1 from=$&tref
meas tran dn_dump_closes when dn_dump=0 fall=1 from=$&tref
let up_open_rise = (up_out_closes - up_dump_opens)*1e12
let up_open_fall = (up_dump_closes - up_out_opens)*1e12
let dn_open_rise = (dn_out_closes - dn_dump_opens)*1e12
let dn_open_fall = (dn_dump_closes - dn_out_opens)*1e12
let up_open = (up_open_rise + up_open_fall + abs(up_open_rise - up_open_fall))/2
let dn_open = (dn_open_rise + dn_open_fall + abs(dn_open_rise - dn_open_fall))/2
let open_up = (up_out gt 0) * (up_dump gt 0)
let open_dn = (dn_out gt 0) * (dn_dump gt 0)
meas tran up_open_sum integ open_up from=10.7n to=15.9083n
meas tran dn_open_sum integ open_dn from=10.7n to=15.9083n
let up_total = up_open_sum*1e12
let dn_total = dn_open_sum*1e12
set up_both_open_rise_ps = $&up_open_rise
set up_both_open_fall_ps = $&up_open_fall
set dn_both_open_rise_ps = $&dn_open_rise
set dn_both_open_fall_ps = $&dn_open_fall
set up_both_open_ps      = $&up_open
set dn_both_open_ps      = $&dn_open
set up_both_open_total_ps = $&up_total
set dn_both_open_total_ps = $&dn_total

* ------------------------------------------------------------------ standby reset
* rstb holds both flops while ref runs and div is still, and is released 0.25 ns after
* the third ref edge (14.06 ns). div starts in phase, so the next ref and div edges pair.
alter @vrstb[pwl] = [ 0 0 14.3n 0 14.35n $supply ]
alter @vdivsrc[pulse] = [ $supply 0 16.625n 40p 40p 2.564n 5.2083n ]
tran 2p 30n 0 5p
meas tran trelease   when v(rstb)=$half rise=1
meas tran heldup     max v(up) from=2n to=14.2n
meas tran helddn     max v(dn) from=2n to=14.2n
meas tran ipfdheld   avg i(vpfd) from=3.6n to=13.8166n
meas tran firstupon  when v(xcp1.gupb)=$half fall=1 from=14.4n
meas tran firstupoff when v(xcp1.gupb)=$half rise=1 from=14.4n
meas tran firstdnon  when v(xcp1.gdn)=$half rise=1 from=14.4n
let pfd_held   = -ipfdheld*$supply*1e6
let first_up   = (firstupon - trelease)*1e9
let first_wide = (firstupoff - firstupon)*1e12
let first_skew = (firstdnon - firstupon)*1e12
set held_up_v          = $&heldup
set held_dn_v          = $&helddn
set pfd_standby_uw     = $&pfd_held
set first_up_after_ns  = $&first_up
set first_up_width_ps  = $&first_wide
set first_dn_skew_ps   = $&first_skew

* ------------------------------------------------------------------ report
echo
echo "cp_check results"
echo "standby_ua             = $standby_ua"
echo "bias_standby_ua        = $bias_standby_ua"
echo "pfd_standby_uw         = $pfd_standby_uw"
echo "up_enable_ns           = $up_enable_ns"
echo "up_enable_2pct_ns      = $up_enable_2pct_ns"
echo "dn_enable_ns           = $dn_enable_ns"
echo "dn_enable_2pct_ns      = $dn_enable_2pct_ns"
echo "up_final_ua            = $up_final_ua"
echo "dn_final_ua            = $dn_final_ua"
echo "up_drift_pct           = $up_drift_pct"
echo "dn_drift_pct           = $dn_drift_pct"
echo "up_code8_280mv_ua        = $up_t8_g1_280"
echo "dn_280mv_ua              = $dn_g1_280"
echo "up_code8_gain0_280mv_ua  = $up_t8_g0_280"
echo "dn_gain0_280mv_ua        = $dn_g0_280"
echo "mismatch_280mv_pct       = $mismatch_280mv_pct"
echo "mismatch_gain0_280mv_pct = $mismatch_gain0_280mv_pct"
echo "trim_code0_280mv_pct     = $trim_code0_280mv_pct"
echo "trim_code15_280mv_pct    = $trim_code15_280mv_pct"
echo "up_code8_300mv_ua        = $up_t8_g1_300"
echo "dn_300mv_ua              = $dn_g1_300"
echo "up_code8_gain0_300mv_ua  = $up_t8_g0_300"
echo "dn_gain0_300mv_ua        = $dn_g0_300"
echo "mismatch_300mv_pct       = $mismatch_300mv_pct"
echo "mismatch_gain0_300mv_pct = $mismatch_gain0_300mv_pct"
echo "trim_code0_300mv_pct     = $trim_code0_300mv_pct"
echo "trim_code15_300mv_pct    = $trim_code15_300mv_pct"
echo "up_code8_600mv_ua        = $up_t8_g1_600"
echo "dn_600mv_ua              = $dn_g1_600"
echo "up_code8_gain0_600mv_ua  = $up_t8_g0_600"
echo "dn_gain0_600mv_ua        = $dn_g0_600"
echo "mismatch_600mv_pct       = $mismatch_600mv_pct"
echo "mismatch_gain0_600mv_pct = $mismatch_gain0_600mv_pct"
echo "trim_code0_600mv_pct     = $trim_code0_600mv_pct"
echo "trim_code15_600mv_pct    = $trim_code15_600mv_pct"
echo "up_code8_860mv_ua        = $up_t8_g1_860"
echo "dn_860mv_ua              = $dn_g1_860"
echo "up_code8_gain0_860mv_ua  = $up_t8_g0_860"
echo "dn_gain0_860mv_ua        = $dn_g0_860"
echo "mismatch_860mv_pct       = $mismatch_860mv_pct"
echo "mismatch_gain0_860mv_pct = $mismatch_gain0_860mv_pct"
echo "trim_code0_860mv_pct     = $trim_code0_860mv_pct"
echo "trim_code15_860mv_pct    = $trim_code15_860mv_pct"
echo "up_code8_900mv_ua        = $up_t8_g1_900"
echo "dn_900mv_ua              = $dn_g1_900"
echo "up_code8_gain0_900mv_ua  = $up_t8_g0_900"
echo "dn_gain0_900mv_ua        = $dn_g0_900"
echo "mismatch_900mv_pct       = $mismatch_900mv_pct"
echo "mismatch_gain0_900mv_pct = $mismatch_gain0_900mv_pct"
echo "trim_code0_900mv_pct     = $trim_code0_900mv_pct"
echo "trim_code15_900mv_pct    = $trim_code15_900mv_pct"
echo "mismatch_pct           = $mismatch_pct"
echo "width_up_ps            = $width_up_ps"
echo "width_dn_ps            = $width_dn_ps"
echo "overlap_ps             = $overlap_ps"
echo "delay_up_ps            = $delay_up_ps"
echo "delay_dn_ps            = $delay_dn_ps"
echo "both_closed_up_rise_ps = $both_closed_up_rise_ps"
echo "both_closed_up_fall_ps = $both_closed_up_fall_ps"
echo "both_closed_dn_rise_ps = $both_closed_dn_rise_ps"
echo "both_closed_dn_fall_ps = $both_closed_dn_fall_ps"
echo "up_both_open_rise_ps   = $up_both_open_rise_ps"
echo "up_both_open_fall_ps   = $up_both_open_fall_ps"
echo "dn_both_open_rise_ps   = $dn_both_open_rise_ps"
echo "dn_both_open_fall_ps   = $dn_both_open_fall_ps"
echo "up_both_open_ps        = $up_both_open_ps"
echo "dn_both_open_ps        = $dn_both_open_ps"
echo "up_both_open_total_ps  = $up_both_open_total_ps"
echo "dn_both_open_total_ps  = $dn_both_open_total_ps"
echo "qcycle_fc              = $qcycle_fc"
echo "pfd_uw                 = $pfd_uw"
echo "pump_ua                = $pump_ua"
echo "held_up_v              = $held_up_v"
echo "held_dn_v              = $held_dn_v"
echo "first_up_after_ns      = $first_up_after_ns"
echo "first_up_width_ps      = $first_up_width_ps"
echo "first_dn_skew_ps       = $first_dn_skew_ps"
.endc

.end
