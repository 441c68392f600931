* SOLAF PFD reset overlap on the pump's switch-gate drivers

* ------------------------------------------------------------------ pfd.spice
* PFD alone: reset overlap for coincident edges

* Models, cells and {vdd} come from signoff.

.param tper = 5.2083n
.param tpw  = {tper/2 - 40p}

* ------------------------------------------------------------------ supplies
vdd     vdd     0  {vdd}
vlogic  vddl    0  {vdd}
vss     vss     0  0

* ------------------------------------------------------------------ clocks
* ref and div rise together at 1 ns and every period after, through 200 ohm and two kit
* inverters each.
vrefsrc refsrc  0  pulse(0 {vdd} 1n 40p 40p {tpw} {tper})
vdivsrc divsrc  0  pulse(0 {vdd} 1n 40p 40p {tpw} {tper})
rref    refsrc  refin   200
rdiv    divsrc  divin   200
xinvref refmid  refin   vddl vss sg13g2_inv_4
xbufref ref     refmid  vddl vss sg13g2_inv_4
xinvdiv divmid  divin   vddl vss sg13g2_inv_4
xbufdiv div     divmid  vddl vss sg13g2_inv_4

* ------------------------------------------------------------------ standby release
* rstb holds both flops in reset until 0.5 ns, as after standby.
vrstbsrc rstbsrc 0  pwl(0 0 0.5n 0 0.55n {vdd})
rrstb   rstbsrc rstb    1k

* ------------------------------------------------------------------ device under test
xdut    vdd vss ref div rstb up upb dn dnb pfd

* ------------------------------------------------------------------ pump's gate drivers
* The first gates of the pump's switch drivers with en high, each followed by its second stage.
ven     enh     0  {vdd}
ren     enh     en      1k
renb    vss     enb     1k
xupon   uponx   up      en      vddl vss sg13g2_nand2_1
xupoff  upoffx  upb     enb     vddl vss sg13g2_nor2_2
xdnoff  dnoffx  dn      en      vddl vss sg13g2_nand2_1
xdnon   dnonx   dnb     enb     vddl vss sg13g2_nor2_2
xuponb  uponb   uponx   vddl vss sg13g2_inv_4
xupoffb upoffb  upoffx  vddl vss sg13g2_inv_2
xdnoffb dnoffb  dnoffx  vddl vss sg13g2_inv_2
xdnonb  dnonb   dnonx   vddl vss sg13g2_inv_2

.control
set num_threads=1
option method=trap

* ------------------------------------------------------------------ transient
* The third pair of edges (11.42 ns) is measured, two cycles after the release.
tran 1p 14n 0 2p
let supply = -1
meas tran supply find v(vdd) at=10n
let half = supply/2
set half = "$&half"
let tedge = -1
let uprise = -1
let upfall = -1
let dnrise = -1
let dnfall = -1
meas tran tedge  when v(ref)=$half rise=3
meas tran uprise when v(up)=$half rise=1 from=10.5n
meas tran upfall when v(up)=$half fall=1 from=10.5n
meas tran dnrise when v(dn)=$half rise=1 from=10.5n
meas tran dnfall when v(dn)=$half fall=1 from=10.5n

* ------------------------------------------------------------------ overlap
let missing = 0
foreach edge supply tedge uprise upfall dnrise dnfall
  if $edge < 0
    echo "pfd: measure $edge not found"
    let missing = missing + 1
  end
end
if missing > 0
  echo "pfd: $&missing measures missing, no overlap"
  quit 1
end

let laston   = (uprise + dnrise + abs(uprise - dnrise))/2
let firstoff = (upfall + dnfall - abs(upfall - dnfall))/2
let overlap_ps  = (firstoff - laston)*1e12
let up_width_ps = (upfall - uprise)*1e12
let dn_width_ps = (dnfall - dnrise)*1e12
let delay_ps    = (laston - tedge)*1e12
print overlap_ps
print up_width_ps dn_width_ps delay_ps
.endc

.end
