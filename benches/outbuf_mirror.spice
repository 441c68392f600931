* SOLAF output buffer current under mismatch

* ------------------------------------------------------------------ outbuf_mirror.spice
* Buffer supply current from a fixed reference

* Models, cells and {vdd} come from signoff. The 20 uA reference is held fixed,
* so the spread over the mismatch samples is the buffer's own.

* ------------------------------------------------------------------ supplies and inputs
vdd       vdd       0         {vdd}
vss       vss       0         0
vmeter    vdd       vddbuf    0
ibias     vdd       ib        20u
vtankp    srcp      vss       {vdd / 2}
vtankn    srcn      vss       {vdd / 2}
rsrcp     srcp      tp        50
rsrcn     srcn      tn        50
ven       ensrc     vss       {vdd}
ren       ensrc     en        1k

* ------------------------------------------------------------------ device under test
xbuf      vddbuf vss ib tp tn en outp outn outbuf
xloadp    outp vss cap_cmim w=5.77u l=5.77u
xloadn    outn vss cap_cmim w=5.77u l=5.77u

.control
set num_threads=1
op
let supply_ma  = 1e3 * i(vmeter)
let gatebias_v = v(xbuf.gatebias)
let tail_v     = v(xbuf.tail)
print supply_ma gatebias_v tail_v
.endc
.end
