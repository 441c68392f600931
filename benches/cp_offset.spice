* SOLAF pump offset and trim step at one corner

* ------------------------------------------------------------------ cp_offset.spice
* Zero-charge offset and trim step at both ends of the lock window

.include corner.spice
.include sg13g2_stdcell.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/pfd.spice
.include ../build/netlist/cp.spice

.param tper  = 5.2083n
.param tedge = 50p
.param vlock = 0.38
.param skew  = 0
.param t3 = 1 t2 = 0 t1 = 0 t0 = 0

* ------------------------------------------------------------------ supplies
vbias   vddb    0  {vsup}
vpfd    vddp    0  {vsup}
vpump   vddc    0  {vsup}
vlogic  vddl    0  {vsup}
vss     vss     0  0

* ------------------------------------------------------------------ bias
.subckt consumer ib vss
xdiode ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
.ends
xbias   vddb vss ib_cp ib_buf ib_vco ib_cml ib_out bias
xload1  ib_buf vss consumer
xload2  ib_vco vss consumer
xload3  ib_cml vss consumer
xload4  ib_out vss consumer

* ------------------------------------------------------------------ clocks
* 50 ps edges through 200 ohm into kit buffers, as in the loop benches. skew delays div.
vrefsrc refsrc  0  pulse(0 {vsup} 1n {tedge} {tedge} {tper/2 - tedge} {tper})
vdivsrc divsrc  0  pulse(0 {vsup} {1n + skew} {tedge} {tedge} {tper/2 - tedge} {tper})
rref    refsrc  refin   200
rdiv    divsrc  divin   200
xbufref ref     refin   vddl vss sg13g2_buf_2
xbufdiv div     divin   vddl vss sg13g2_buf_2

* ------------------------------------------------------------------ controls
ven     enh     0  {vsup}
ren     enh     en      1k
vtrim3  trim3h  0  {vsup*t3}
vtrim2  trim2h  0  {vsup*t2}
vtrim1  trim1h  0  {vsup*t1}
vtrim0  trim0h  0  {vsup*t0}
vgain1  gain1h  0  0
vgain0  gain0h  0  {vsup}
rtrim3  trim3h  trim3   1k
rtrim2  trim2h  trim2   1k
rtrim1  trim1h  trim1   1k
rtrim0  trim0h  trim0   1k
rgain1  gain1h  gain1   1k
rgain0  gain0h  gain0   1k

* ------------------------------------------------------------------ PFD and pump
* out is held at the lock voltage, so each cycle's charge is read with no ripple.
xpfd    vddp vss ref div en up upb dn dnb pfd
xcp     vddc vss ib_cp up upb dn dnb en trim3 trim2 trim1 trim0 gain1 gain0 out cp
vout    out     0  {vlock}

.control
set num_threads=1
option method=trap

* ------------------------------------------------------------------ offset and step
* The fourth pair of edges comes at 16.625 ns and its pulses end by 18.8 ns. At each lock
* voltage and code two skews give the slope and the zero-charge skew. The step is the move
* from code 8 to code 9. Each figure goes into a variable at once, because every run starts
* a new plot.
foreach level 380 700
  let lock = $level/1000
  alterparam vlock = $&lock
  foreach code 8 9
    alterparam t0 = 0
    if $code = 9
      alterparam t0 = 1
    end
    foreach shift 0 20
      let delay = $shift*1e-12
      alterparam skew = $&delay
      reset
      tran 2p 19.4n 0 20p
      meas tran qcycle  integ i(vout) from=14.02n to=19.23n
      meas tran gup_top max v(xcp.gup) from=16.6n to=18.8n
      meas tran gdnb_low min v(xcp.gdnb) from=16.6n to=18.8n
      meas tran dump_dc avg v(xcp.dump) from=15n to=16.6n
      let charge = qcycle*1e15
      let dump_error = (dump_dc - $&lock)*1e3
      set q_{$shift} = $&charge
      if $shift = 0
        set gup_{$code}  = $&gup_top
        set gdnb_{$code} = $&gdnb_low
        set dump_{$code} = $&dump_error
      end
      destroy all
    end
    let slope = ($q_20 - $q_0)/20
    let zero  = -$q_0/slope
    let gain  = slope*1000
    set zero_{$code}  = $&zero
    set slope_{$code} = $&gain
  end
  let step = $zero_8 - $zero_9
  set offset8_{$level}mv_ps    = $zero_8
  set step_{$level}mv_ps       = $&step
  set slope_{$level}mv_ua      = $slope_8
  set gup_peak_{$level}mv_v    = $gup_8
  set gdnb_low_{$level}mv_v    = $gdnb_8
  set dump_error_{$level}mv_mv = $dump_8
  set dump_code9_{$level}mv_mv  = $dump_9
end

* ------------------------------------------------------------------ report
* gup_peak and gdnb_low show whether each dump switch opens within a lock-size pulse.
echo
echo "cp_offset results"
echo "offset8_380mv_ps       = $offset8_380mv_ps"
echo "step_380mv_ps          = $step_380mv_ps"
echo "slope_380mv_ua         = $slope_380mv_ua"
echo "gup_peak_380mv_v       = $gup_peak_380mv_v"
echo "gdnb_low_380mv_v       = $gdnb_low_380mv_v"
echo "dump_error_380mv_mv    = $dump_error_380mv_mv"
echo "dump_code9_380mv_mv    = $dump_code9_380mv_mv"
echo "offset8_700mv_ps       = $offset8_700mv_ps"
echo "step_700mv_ps          = $step_700mv_ps"
echo "slope_700mv_ua         = $slope_700mv_ua"
echo "gup_peak_700mv_v       = $gup_peak_700mv_v"
echo "gdnb_low_700mv_v       = $gdnb_low_700mv_v"
echo "dump_error_700mv_mv    = $dump_error_700mv_mv"
echo "dump_code9_700mv_mv    = $dump_code9_700mv_mv"
.endc

.end
