* SOLAF loop filter and adaptive section response

* ------------------------------------------------------------------ filter_ac.spice
* Filter impedance, third pole and adaptive pole

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/loopfilter.spice
.include ../build/netlist/adaptive.spice
.include ../build/netlist/vco.spice
.include ../spice/coil.spice

.param supply = 1.2
.param vlock  = 0.6
.temp 27

* ------------------------------------------------------------------ supplies and controls
vdd      vdd      0        {supply}
vss      vss      0        0
ibias    vdd      ib       20u
vengage  engsrc   vss      0
vengageb engbsrc  vss      {supply}
rengage  engsrc   engage   1k
rengageb engbsrc  engageb  1k
ven      ensrc    vss      {supply}
ren      ensrc    en       1k
vhold    hold     vss      0
vholdb   holdb    vss      {supply}
vpreset  preset   vss      0

* ------------------------------------------------------------------ pump and filter
* The 10 M resistor fixes the lock voltage against switch leakage and stays far above
* the filter impedance from 10 kHz up.
ipump    vss      in       dc 0 ac 1
vset     set      vss      {vlock}
rset     set      in       10meg
xfilter  vdd vss in hold holdb preset out loopfilter
xadapt   vdd vss ib out engage engageb en vtune adaptive
* oscillator held off so its varactors load vtune at their small-signal bias
ivco     vdd      ibvco    20u
xvco     vdd vss ibvco vss vtune vss vss vss vss tp tn vco
xcoil    tp tn vss coil

* ------------------------------------------------------------------ preset and hold copies
* Two further filters, each with its own supply, check the preset divider and the C1 hold.
vddpreset vddp    0        {supply}
vpreset2 pset     vss      pulse(0 {supply} 0.5u 50p 50p 4u 10u)
rpreset2 pset     preset2  1k
xpreset  vddp vss inp vss vddp preset2 outp loopfilter

vddhold  vddh     0        {supply}
vsource  srch     vss      pwl(0 0.6 3u 0.6 3.1u 0.2)
rsource  srch     inh      1k
vhold2   hsrc     vss      pulse(0 {supply} 2u 50p 50p 30u 60u)
vholdb2  hbsrc    vss      pulse({supply} 0 2u 50p 50p 30u 60u)
rhold2   hsrc     hold2    1k
rholdb2  hbsrc    holdb2   1k
xhold    vddh vss inh hold2 holdb2 vss outh loopfilter

.control
set num_threads=1
op
let supply_now = v(vdd)
set supply_now = $&supply_now

* ------------------------------------------------------------------ bypassed
ac dec 50 1k 10g
let third     = db(v(vtune) / v(in))
meas ac third_pole_hz  when third=-3
let third_pole_mhz     = third_pole_hz / 1e6

* The admittance over j omega is C2 plus two relaxations, R1 with C1 and R3 with C3
* and its load. Each loss peak gives one time constant and its capacitance.
let ceff      = 1 / (v(in) * j(2 * pi * frequency))
let loss      = -imag(ceff)
let slope     = deriv(loss)
let cstore    = real(ceff)
meas ac loss_zero      max loss    from=10k  to=3meg
meas ac f_zero         when slope=0 fall=1 from=10k to=3meg
meas ac c_total        find cstore at=1k
let tau1      = 1 / (2 * pi * f_zero)
let c1        = 2 * loss_zero
let x1        = 2 * pi * frequency * tau1
let loss3     = loss - c1 * x1 / (1 + x1 * x1)
let slope3    = deriv(loss3)
meas ac loss_third     max loss3   from=3meg to=1g
meas ac f_third        when slope3=0 fall=1 from=3meg to=1g
let tau3      = 1 / (2 * pi * f_third)
let c3        = 2 * loss_third
let c2        = c_total - c1 - c3
let qa        = c2 * tau1 * tau3
let qb        = c2 * (tau1 + tau3) + c1 * tau3 + c3 * tau1
let qc        = c1 + c2 + c3
let root      = sqrt(qb * qb - 4 * qa * qc)
let zero_khz            = f_zero / 1e3
let second_pole_mhz     = (qb - root) / (2 * qa) / (2 * pi * 1e6)
let upper_pole_mhz      = (qb + root) / (2 * qa) / (2 * pi * 1e6)
let c1_pf               = c1 * 1e12
let c2_pf               = c2 * 1e12
let r1_k                = tau1 / c1 / 1e3
print zero_khz second_pole_mhz upper_pole_mhz third_pole_mhz
print c1_pf c2_pf r1_k

* ------------------------------------------------------------------ engaged
alter vengage  dc = $supply_now
alter vengageb dc = 0
ac dec 50 1k 10g
let adaptive  = db(v(vtune) / v(out))
let buffer    = db(v(xadapt.drive) / v(out))
let third     = db(v(out) / v(in))
meas ac adaptive_pole_hz     when adaptive=-3
meas ac buffer_pole_hz       when buffer=-3
meas ac third_engaged_hz     when third=-3
let adaptive_pole_mhz        = adaptive_pole_hz / 1e6
let buffer_pole_mhz          = buffer_pole_hz / 1e6
let third_pole_engaged_mhz   = third_engaged_hz / 1e6
print adaptive_pole_mhz buffer_pole_mhz third_pole_engaged_mhz

* ------------------------------------------------------------------ preset and hold
tran 1n 20u 0 1n
meas tran preset_v       find v(inp) at=4u
meas tran preset_start   find v(inp) at=0.5u
meas tran preset_ua      avg  i(vddpreset) from=3u to=4u
meas tran idle_ua        avg  i(vddpreset) from=6u to=8u
let preset_error      = abs(v(inp) - preset_v)
meas tran preset_near    when preset_error=0.005 fall=1 td=0.5u
meas tran c1_before      find v(xhold.c1top) at=1.9u
meas tran c1_held        find v(xhold.c1top) at=2.5u
meas tran c1_early       find v(xhold.c1top) at=4u
meas tran c1_late        find v(xhold.c1top) at=20u
let preset_settle_ns = (preset_near - 0.5u) * 1e9
let preset_ua        = -1e6 * preset_ua
let idle_na          = -1e9 * idle_ua
let hold_step_mv     = 1000 * (c1_held - c1_before)
let hold_leak_pa     = 1e12 * 56p * (c1_early - c1_late) / 16u
print preset_v preset_settle_ns preset_ua idle_na hold_step_mv hold_leak_pa
.endc
.end
