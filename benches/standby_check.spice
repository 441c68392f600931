* SOLAF supply current of each block in standby

* ------------------------------------------------------------------ standby_check.spice
* Standby supply current, block by block

* Models, cells, the coil and {vdd} come from signoff. The blocks are joined as in
* solaf_top, each on its own supply source so that its current can be read. Standby
* holds the pump gated, the oscillator off, hold high, the section bypassed and the
* counter and PFD in reset, with the reference running.

.param period = {1 / 192e6}

* ------------------------------------------------------------------ supplies, one a block
vddbias       vddbias       0     {vdd}
vddpfd        vddpfd        0     {vdd}
vddcp         vddcp         0     {vdd}
vddsampler    vddsampler    0     {vdd}
vddloopfilter vddloopfilter 0     {vdd}
vddadaptive   vddadaptive   0     {vdd}
vddvco        vddvco        0     {vdd}
vddprescaler  vddprescaler  0     {vdd}
vddcounter    vddcounter    0     {vdd}
vddoutbuf     vddoutbuf     0     {vdd}
vddcomplements vddcomplements 0   {vdd}
vddbench      vddbench      0     {vdd}
vss           vss           0     0

* ------------------------------------------------------------------ controls, 1 k each
vlow          low           vss   0
vhigh         high          vss   {vdd}
rcpen         low           cp_en      1k
rvcoen        low           vco_en     1k
rhold         high          hold       1k
rpreset       low           preset     1k
rengage       low           engage     1k
rdivrstb      low           div_rstb   1k
rpfdrstb      low           pfd_rstb   1k
rswallow      low           s          1k
rband3        low           band3      1k
rband2        high          band2      1k
rband1        high          band1      1k
rband0        high          band0      1k
rtrim3        high          trim3      1k
rtrim2        low           trim2      1k
rtrim1        low           trim1      1k
rtrim0        low           trim0      1k
rgain1        low           gain1      1k
rgain0        high          gain0      1k

* ------------------------------------------------------------------ reference through a kit buffer
vrefsrc       refsrc        vss   pulse(0 {vdd} 1n 50p 50p {period / 2 - 50p} {period})
rref          refsrc        refin 200
xrefbuf       ref refin vddbench vss  sg13g2_buf_2

* ------------------------------------------------------------------ blocks as in solaf_top
xbias         vddbias vss ib_cp ib_buf ib_vco ib_cml ib_out            bias
xpfd          vddpfd vss ref div pfd_rstb up upb dn dnb                pfd
xcp           vddcp vss ib_cp up upb dn dnb cp_en trim3 trim2 trim1 trim0
+             gain1 gain0 cpout                                        cp
xsampler      vddsampler vss ref div sample                            sampler
xfilter       vddloopfilter vss cpout hold holdb preset third              loopfilter
xadaptive     vddadaptive vss ib_buf third engage engageb vco_en vtune adaptive
xholdb        holdb hold vddcomplements vss                              sg13g2_inv_1
xengageb      engageb engage vddcomplements vss                          sg13g2_inv_1
xvco          vddvco vss ib_vco vco_en vtune band3 band2 band1 band0 tp tn vco
xcoil         tp tn vss                                                coil
xprescaler    vddprescaler vss ib_cml tp tn mc vco_en prescaled        prescaler
xcounter      vddcounter vss prescaled s div_rstb mc div               counter
xoutbuf       vddoutbuf vss ib_out tp tn vco_en outp outn              outbuf
xloadp        outp vss cap_cmim w=5.77u l=5.77u
xloadn        outn vss cap_cmim w=5.77u l=5.77u

* C1 and the pump node start standby at mid-swing
.ic v(xfilter.c1top)=0.57 v(cpout)=0.57 v(third)=0.57

.control
set num_threads=1
tran 5p 22n 0 5p

* ------------------------------------------------------------------ average over two reference cycles
let total   = 0
let missing = 0
foreach block bias pfd cp sampler loopfilter adaptive vco prescaler counter outbuf complements
  let average = 1
  meas tran average avg i(vdd$block) from=11.4167n to=21.8333n
  if average > 0
    echo "standby: no average current of $block"
    let missing = missing + 1
  else
    let standby_{$block}_ua = -1e6 * average
    let total = total - 1e6 * average
    print standby_{$block}_ua
  end
end
if missing = 0
  let standby_total_ua = total
  print standby_total_ua
end
.endc
.end
