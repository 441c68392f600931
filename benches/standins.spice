* ------------------------------------------------------------------ standins.spice
* Behavioural stand-ins for the leaf cells, bench use only
*
* Each subcircuit has the port list of the cell it replaces, so spice/solaf_top.spice
* runs with any mix of these and the transistor netlists. None of it is product.

* ------------------------------------------------------------------ bias
.subckt bias vdd vss ib_cp ib_buf ib_vco ib_cml ib_out
icp  vdd ib_cp  20u
ibuf vdd ib_buf 20u
ivco vdd ib_vco 20u
icml vdd ib_cml 20u
iout vdd ib_out 20u
.ends bias

* ------------------------------------------------------------------ pfd
* tri-state detector, reset 200 ps after both outputs rise or while rstb is low
.subckt pfd vdd vss ref div rstb up upb dn dnb
aref  [ref div rstb] [dref ddiv drstb] tolog
aupff one dref zero clear upq upqb dff
adnff one ddiv zero clear dnq dnqb dff
aand  [upq dnq] both and2
adel  both rstd delay
aclr  [rstd ~drstb] clear or2
aone  one tie
azero zero untie
aout  [upq upqb dnq dnqb] [up upb dn dnb] toana
.model tolog adc_bridge(in_low=0.5 in_high=0.7)
.model toana dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model dff   d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
.model and2  d_and(rise_delay=20p fall_delay=20p)
.model or2   d_or(rise_delay=20p fall_delay=20p)
.model delay d_buffer(rise_delay=160p fall_delay=20p)
.model tie   d_pullup
.model untie d_pulldown
.ends pfd

* ------------------------------------------------------------------ cp
* 400 uA up and down, gated by en
.subckt cp vdd vss ib up upb dn dnb en trim3 trim2 trim1 trim0 gain1 gain0 out
rib ib vss 10k
bpump vdd out i = 400u * (v(en) > 0.6) * ((v(up) > 0.6) - (v(dn) > 0.6))
.ends cp

* ------------------------------------------------------------------ sampler
.subckt sampler vdd vss clk d q
ain  [clk d] [dclk dd] tolog
aff  dd dclk zero zero dq dqb dff
azero zero untie
aout [dq] [q] toana
.model tolog adc_bridge(in_low=0.5 in_high=0.7)
.model toana dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model dff   d_dff(clk_delay=20p)
.model untie d_pulldown
.ends sampler

* ------------------------------------------------------------------ loopfilter
.subckt loopfilter vdd vss in hold holdb preset out
r1  in  c1top 6.8k
c1  c1top vss 56p
c2  in  vss 2.2p
r3  in  out 4.7k
c3  out vss 0.82p
.ends loopfilter

* ------------------------------------------------------------------ adaptive
* engaged only: buffer, R4 and C4 on vtune
.subckt adaptive vdd vss ib in engage engageb en vtune
ebuf buffered vss in vss 1
r4   buffered vtune 2k
c4   vtune vss 2.4p
.ends adaptive

* ------------------------------------------------------------------ vco
* phase accumulator in cycles; 140 MHz/V, 45 MHz a band code, 0.3 pF on vtune
.subckt vco vdd vss ib en vtune band3 band2 band1 band0 tp tn
cvar vtune vss 0.3p
bcode code vss v = (v(band3) > 0.6) * 8 + (v(band2) > 0.6) * 4 + (v(band1) > 0.6) * 2 + (v(band0) > 0.6)
bfreq phase vss i = -(6.11e9 - 45e6 * v(code) + 140e6 * (v(vtune) - 0.575)) * 1e-12 * (time > 0)
cphase phase vss 1p
rphase phase vss 1e15
btp vss tp i = (0.6 + 0.4 * sin(6.283185307 * v(phase))) / 20
btn vss tn i = (0.6 - 0.4 * sin(6.283185307 * v(phase))) / 20
rtp tp vss 20
rtn tn vss 20
* nodes that the tuning bench reads for the settled bias
rtail tail vss 1k
rnbias nbias vss 1k
.ends vco

* ------------------------------------------------------------------ prescaler
* passes the tank on as a CMOS clock; the counter stand-in does the whole division
.subckt prescaler vdd vss ib inp inn mc en out
bout out vss v = 0.6 + 0.6 * tanh(20 * (v(inp) - v(inn)))
.ends prescaler

* ------------------------------------------------------------------ counter
* divides the tank clock by 30 + s after reset; div rises on the first tank edge
.subckt counter vdd vss clk s rstb mc div
aclk  [clk rstb s] [dclk drst ds] tolog
agate [dclk drst] gated and2
acnt  gated dcnt count
aout  [dcnt] [div] toana
rmc   mc vss 1meg
.model tolog adc_bridge(in_low=0.5 in_high=0.7)
.model toana dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model and2  d_and(rise_delay=5p fall_delay=5p)
.model count d_fdiv(div_factor=30 high_cycles=15 i_count=29 rise_delay=10p fall_delay=10p)
.ends counter

* ------------------------------------------------------------------ outbuf
.subckt outbuf vdd vss ib inp inn en outp outn
eoutp outp vss inp vss 1
eoutn outn vss inn vss 1
.ends outbuf
