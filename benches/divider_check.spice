divider check, prescaler and counter at one corner
* ------------------------------------------------------------------ divider_check.spice
* Counts oscillator cycles per div period
* ------------------------------------------------------------------

* ------------------------------------------------------------------ corner
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27

.param supply   = 1.2
.param fosc     = 5.76e9
.param swallow  = 0
.param vswing   = 0.9
.param vcm      = 0.6
.param trelease = 2n
.csparam fosc = {fosc}

.include ../build/netlist/prescaler.spice
.include ../build/netlist/counter.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------ supplies
* Each cell gets its own source so its current can be read
vpre   vdd_pre   0 {supply}
vcnt   vdd_cnt   0 {supply}
vload  vdd_load  0 {supply}
vbench vdd_bench 0 {supply}

* Bias current stands in for the bias cell ib_cml output
ibias  vdd_bench ib 20u

* ------------------------------------------------------------------ tank
* Tank swing through 50 ohm a side
vtp src_p 0 sin({vcm} {vswing/4} {fosc} 0 0 0)
vtn src_n 0 sin({vcm} {-vswing/4} {fosc} 0 0 0)
rtp src_p inp 50
rtn src_n inn 50

* ------------------------------------------------------------------ controls
ven  en_src  0 {supply}
ren  en_src  en 1k
vs   s_src   0 {swallow*supply}
rs   s_src   s 1k
vrst rst_src 0 pulse(0 {supply} {trelease} 40p 40p 1 2)
rrst rst_src rstb 300

* ------------------------------------------------------------------ divider
xpre vdd_pre 0 ib inp inn mc en clk prescaler
xcnt vdd_cnt 0 clk s rstb mc div counter

* ------------------------------------------------------------------ div load
cdiv  div 0 10f
xload divb div vdd_load 0 sg13g2_inv_1

.control
set num_threads=1
option method=trap
tran 2p 40n 0 2p

* Oscillator cycles between successive div rising edges
let tosc = 1/fosc
meas tran rel  when v(rstb)=0.6 rise=1
meas tran t1 when v(div)=0.6 rise=1
meas tran t2 when v(div)=0.6 rise=2
meas tran t3 when v(div)=0.6 rise=3
meas tran t4 when v(div)=0.6 rise=4
meas tran t5 when v(div)=0.6 rise=5
meas tran t6 when v(div)=0.6 rise=6
meas tran t7 when v(div)=0.6 rise=7
let n1 = (t2 - t1) / tosc
let n2 = (t3 - t2) / tosc
let n3 = (t4 - t3) / tosc
let n4 = (t5 - t4) / tosc
let n5 = (t6 - t5) / tosc
let n6 = (t7 - t6) / tosc
let n_div   = (t7 - t2) / (5 * tosc)
let latency = (t1 - rel) / tosc
print n1 n2 n3 n4 n5 n6
print n_div latency

* Cycle-average supply currents over whole div periods
meas tran i_pre avg i(vpre) from=t2 to=t7
meas tran i_cnt avg i(vcnt) from=t2 to=t7
let ma_pre = -i_pre * 1e3
let ma_cnt = -i_cnt * 1e3
print ma_pre ma_cnt
.endc

.end
