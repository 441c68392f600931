* SOLAF output buffer duty cycle on the running oscillator

* ------------------------------------------------------------------ outbuf.spice
* Output duty cycle driven by the loaded oscillator

* Models, cells, the coil and {vdd} come from signoff.

* ------------------------------------------------------------------ supplies
vdd       vdd       0         {vdd}
vss       vss       0         0
vbufmeter vdd       vddbuf    0
xbias     vdd vss ib_cp ib_buf ib_vco ib_cml ib_out bias

* ------------------------------------------------------------------ controls
von       on        vss       {vdd}
voff      off       vss       0
vtunesrc  tunesrc   vss       {vdd / 2}
ren       on        en        1k
rswallow  off       swallow   1k
rtune     tunesrc   vtune     1k

* Hold the counter in reset through the operating point and release it at
* 0.5 ns. Its dynamic latches leave the operating point without a solution
* at some fast mismatch samples.
vrstbsrc  rstbsrc   vss       pwl(0 0 0.5n 0 0.54n {vdd})
rrstb     rstbsrc   rstb      1k

* Band 7 lands inside 5.72 to 5.98 GHz at all three corners. Band 8 falls
* below 5.72 GHz at slow.
rband3    off       band3     1k
rband2    on        band2     1k
rband1    on        band1     1k
rband0    on        band0     1k

* ------------------------------------------------------------------ oscillator and tank loads
xvco      vdd vss ib_vco en vtune band3 band2 band1 band0 tp tn vco
xcoil     tp tn vss coil
xpre      vdd vss ib_cml tp tn mc en prescaled prescaler
xcount    vdd vss prescaled swallow rstb mc div counter
xdivload  div vss cap_cmim w=2.5u l=2.5u

* ------------------------------------------------------------------ device under test
xout      vddbuf vss ib_out tp tn en outp outn outbuf
xloadp    outp vss cap_cmim w=5.77u l=5.77u
xloadn    outn vss cap_cmim w=5.77u l=5.77u

* ------------------------------------------------------------------ kick
.ic v(tp)={vdd / 2 + 0.1} v(tn)={vdd / 2 - 0.1}

* ------------------------------------------------------------------ transient and duty
.control
set num_threads=1
tran 3.4p 6.5n 0 3.4p
let vdiff = v(outp) - v(outn)

* The kick leaves the buffer's input coupling capacitors 0.2 V apart, which
* skews the duty cycle by about 2.5 % and decays with a time constant near
* 1 ns. Counting starts at 4 ns, when under 0.1 % is left at every corner.
let cycles   = 12
let missing  = 0

* rising crossings
let k = 1
while k <= cycles + 1
  let rise$&k = -1
  meas tran rise$&k when vdiff=0 rise=$&k td=4n
  if rise$&k < 0
    let missing = missing + 1
  end
  let k = k + 1
end
let start = rise1

* falling crossings, counted from the first rise
let k = 1
while k <= cycles
  let fall$&k = -1
  meas tran fall$&k when vdiff=0 fall=$&k td=$&start
  if fall$&k < 0
    let missing = missing + 1
  end
  let k = k + 1
end

* duty over whole cycles
if missing > 0
  echo "outbuf: $&missing crossings of v(outp) - v(outn) not found, no duty cycle"
else
  let k      = 1
  let high   = 0
  while k <= cycles
    let high = high + fall$&k - rise$&k
    let k    = k + 1
  end
  let last   = cycles + 1
  let stop   = rise$&last
  let period = (stop - start) / cycles

  meas tran swing_pp  pp  vdiff           from=$&start to=$&stop
  meas tran buffer_i  avg i(vbufmeter)    from=$&start to=$&stop

  * largest voltage across two terminals of a buffer device, bulk at vss
  let across_gp_tail = abs(v(xout.gatep) - v(xout.tail))
  let across_gp_out  = abs(v(xout.gatep) - v(outn))
  let across_gp_bulk = abs(v(xout.gatep))
  let across_gn_tail = abs(v(xout.gaten) - v(xout.tail))
  let across_gn_out  = abs(v(xout.gaten) - v(outp))
  let across_gn_bulk = abs(v(xout.gaten))
  let across_outp    = abs(v(outp) - v(xout.tail))
  let across_outn    = abs(v(outn) - v(xout.tail))
  let across_rail    = abs(v(vddbuf))
  let vstress_v      = 0
  let stress_missing = 0
  foreach pair across_gp_tail across_gp_out across_gp_bulk across_gn_tail across_gn_out across_gn_bulk across_outp across_outn across_rail
    let peak = -1
    meas tran peak max $pair from=$&start to=$&stop
    if peak < 0
      echo "outbuf: no peak of $pair"
      let stress_missing = 1
    end
    if peak > vstress_v
      let vstress_v = peak
    end
  end

  let duty_pct  = 100 * high / (stop - start)
  let freq_ghz  = 1e-9 / period
  let swing_vpp = swing_pp
  let supply_ma = 1e3 * buffer_i
  print duty_pct
  print freq_ghz swing_vpp supply_ma
  if stress_missing = 0
    print vstress_v
  end
end
.endc
.end
