v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
sampler.sch
Sense-amplifier flop for the offset sign
------------------------------------------------------------} -300 -800 0 0 0.5 0.5 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=d}
C {opin.sym} -300 -280 0 0 {name=p5 lab=q}
T {threshold} 0 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 100 -400 0 0 {name=R1 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -430 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -370 0 0 {name=l7 sig_type=std_logic lab=vref}
T {40 k, 15 uA through the divider} 150 -450 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 -250 0 0 {name=R2 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -280 0 0 {name=l8 sig_type=std_logic lab=vref}
C {lab_pin.sym} 100 -220 0 0 {name=l9 sig_type=std_logic lab=vss}
T {40 k, d is compared with vdd/2} 150 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 0 {name=l10 sig_type=std_logic lab=vref}
C {lab_pin.sym} 400 -270 0 0 {name=l11 sig_type=std_logic lab=vss}
T {0.1 pF soaks up kickback} 450 -350 0 0 0.25 0.25 {}
T {input delay} 700 -520 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 800 -400 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 760 -400 2 0 {name=l12 sig_type=std_logic lab=d}
C {lab_pin.sym} 840 -400 0 0 {name=l13 sig_type=std_logic lab=dlate}
T {delay matches the sense amplifier aperture} 850 -450 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -400 0 0 {name=C6 model=cap_cmim w=2.8e-6 l=2.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -430 0 0 {name=l14 sig_type=std_logic lab=dlate}
C {lab_pin.sym} 1100 -370 0 0 {name=l15 sig_type=std_logic lab=vss}
T {12 fF trims that delay} 1150 -450 0 0 0.25 0.25 {}
T {d is delayed by about the time the sense amplifier takes to lock its decision, because a
late d with full overdrive still overturns the weak vref side until regeneration.} 1000 -460 0 0 0.25 0.25 {}
T {sense amplifier} 0 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M1 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l16 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 500 2 0 {name=l17 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 530 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 500 0 0 {name=l19 sig_type=std_logic lab=vss}
T {clocked tail, fast turn-on} 450 450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 300 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 270 0 0 {name=l20 sig_type=std_logic lab=nodea}
C {lab_pin.sym} 230 300 2 0 {name=l21 sig_type=std_logic lab=dlate}
C {lab_pin.sym} 270 330 0 0 {name=l22 sig_type=std_logic lab=tail}
C {lab_pin.sym} 270 300 0 0 {name=l23 sig_type=std_logic lab=vss}
T {input pair, 4 um for a fast decision} 300 250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 300 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 270 0 0 {name=l24 sig_type=std_logic lab=nodeb}
C {lab_pin.sym} 530 300 2 0 {name=l25 sig_type=std_logic lab=vref}
C {lab_pin.sym} 570 330 0 0 {name=l26 sig_type=std_logic lab=tail}
C {lab_pin.sym} 570 300 0 0 {name=l27 sig_type=std_logic lab=vss}
T {matches M2} 600 250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 100 0 0 {name=M4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 70 0 0 {name=l28 sig_type=std_logic lab=outa}
C {lab_pin.sym} 230 100 2 0 {name=l29 sig_type=std_logic lab=outb}
C {lab_pin.sym} 270 130 0 0 {name=l30 sig_type=std_logic lab=nodea}
C {lab_pin.sym} 270 100 0 0 {name=l31 sig_type=std_logic lab=vss}
T {NMOS regeneration} 300 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 100 0 0 {name=M5 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 70 0 0 {name=l32 sig_type=std_logic lab=outb}
C {lab_pin.sym} 530 100 2 0 {name=l33 sig_type=std_logic lab=outa}
C {lab_pin.sym} 570 130 0 0 {name=l34 sig_type=std_logic lab=nodeb}
C {lab_pin.sym} 570 100 0 0 {name=l35 sig_type=std_logic lab=vss}
T {matches M4} 600 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -50 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -20 0 0 {name=l36 sig_type=std_logic lab=outa}
C {lab_pin.sym} 230 -50 2 0 {name=l37 sig_type=std_logic lab=outb}
C {lab_pin.sym} 270 -80 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 -50 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {PMOS regeneration} 300 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -50 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -20 0 0 {name=l40 sig_type=std_logic lab=outb}
C {lab_pin.sym} 530 -50 2 0 {name=l41 sig_type=std_logic lab=outa}
C {lab_pin.sym} 570 -80 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 570 -50 0 0 {name=l43 sig_type=std_logic lab=vdd}
T {matches M6} 600 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -50 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -20 0 0 {name=l44 sig_type=std_logic lab=outa}
C {lab_pin.sym} 830 -50 2 0 {name=l45 sig_type=std_logic lab=clk}
C {lab_pin.sym} 870 -80 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 870 -50 0 0 {name=l47 sig_type=std_logic lab=vdd}
T {output precharge} 900 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -50 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 -20 0 0 {name=l48 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1130 -50 2 0 {name=l49 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1170 -80 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1170 -50 0 0 {name=l51 sig_type=std_logic lab=vdd}
T {matches M8} 1200 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 200 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 230 0 0 {name=l52 sig_type=std_logic lab=nodea}
C {lab_pin.sym} 830 200 2 0 {name=l53 sig_type=std_logic lab=clk}
C {lab_pin.sym} 870 170 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 870 200 0 0 {name=l55 sig_type=std_logic lab=vdd}
T {internal precharge, clears memory} 900 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 200 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 230 0 0 {name=l56 sig_type=std_logic lab=nodeb}
C {lab_pin.sym} 1130 200 2 0 {name=l57 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1170 170 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1170 200 0 0 {name=l59 sig_type=std_logic lab=vdd}
T {matches M10} 1200 150 0 0 0.25 0.25 {}
T {hold latch} 1500 -100 0 0 0.4 0.4 {}
T {outa falls when d is above vref, which sets q.} 1500 -60 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 50 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1540 30 2 0 {name=l60 sig_type=std_logic lab=outa}
C {lab_pin.sym} 1540 70 2 0 {name=l61 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1660 50 0 0 {name=l62 sig_type=std_logic lab=q}
T {SR latch holds q through precharge} 1650 0 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 250 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1540 230 2 0 {name=l63 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1540 270 2 0 {name=l64 sig_type=std_logic lab=q}
C {lab_pin.sym} 1660 250 0 0 {name=l65 sig_type=std_logic lab=qb}
T {other half of the latch} 1650 200 0 0 0.25 0.25 {}
T {wire loads} 0 750 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 100 900 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 100 870 0 0 {name=l66 sig_type=std_logic lab=outa}
C {lab_pin.sym} 100 930 0 0 {name=l67 sig_type=std_logic lab=vss}
T {wire estimate} 150 850 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 250 900 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 250 870 0 0 {name=l68 sig_type=std_logic lab=outb}
C {lab_pin.sym} 250 930 0 0 {name=l69 sig_type=std_logic lab=vss}
T {wire estimate} 300 850 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 400 900 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l70 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 930 0 0 {name=l71 sig_type=std_logic lab=vss}
T {wire estimate} 450 850 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 550 900 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 550 870 0 0 {name=l72 sig_type=std_logic lab=q}
C {lab_pin.sym} 550 930 0 0 {name=l73 sig_type=std_logic lab=vss}
T {to the logic} 600 850 0 0 0.25 0.25 {}
