* SOLAF output buffer check

* ------------------------------------------------------------------ outbuf_check.spice
* Output buffer swing, current and crossing duty

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/outbuf.spice

.param fosc    = 5.8e9
.param amp     = 0.25
.param vcm     = 0.6
.param supply  = 1.2
.temp 27

* ------------------------------------------------------------------ supplies
vdd     vdd    0      {supply}
vss     vss    0      0
ibias   vdd    ib     20u

* ------------------------------------------------------------------ tank drive
vtankp  srcp   vss    dc {vcm} ac 1 sin({vcm} {amp} {fosc} 0 0 0)
vtankn  srcn   vss    dc {vcm} ac 1 180 sin({vcm} {amp} {fosc} 0 0 180)
rsrcp   srcp   tp     50
rsrcn   srcn   tn     50
ven     ensrc  vss    {supply}
ren     ensrc  en     1k

* ------------------------------------------------------------------ device under test
xbuf    vdd vss ib tp tn en outp outn outbuf
cloadp  outp   vss    50f
cloadn  outn   vss    50f

.control
set num_threads=1
tran 3.45p 4n 0 3.45p
let vdiff = v(outp) - v(outn)
meas tran swing_pp   pp  vdiff       from=2.5n to=4n
meas tran outp_max   max v(outp)     from=2.5n to=4n
meas tran outp_min   min v(outp)     from=2.5n to=4n
meas tran idd        avg i(vdd)      from=2.5n to=4n
meas tran rise1      when vdiff=0 rise=1 td=2.5n
meas tran fall1      when vdiff=0 fall=1 td=2.5n
meas tran rise2      when vdiff=0 rise=2 td=2.5n
meas tran rise6      when vdiff=0 rise=6 td=2.5n
meas tran fall6      when vdiff=0 fall=6 td=2.5n
let period  = (rise6 - rise1) / 5
let high    = fall1 - rise1
if high < 0
  let high  = high + period
end
let duty_pct   = 100 * high / period
let supply_ma  = -1000 * idd
let swing_vpp  = swing_pp
print swing_vpp supply_ma duty_pct outp_max outp_min period

* input capacitance a side, small signal at the bias point
ac lin 1 5.8e9 5.8e9
let cin_ff = 1e15 * imag(-i(vtankp) / v(tp)) / (2 * pi * 5.8e9)
print cin_ff

* ------------------------------------------------------------------ disabled
alter ven dc = 0
op
let standby_ua = -1e6 * i(vdd)
print standby_ua
.endc
.end
