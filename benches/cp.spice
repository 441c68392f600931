* SOLAF charge pump UP and DN current balance

* ------------------------------------------------------------------ cp.spice
* Pump alone: UP against DN current with out held at 0.3, 0.6 and 0.9 V

* Models, cells and {vdd} come from signoff.

* ------------------------------------------------------------------ supplies
vdd     vdd     0  {vdd}
vss     vss     0  0

* ------------------------------------------------------------------ bias
* The bias cell feeds ib from ib_cp, as on the chip. Diodes stand in for the
* other bias consumers.
.subckt consumer ib vss
xdiode ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
.ends
xbias   vdd vss ib ib_buf ib_vco ib_cml ib_out bias
xload1  ib_buf vss consumer
xload2  ib_vco vss consumer
xload3  ib_cml vss consumer
xload4  ib_out vss consumer

* ------------------------------------------------------------------ controls
* en high, gain code 1 (the reset value), trim code 8, through 1 k each
ven     enh     0  {vdd}
vgain1  gain1h  0  0
vgain0  gain0h  0  {vdd}
vtrim3  trim3h  0  {vdd}
vtrim2  trim2h  0  0
vtrim1  trim1h  0  0
vtrim0  trim0h  0  0
ren     enh     en      1k
rgain1  gain1h  gain1   1k
rgain0  gain0h  gain0   1k
rtrim3  trim3h  trim3   1k
rtrim2  trim2h  trim2   1k
rtrim1  trim1h  trim1   1k
rtrim0  trim0h  trim0   1k

* Static switch levels, UP on to start with
vup     uph     0  {vdd}
vupb    upbh    0  0
vdn     dnh     0  0
vdnb    dnbh    0  {vdd}
rup     uph     up      1k
rupb    upbh    upb     1k
rdn     dnh     dn      1k
rdnb    dnbh    dnb     1k

* ------------------------------------------------------------------ device under test
xdut    vdd vss ib up upb dn dnb en trim3 trim2 trim1 trim0 gain1 gain0 out cp
vout    out     0  0.6

.control
set num_threads=1

let supply = -1
op
let supply = v(vdd)
set supply = "$&supply"

* ------------------------------------------------------------------ UP alone
* Each sweep must give its three points before its currents are used. The
* currents are kept as variables because the next sweep opens a new plot.
dc vout 0.3 0.9 0.3
let points = length(v(out))
if points <> 3
  echo "cp: UP sweep gave $&points points, not 3"
  quit 1
end
let current = i(vout)*1e6
let level = current[0]
set up_low = "$&level"
let level = current[1]
set up_mid = "$&level"
let level = current[2]
set up_high = "$&level"

* ------------------------------------------------------------------ DN alone
alter vup  dc = 0
alter vupb dc = $supply
alter vdn  dc = $supply
alter vdnb dc = 0
dc vout 0.3 0.9 0.3
let points = length(v(out))
if points <> 3
  echo "cp: DN sweep gave $&points points, not 3"
  quit 1
end
let current = -i(vout)*1e6
let level = current[0]
set dn_low = "$&level"
let level = current[1]
set dn_mid = "$&level"
let level = current[2]
set dn_high = "$&level"

* ------------------------------------------------------------------ mismatch
* Difference as a share of the mean at each level, the largest in size
let up_ua = vector(3)
let dn_ua = vector(3)
let up_ua[0] = $up_low
let up_ua[1] = $up_mid
let up_ua[2] = $up_high
let dn_ua[0] = $dn_low
let dn_ua[1] = $dn_mid
let dn_ua[2] = $dn_high
if vecmin(up_ua) <= 0
  echo "cp: no UP current"
  quit 1
end
if vecmin(dn_ua) <= 0
  echo "cp: no DN current"
  quit 1
end
let mismatch = 200*abs(up_ua - dn_ua)/(up_ua + dn_ua)
let mismatch_pct = vecmax(mismatch)

let up_0p3_ua = up_ua[0]
let up_0p6_ua = up_ua[1]
let up_0p9_ua = up_ua[2]
let dn_0p3_ua = dn_ua[0]
let dn_0p6_ua = dn_ua[1]
let dn_0p9_ua = dn_ua[2]
print up_0p3_ua up_0p6_ua up_0p9_ua
print dn_0p3_ua dn_0p6_ua dn_0p9_ua
print mismatch_pct
.endc

.end
