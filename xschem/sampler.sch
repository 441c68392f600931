v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
sampler.sch
Sense-amplifier flop for the offset sign
------------------------------------------------------------} -600 -700 0 0 0.5 0.5 {}
C {iopin.sym} -600 -280 0 1 {name=p1 lab=vdd}
C {iopin.sym} -600 320 0 1 {name=p2 lab=vss}
C {ipin.sym} -600 160 0 0 {name=p3 lab=clk}
C {ipin.sym} -600 40 0 0 {name=p4 lab=d}
C {opin.sym} 1280 -240 0 0 {name=p5 lab=q}
N -600 -280 -40 -280 {lab=vdd}
N -40 -280 200 -280 {lab=vdd}
N 200 -280 400 -280 {lab=vdd}
N 400 -280 640 -280 {lab=vdd}
N -600 320 300 320 {lab=vss}
N 300 320 600 320 {lab=vss}
N 600 320 780 320 {lab=vss}
T {input delay} -560 -250 0 0 0.4 0.4 {}
T {d is delayed by about the time the sense amplifier takes to
lock its decision, because a late d with full overdrive still
overturns the weak vref side until regeneration.} -560 -150 0 0 0.2 0.2 {}
N -600 40 -280 40 {lab=d}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -240 40 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
T {delay matches the sense amplifier aperture} -420 0 0 0 0.2 0.2 {}
N -200 40 -120 40 {lab=dlate}
N -120 40 -40 40 {lab=dlate}
N -40 40 160 40 {lab=dlate}
C {lab_pin.sym} -40 40 0 0 {name=l13 sig_type=std_logic lab=dlate}
C {sg13g2_pr/cap_cmim.sym} -120 70 0 0 {name=C6 model=cap_cmim w=2.8e-6 l=2.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -120 100 0 0 {name=l15 sig_type=std_logic lab=vss}
T {12 fF trims that delay} -110 112 0 0 0.2 0.2 {}
T {sense amplifier} 0 -360 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -200 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -200 0 0 {name=l45 sig_type=std_logic lab=clk}
C {lab_pin.sym} -40 -200 0 1 {name=l47 sig_type=std_logic lab=vdd}
N -40 -230 -40 -280 {lab=vdd}
T {output precharge} -120 -215 0 1 0.2 0.2 {}
N -40 -170 -40 -130 {lab=outa}
N -40 -130 120 -130 {lab=outa}
N 120 -130 200 -130 {lab=outa}
C {lab_pin.sym} 120 -130 0 0 {name=l36 sig_type=std_logic lab=outa}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -200 0 1 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -200 0 0 {name=l39 sig_type=std_logic lab=vdd}
N 200 -230 200 -280 {lab=vdd}
T {PMOS regeneration} 210 -270 0 0 0.2 0.2 {}
N 200 -170 200 -130 {lab=outa}
N 200 -130 200 -110 {lab=outa}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -80 0 1 {name=M4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -80 0 0 {name=l31 sig_type=std_logic lab=vss}
T {NMOS
regeneration} 250 -118 0 0 0.2 0.2 {}
N 240 -200 240 -150 {lab=outb}
N 240 -150 240 -80 {lab=outb}
N 240 -150 400 -150 {lab=outb}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -200 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -200 0 1 {name=l43 sig_type=std_logic lab=vdd}
N 400 -230 400 -280 {lab=vdd}
T {matches M6} 410 -270 0 0 0.2 0.2 {}
N 400 -170 400 -150 {lab=outb}
N 400 -150 400 -110 {lab=outb}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -80 0 0 {name=M5 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -80 0 1 {name=l35 sig_type=std_logic lab=vss}
T {matches M4} 270 -70 0 0 0.2 0.2 {}
N 360 -200 360 -130 {lab=outa}
N 360 -130 360 -80 {lab=outa}
N 360 -130 200 -130 {lab=outa}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -200 0 1 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -200 0 1 {name=l49 sig_type=std_logic lab=clk}
C {lab_pin.sym} 640 -200 0 0 {name=l51 sig_type=std_logic lab=vdd}
N 640 -230 640 -280 {lab=vdd}
T {matches M8} 730 -210 0 0 0.2 0.2 {}
N 640 -170 640 -150 {lab=outb}
N 640 -150 480 -150 {lab=outb}
N 480 -150 400 -150 {lab=outb}
C {lab_pin.sym} 480 -150 0 1 {name=l40 sig_type=std_logic lab=outb}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -50 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -50 0 0 {name=l53 sig_type=std_logic lab=clk}
C {lab_pin.sym} -40 -80 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 -50 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {internal precharge, clears memory} -120 -60 0 1 0.2 0.2 {}
N -40 -20 120 -20 {lab=nodea}
N 120 -20 200 -20 {lab=nodea}
C {lab_pin.sym} 120 -20 0 0 {name=l52 sig_type=std_logic lab=nodea}
N 200 -50 200 -20 {lab=nodea}
N 200 -20 200 10 {lab=nodea}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -50 0 1 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -50 0 1 {name=l57 sig_type=std_logic lab=clk}
C {lab_pin.sym} 640 -80 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -50 0 0 {name=l59 sig_type=std_logic lab=vdd}
T {matches M10} 730 -60 0 0 0.2 0.2 {}
N 640 -20 480 -20 {lab=nodeb}
N 480 -20 400 -20 {lab=nodeb}
C {lab_pin.sym} 480 -20 0 1 {name=l56 sig_type=std_logic lab=nodeb}
N 400 -50 400 -20 {lab=nodeb}
N 400 -20 400 10 {lab=nodeb}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 40 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 40 0 1 {name=l23 sig_type=std_logic lab=vss}
T {input pair, 4 um
for a fast decision} 40 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 40 0 1 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 40 0 0 {name=l27 sig_type=std_logic lab=vss}
T {matches M2} 450 55 0 0 0.2 0.2 {}
N 200 70 200 100 {lab=tail}
N 200 100 300 100 {lab=tail}
N 300 100 400 100 {lab=tail}
N 400 100 400 70 {lab=tail}
N 300 100 300 130 {lab=tail}
C {lab_pin.sym} 300 100 0 1 {name=l16 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 160 0 0 {name=M1 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 160 0 1 {name=l19 sig_type=std_logic lab=vss}
N -600 160 260 160 {lab=clk}
N 300 190 300 320 {lab=vss}
T {clocked tail, fast turn-on} 370 150 0 0 0.2 0.2 {}
T {threshold} 700 -160 0 0 0.4 0.4 {}
N 440 40 520 40 {lab=vref}
N 520 40 600 40 {lab=vref}
N 600 40 780 40 {lab=vref}
C {lab_pin.sym} 520 40 0 0 {name=l25 sig_type=std_logic lab=vref}
C {sg13g2_pr/cap_cmim.sym} 600 70 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
N 600 100 600 320 {lab=vss}
T {0.1 pF soaks up kickback} 610 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 -10 0 0 {name=R1 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -40 0 0 {name=l6 sig_type=std_logic lab=vdd}
T {40 k, 15 uA through the divider} 790 -115 0 0 0.2 0.2 {}
N 780 20 780 40 {lab=vref}
N 780 40 780 70 {lab=vref}
C {sg13g2_pr/rppd.sym} 780 100 0 0 {name=R2 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 780 130 780 320 {lab=vss}
T {40 k, d is compared with vdd/2} 790 160 0 0 0.2 0.2 {}
T {hold latch} 920 -400 0 0 0.4 0.4 {}
T {outa falls when d is above vref, which sets q.} 920 -360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1040 -240 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 980 -260 0 0 {name=l60 sig_type=std_logic lab=outa}
T {SR latch holds q through precharge} 1150 -290 0 0 0.2 0.2 {}
N 1100 -240 1140 -240 {lab=q}
N 1140 -240 1280 -240 {lab=q}
N 1140 -240 1140 -40 {lab=q}
N 1140 -40 960 -40 {lab=q}
N 960 -40 960 -80 {lab=q}
N 960 -80 980 -80 {lab=q}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1040 -100 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 980 -120 0 0 {name=l63 sig_type=std_logic lab=outb}
T {other half of the latch} 1000 -20 0 0 0.2 0.2 {}
N 1100 -100 1120 -100 {lab=qb}
N 1120 -100 1120 -160 {lab=qb}
N 1120 -160 960 -160 {lab=qb}
N 960 -160 960 -220 {lab=qb}
N 960 -220 980 -220 {lab=qb}
C {lab_pin.sym} 1120 -100 0 1 {name=l65 sig_type=std_logic lab=qb}
T {wire loads} -560 420 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} -400 560 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -400 530 0 0 {name=l66 sig_type=std_logic lab=outa}
C {lab_pin.sym} -400 590 0 0 {name=l67 sig_type=std_logic lab=vss}
T {wire estimate} -370 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -200 560 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -200 530 0 0 {name=l68 sig_type=std_logic lab=outb}
C {lab_pin.sym} -200 590 0 0 {name=l69 sig_type=std_logic lab=vss}
T {wire estimate} -170 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 560 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 530 0 0 {name=l70 sig_type=std_logic lab=tail}
C {lab_pin.sym} 0 590 0 0 {name=l71 sig_type=std_logic lab=vss}
T {wire estimate} 30 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 560 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 530 0 0 {name=l72 sig_type=std_logic lab=q}
C {lab_pin.sym} 200 590 0 0 {name=l73 sig_type=std_logic lab=vss}
T {to the logic} 230 510 0 0 0.2 0.2 {}
