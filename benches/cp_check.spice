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

* ------------------------------------------------------------------ standby current
* en low: the bias stays on and both sources run into dump.
op
let value = -i(vpump2)*1e6
set pump_standby_ua = $&value
let value = -i(vbias)*0.5e6
set bias_standby_ua = $&value
let value = v(vddl)
set supply = $&value
let value = v(vddl)/2
set half = $&value

* ------------------------------------------------------------------ enable step
* en rises at 2 ns with UP held on, then with DN held on. The final current is the
* mean over 6 to 7 ns, and the time given is the last one outside 1 % (2 %) of it. A
* later window would not do, because the other source runs into dump alone and drives
* it to a rail within 10 ns.
tran 2p 7n 0 10p
meas tran ten when v(en2)=$half rise=1
let iout = i(vout2)
meas tran final avg iout from=6n to=7n
let deviation = abs(iout - final)/abs(final)
meas tran tlast1 when deviation=0.01 cross=last
meas tran tlast2 when deviation=0.02 cross=last
let value = (tlast1 - ten)*1e9
set up_settle_1pct_ns = $&value
let value = (tlast2 - ten)*1e9
set up_settle_2pct_ns = $&value
let value = final*1e6
set up_final_ua = $&value

alter @vupsrc[pwl] = [ 0 0 1n 0 1.05n 0 ]
alter @vdnsrc[pwl] = [ 0 0 1n 0 1.05n $supply ]
tran 2p 7n 0 10p
meas tran ten when v(en2)=$half rise=1
let iout = -i(vout2)
meas tran final avg iout from=6n to=7n
let deviation = abs(iout - final)/abs(final)
meas tran tlast1 when deviation=0.01 cross=last
meas tran tlast2 when deviation=0.02 cross=last
let value = (tlast1 - ten)*1e9
set dn_settle_1pct_ns = $&value
let value = (tlast2 - ten)*1e9
set dn_settle_2pct_ns = $&value
let value = final*1e6
set dn_final_ua = $&value

* ------------------------------------------------------------------ current against out
* en high with UP held on, then DN held on, at trim codes 0, 8 and 15.
alter @ven2src[pwl] = [ 0 $supply 1n $supply ]
alter @vupsrc[pwl] = [ 0 $supply 1n $supply ]
alter @vdnsrc[pwl] = [ 0 0 1n 0 ]
alter vtrim3 dc = 0
dc vout2 0.28 0.9 0.02
let iout = i(vout2)*1e6
foreach level 0.28 0.3 0.6 0.86 0.9
  meas dc value find iout at=$level
  set up_0_{$level} = $&value
end
alter vtrim3 dc = $supply
dc vout2 0.28 0.9 0.02
let iout = i(vout2)*1e6
foreach level 0.28 0.3 0.6 0.86 0.9
  meas dc value find iout at=$level
  set up_8_{$level} = $&value
end
alter vtrim2 dc = $supply
alter vtrim1 dc = $supply
alter vtrim0 dc = $supply
dc vout2 0.28 0.9 0.02
let iout = i(vout2)*1e6
foreach level 0.28 0.3 0.6 0.86 0.9
  meas dc value find iout at=$level
  set up_15_{$level} = $&value
end
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
alter @vupsrc[pwl] = [ 0 0 1n 0 ]
alter @vdnsrc[pwl] = [ 0 $supply 1n $supply ]
dc vout2 0.28 0.9 0.02
let iout = -i(vout2)*1e6
foreach level 0.28 0.3 0.6 0.86 0.9
  meas dc value find iout at=$level
  set dn_{$level} = $&value
end

* ------------------------------------------------------------------ switch timing
* ref and div edges coincide. The gates are read at the third edge, at half the supply,
* and both_closed gives how long a dump switch stays on after its out switch turns on
* (rise) or before it turns off (fall).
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
let value = (upoff - upon)*1e12
set width_up_ps = $&value
let value = (dnoff - dnon)*1e12
set width_dn_ps = $&value
let laston   = (upon + dnon + abs(upon - dnon))/2
let firstoff = (upoff + dnoff - abs(upoff - dnoff))/2
let value = (firstoff - laston)*1e12
set overlap_ps = $&value
let value = (upon - tref)*1e12
set delay_up_ps = $&value
let value = (dnon - tref)*1e12
set delay_dn_ps = $&value
let make_up_rise = (updumpoff - upon)*1e12
let make_up_fall = (upoff - updumpon)*1e12
let make_dn_rise = (dndumpoff - dnon)*1e12
let make_dn_fall = (dnoff - dndumpon)*1e12
set both_closed_up_rise_ps = $&make_up_rise
set both_closed_up_fall_ps = $&make_up_fall
set both_closed_dn_rise_ps = $&make_dn_rise
set both_closed_dn_fall_ps = $&make_dn_fall
* A switch is taken as open when its gate is within 0.35 V (about a threshold) of the
* cascode node that it passes current from, and the time both are open is summed over
* the cycle, so both edges count.
let openup = (v(xcp1.gup) gt v(xcp1.ncu) - 0.35) * (v(xcp1.gupb) gt v(xcp1.ncu) - 0.35)
let opendn = (v(xcp1.gdn) lt v(xcp1.ncd) + 0.35) * (v(xcp1.gdnb) lt v(xcp1.ncd) + 0.35)
meas tran timeup integ openup from=10.7n to=15.9083n
meas tran timedn integ opendn from=10.7n to=15.9083n
let value = timeup*1e12
set both_open_up_ps = $&value
let value = timedn*1e12
set both_open_dn_ps = $&value
let value = qcycle*1e15
set charge_fc = $&value
let value = -ipfd*$supply*1e6
set pfd_uw = $&value
let value = -ipump*1e6
set pump_ua = $&value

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
set held_up_v = $&heldup
set held_dn_v = $&helddn
let value = -ipfdheld*$supply*1e6
set pfd_standby_uw = $&value
let value = (firstupon - trelease)*1e9
set first_up_after_ns = $&value
let value = (firstupoff - firstupon)*1e12
set first_up_width_ps = $&value
let value = (firstdnon - firstupon)*1e12
set first_dn_skew_ps = $&value

* ------------------------------------------------------------------ report
echo
echo "cp_check results"
echo "pump_standby_ua        = $pump_standby_ua"
echo "bias_standby_ua        = $bias_standby_ua"
echo "pfd_standby_uw         = $pfd_standby_uw"
echo "up_settle_1pct_ns      = $up_settle_1pct_ns"
echo "up_settle_2pct_ns      = $up_settle_2pct_ns"
echo "dn_settle_1pct_ns      = $dn_settle_1pct_ns"
echo "dn_settle_2pct_ns      = $dn_settle_2pct_ns"
echo "up_final_ua            = $up_final_ua"
echo "dn_final_ua            = $dn_final_ua"
let mismatch = 200*($up_8_0.28 - $dn_0.28)/($up_8_0.28 + $dn_0.28)
let low      = 100*($up_0_0.28 - $dn_0.28)/$dn_0.28
let high     = 100*($up_15_0.28 - $dn_0.28)/$dn_0.28
echo "up_code0_at_0.28_ua     = $up_0_0.28"
echo "up_code8_at_0.28_ua     = $up_8_0.28"
echo "up_code15_at_0.28_ua    = $up_15_0.28"
echo "dn_at_0.28_ua           = $dn_0.28"
echo "mismatch_at_0.28_pct    = $&mismatch"
echo "trim_code0_at_0.28_pct  = $&low"
echo "trim_code15_at_0.28_pct = $&high"
let mismatch = 200*($up_8_0.3 - $dn_0.3)/($up_8_0.3 + $dn_0.3)
let low      = 100*($up_0_0.3 - $dn_0.3)/$dn_0.3
let high     = 100*($up_15_0.3 - $dn_0.3)/$dn_0.3
echo "up_code0_at_0.3_ua     = $up_0_0.3"
echo "up_code8_at_0.3_ua     = $up_8_0.3"
echo "up_code15_at_0.3_ua    = $up_15_0.3"
echo "dn_at_0.3_ua           = $dn_0.3"
echo "mismatch_at_0.3_pct    = $&mismatch"
echo "trim_code0_at_0.3_pct  = $&low"
echo "trim_code15_at_0.3_pct = $&high"
let mismatch = 200*($up_8_0.6 - $dn_0.6)/($up_8_0.6 + $dn_0.6)
let low      = 100*($up_0_0.6 - $dn_0.6)/$dn_0.6
let high     = 100*($up_15_0.6 - $dn_0.6)/$dn_0.6
echo "up_code0_at_0.6_ua     = $up_0_0.6"
echo "up_code8_at_0.6_ua     = $up_8_0.6"
echo "up_code15_at_0.6_ua    = $up_15_0.6"
echo "dn_at_0.6_ua           = $dn_0.6"
echo "mismatch_at_0.6_pct    = $&mismatch"
echo "trim_code0_at_0.6_pct  = $&low"
echo "trim_code15_at_0.6_pct = $&high"
let mismatch = 200*($up_8_0.86 - $dn_0.86)/($up_8_0.86 + $dn_0.86)
let low      = 100*($up_0_0.86 - $dn_0.86)/$dn_0.86
let high     = 100*($up_15_0.86 - $dn_0.86)/$dn_0.86
echo "up_code0_at_0.86_ua     = $up_0_0.86"
echo "up_code8_at_0.86_ua     = $up_8_0.86"
echo "up_code15_at_0.86_ua    = $up_15_0.86"
echo "dn_at_0.86_ua           = $dn_0.86"
echo "mismatch_at_0.86_pct    = $&mismatch"
echo "trim_code0_at_0.86_pct  = $&low"
echo "trim_code15_at_0.86_pct = $&high"
let mismatch = 200*($up_8_0.9 - $dn_0.9)/($up_8_0.9 + $dn_0.9)
let low      = 100*($up_0_0.9 - $dn_0.9)/$dn_0.9
let high     = 100*($up_15_0.9 - $dn_0.9)/$dn_0.9
echo "up_code0_at_0.9_ua     = $up_0_0.9"
echo "up_code8_at_0.9_ua     = $up_8_0.9"
echo "up_code15_at_0.9_ua    = $up_15_0.9"
echo "dn_at_0.9_ua           = $dn_0.9"
echo "mismatch_at_0.9_pct    = $&mismatch"
echo "trim_code0_at_0.9_pct  = $&low"
echo "trim_code15_at_0.9_pct = $&high"
echo "width_up_ps            = $width_up_ps"
echo "width_dn_ps            = $width_dn_ps"
echo "overlap_ps             = $overlap_ps"
echo "delay_up_ps            = $delay_up_ps"
echo "delay_dn_ps            = $delay_dn_ps"
echo "both_closed_up_rise_ps = $both_closed_up_rise_ps"
echo "both_closed_up_fall_ps = $both_closed_up_fall_ps"
echo "both_closed_dn_rise_ps = $both_closed_dn_rise_ps"
echo "both_closed_dn_fall_ps = $both_closed_dn_fall_ps"
echo "both_open_up_ps        = $both_open_up_ps"
echo "both_open_dn_ps        = $both_open_dn_ps"
echo "charge_fc              = $charge_fc"
echo "pfd_uw                 = $pfd_uw"
echo "pump_ua                = $pump_ua"
echo "held_up_v              = $held_up_v"
echo "held_dn_v              = $held_dn_v"
echo "first_up_after_ns      = $first_up_after_ns"
echo "first_up_width_ps      = $first_up_width_ps"
echo "first_dn_skew_ps       = $first_dn_skew_ps"
.endc

.end
