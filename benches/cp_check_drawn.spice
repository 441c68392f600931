* SOLAF drawn charge pump against its schematic at one corner

* ------------------------------------------------------------------ cp_check_drawn.spice
* Extracted pump beside its schematic

.include corner.spice
.include sg13g2_stdcell.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/pfd.spice
.include ../build/netlist/cp.spice

* The drawn pump's netlist, fingers merged as the loop benches take it (make layout),
* also names its cell cp, so it is kept local to a wrapper.
.subckt cp_drawn vdd vss ib up upb dn dnb en trim3 trim2 trim1 trim0 gain1 gain0 out
.include ../build/layout/cp.merged.spice
xpump vdd vss ib up upb dn dnb en trim3 trim2 trim1 trim0 gain1 gain0 out cp
.ends

.param tper = 5.2083n
.param tpw  = {tper/2 - 40p}

* ------------------------------------------------------------------ supplies
vbias   vddb    0  {vsup}
vpfd    vddp    0  {vsup}
vpfd2   vddp2   0  {vsup}
vpump   vddc    0  {vsup}
vpump2  vddc2   0  {vsup}
vpump3  vddc3   0  {vsup}
vlogic  vddl    0  {vsup}
vss     vss     0  0

* ------------------------------------------------------------------ bias
* One bias cell for each pump. Diodes stand in for the other bias consumers.
.subckt consumer ib vss
xdiode ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
.ends
xbias1  vddb vss ib_cp1 ib_buf1 ib_vco1 ib_cml1 ib_out1 bias
xbias2  vddb vss ib_cp2 ib_buf2 ib_vco2 ib_cml2 ib_out2 bias
xbias3  vddb vss ib_cp3 ib_buf3 ib_vco3 ib_cml3 ib_out3 bias
xload1  ib_buf1 vss consumer
xload2  ib_vco1 vss consumer
xload3  ib_cml1 vss consumer
xload4  ib_out1 vss consumer
xload5  ib_buf2 vss consumer
xload6  ib_vco2 vss consumer
xload7  ib_cml2 vss consumer
xload8  ib_out2 vss consumer
xload9  ib_buf3 vss consumer
xload10 ib_vco3 vss consumer
xload11 ib_cml3 vss consumer
xload12 ib_out3 vss consumer

* ------------------------------------------------------------------ controls
vrstb   rstbh   0  pwl(0 0 0.5n 0 0.55n {vsup})
ven     enh     0  {vsup}
rrstb   rstbh   rstb    1k
ren     enh     en      1k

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

* ------------------------------------------------------------------ PFD and pumps
* ref and div edges coincide. Each pump has a PFD and input buffers of its own, so
* neither loads the other's edges.
vrefsrc refsrc  0  pulse({vsup} 0 1n 40p 40p {tpw} {tper})
vdivsrc divsrc  0  pulse({vsup} 0 1n 40p 40p {tpw} {tper})
rref    refsrc  refin   200
rdiv    divsrc  divin   200
rref2   refsrc  refin2  200
rdiv2   divsrc  divin2  200
xinvref  refmid  refin   vddl vss sg13g2_inv_4
xbufref  ref     refmid  vddl vss sg13g2_inv_4
xinvdiv  divmid  divin   vddl vss sg13g2_inv_4
xbufdiv  div     divmid  vddl vss sg13g2_inv_4
xinvref2 refmid2 refin2  vddl vss sg13g2_inv_4
xbufref2 ref2    refmid2 vddl vss sg13g2_inv_4
xinvdiv2 divmid2 divin2  vddl vss sg13g2_inv_4
xbufdiv2 div2    divmid2 vddl vss sg13g2_inv_4

xpfd    vddp  vss ref  div  rstb up  upb  dn  dnb  pfd
xpfd2   vddp2 vss ref2 div2 rstb up2 upb2 dn2 dnb2 pfd
xcp1    vddc  vss ib_cp1 up  upb  dn  dnb  en trim3 trim2 trim1 trim0 gain1 gain0 out1 cp
xcp2    vddc2 vss ib_cp2 up2 upb2 dn2 dnb2 en trim3 trim2 trim1 trim0 gain1 gain0 out2 cp_drawn
vout1   out1    0  0.6
vout2   out2    0  0.6

* ------------------------------------------------------------------ drawn pump alone
* Steady UP or DN through kit inverters, for the standby current and the enable step.
vupsrc  upsrc   0  pwl(0 0 1n 0 1.05n {vsup})
vdnsrc  dnsrc   0  pwl(0 0 1n 0 1.05n 0)
ven3src en3src  0  pwl(0 0 2n 0 2.05n {vsup})
xupb3   upb3    upsrc   vddl vss sg13g2_inv_4
xup3    up3     upb3    vddl vss sg13g2_inv_4
xdnb3   dnb3    dnsrc   vddl vss sg13g2_inv_4
xdn3    dn3     dnb3    vddl vss sg13g2_inv_4
xenb3   en3b    en3src  vddl vss sg13g2_inv_4
xen3    en3     en3b    vddl vss sg13g2_inv_4
xcp3    vddc3 vss ib_cp3 upsrc_n upb3_n dnsrc_n dnb3_n en3 trim3 trim2 trim1 trim0 gain1 gain0 out3 cp_drawn
vtie1   upsrc_n up3   0
vtie2   upb3_n  upb3  0
vtie3   dnsrc_n dn3   0
vtie4   dnb3_n  dnb3  0
vout3   out3    0  0.6

.control
set num_threads=1
option method=trap

* Every measure has a name of its own: a failed one prints an error line and leaves no
* value, and the Makefile's check fails on either.

* ------------------------------------------------------------------ standby current
op
let standby = -i(vpump3)*1e6
let supply  = v(vddl)
let half    = v(vddl)/2
let low     = v(vddl)/10
let high    = 9*v(vddl)/10
set standby_ua = $&standby
set supply     = $&supply
set half       = $&half
set low        = $&low
set high       = $&high

* ------------------------------------------------------------------ enable step
* As in cp_check: the last time up to 12 ns at which the current is outside 1 % of
* its mean over 6 to 7 ns, from en rising at 2 ns.
tran 2p 12n 0 10p
meas tran up_en_s    when v(en3)=$half rise=1
let iout = i(vout3)
meas tran up_final_a avg iout from=6n to=7n
let deviation = abs(iout - up_final_a)/abs(up_final_a)
meas tran up_last1_s when deviation=0.01 cross=last
let up_enable = (up_last1_s - up_en_s)*1e9
let up_final  = up_final_a*1e6
set up_enable_ns = $&up_enable
set up_final_ua  = $&up_final

alter @vupsrc[pwl] = [ 0 0 1n 0 1.05n 0 ]
alter @vdnsrc[pwl] = [ 0 0 1n 0 1.05n $supply ]
tran 2p 12n 0 10p
meas tran dn_en_s    when v(en3)=$half rise=1
let iout = -i(vout3)
meas tran dn_final_a avg iout from=6n to=7n
let deviation = abs(iout - dn_final_a)/abs(dn_final_a)
meas tran dn_last1_s when deviation=0.01 cross=last
let dn_enable = (dn_last1_s - dn_en_s)*1e9
let dn_final  = dn_final_a*1e6
set dn_enable_ns = $&dn_enable
set dn_final_ua  = $&dn_final

* ------------------------------------------------------------------ coincident edges
* The third pulse pair, after the third ref edge, is read on both pumps.
tran 1p 17n 0 2p
meas tran tref    when v(ref)=$half rise=3
meas tran tref2   when v(ref2)=$half rise=3
meas tran qsch    integ i(vout1) from=10.7n to=15.9083n
meas tran qdrawn  integ i(vout2) from=10.7n to=15.9083n
let q_schematic = qsch*1e15
let q_drawn     = qdrawn*1e15
set qcycle_schematic_fc = $&q_schematic
set qcycle_drawn_fc     = $&q_drawn

* Lowest and highest level of every driver net over the pulse pair, then its 10-90 %
* edge, the slower of rise and fall. A net that stops short of either level fails.
let tstop = tref2 + 1.5n
foreach net upoff upoffb gup upon uponb gupb dnon dnonb gdn dnoff dnoffb gdnb
  meas tran lowest_$net  min v(xcp2.xpump.$net) from=$&tref2 to=$&tstop
  meas tran highest_$net max v(xcp2.xpump.$net) from=$&tref2 to=$&tstop
end
* The results are cleared first, so a net whose measures fail leaves no stale figure.
foreach net upoff upoffb gup upon uponb gupb dnon dnonb gdn dnoff dnoffb gdnb
  unlet rise fall slower
  meas tran r10_$net when v(xcp2.xpump.$net)=$low  rise=1 from=$&tref2
  meas tran r90_$net when v(xcp2.xpump.$net)=$high rise=1 from=$&tref2
  meas tran f90_$net when v(xcp2.xpump.$net)=$high fall=1 from=$&tref2
  meas tran f10_$net when v(xcp2.xpump.$net)=$low  fall=1 from=$&tref2
  let rise = (r90_$net - r10_$net)*1e12
  let fall = (f10_$net - f90_$net)*1e12
  let slower = (rise + fall + abs(rise - fall))/2
  set edge_{$net} = $&slower
end

* Both switches of a pair open, as in cp_check: a switch counts as open when its gate
* is within 0.35 V of the cascode node that it passes current from. Negative is overlap.
let up_out  = v(xcp2.xpump.gupb) - v(xcp2.xpump.ncu) + 0.35
let up_dump = v(xcp2.xpump.gup)  - v(xcp2.xpump.ncu) + 0.35
let dn_out  = v(xcp2.xpump.ncd) + 0.35 - v(xcp2.xpump.gdn)
let dn_dump = v(xcp2.xpump.ncd) + 0.35 - v(xcp2.xpump.gdnb)
meas tran up_dump_opens  when up_dump=0 rise=1 from=$&tref2
meas tran up_out_closes  when up_out=0  fall=1 from=$&tref2
meas tran up_out_opens   when up_out=0  rise=1 from=$&tref2
meas tran up_dump_closes when up_dump=0 fall=1 from=$&tref2
meas tran dn_dump_opens  when dn_dump=0 rise=1 from=$&tref2
meas tran dn_out_closes  when dn_out=0  fall=1 from=$&tref2
meas tran dn_out_opens   when dn_out=0  rise=1 from=$&tref2
meas tran dn_dump_closes when dn_dump=0 fall=1 from=$&tref2
let up_open_rise = (up_out_closes - up_dump_opens)*1e12
let up_open_fall = (up_dump_closes - up_out_opens)*1e12
let dn_open_rise = (dn_out_closes - dn_dump_opens)*1e12
let dn_open_fall = (dn_dump_closes - dn_out_opens)*1e12
set up_both_open_rise_ps = $&up_open_rise
set up_both_open_fall_ps = $&up_open_fall
set dn_both_open_rise_ps = $&dn_open_rise
set dn_both_open_fall_ps = $&dn_open_fall

* ------------------------------------------------------------------ report
echo
echo "cp_check_drawn results"
echo "standby_ua             = $standby_ua"
echo "up_enable_ns           = $up_enable_ns"
echo "dn_enable_ns           = $dn_enable_ns"
echo "up_final_ua            = $up_final_ua"
echo "dn_final_ua            = $dn_final_ua"
echo "qcycle_schematic_fc    = $qcycle_schematic_fc"
echo "qcycle_drawn_fc        = $qcycle_drawn_fc"
echo "up_both_open_rise_ps   = $up_both_open_rise_ps"
echo "up_both_open_fall_ps   = $up_both_open_fall_ps"
echo "dn_both_open_rise_ps   = $dn_both_open_rise_ps"
echo "dn_both_open_fall_ps   = $dn_both_open_fall_ps"
echo "edge_upoff_ps          = $edge_upoff"
echo "edge_upoffb_ps         = $edge_upoffb"
echo "edge_gup_ps            = $edge_gup"
echo "edge_upon_ps           = $edge_upon"
echo "edge_uponb_ps          = $edge_uponb"
echo "edge_gupb_ps           = $edge_gupb"
echo "edge_dnon_ps           = $edge_dnon"
echo "edge_dnonb_ps          = $edge_dnonb"
echo "edge_gdn_ps            = $edge_gdn"
echo "edge_dnoff_ps          = $edge_dnoff"
echo "edge_dnoffb_ps         = $edge_dnoffb"
echo "edge_gdnb_ps           = $edge_gdnb"
.endc

.end
