v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {---------------------------------------------------------- loopfilter.sch
Passive loop filter with hold and preset} -40 -260 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 0 120 0 0 {name=R1 w=1u l=25.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 90 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 150 0 0 {name=l2 sig_type=std_logic lab=zero}
T {6.6 k, 6.8 k with the hold gate at mid swing} -40 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 120 0 0 {name=Mholdn l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 90 0 1 {name=l3 sig_type=std_logic lab=zero}
C {lab_pin.sym} 200 120 0 0 {name=l4 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 240 150 0 1 {name=l5 sig_type=std_logic lab=c1top}
C {lab_pin.sym} 240 120 0 1 {name=l6 sig_type=std_logic lab=vss}
T {hold gate, 60 to 270 ohm over the swing, 0.3 nA off} 180 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 120 0 0 {name=Mholdp l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 90 0 1 {name=l7 sig_type=std_logic lab=zero}
C {lab_pin.sym} 420 120 0 0 {name=l8 sig_type=std_logic lab=hold}
C {lab_pin.sym} 460 150 0 1 {name=l9 sig_type=std_logic lab=c1top}
C {lab_pin.sym} 460 120 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {hold gate, carries the top of the swing} 400 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 660 120 0 0 {name=C1 model=cap_cmim w=96.56u l=96.56u m=4 spiceprefix=X}
C {lab_pin.sym} 660 90 0 0 {name=l11 sig_type=std_logic lab=c1top}
C {lab_pin.sym} 660 150 0 0 {name=l12 sig_type=std_logic lab=vss}
T {56 pF in four plates} 620 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 880 120 0 0 {name=C2 model=cap_cmim w=38.25u l=38.25u m=1 spiceprefix=X}
C {lab_pin.sym} 880 90 0 0 {name=l13 sig_type=std_logic lab=in}
C {lab_pin.sym} 880 150 0 0 {name=l14 sig_type=std_logic lab=vss}
T {2.2 pF, second pole 10.6 MHz} 840 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 120 0 0 {name=R3 w=1u l=17.25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 90 0 0 {name=l15 sig_type=std_logic lab=in}
C {lab_pin.sym} 1100 150 0 0 {name=l16 sig_type=std_logic lab=out}
T {4.5 k, 4.7 k with the bypass gate} 1060 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 380 0 0 {name=C3 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 0 350 0 0 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 410 0 0 {name=l18 sig_type=std_logic lab=vss}
T {0.82 pF less the out node load} -40 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 380 0 0 {name=Rpresettop w=0.5u l=58.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 350 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 410 0 0 {name=l20 sig_type=std_logic lab=mid}
T {30 k, 20 uA divider} 180 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 380 0 0 {name=Rpresetbottom w=0.5u l=54.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 350 0 0 {name=l21 sig_type=std_logic lab=mid}
C {lab_pin.sym} 440 410 0 0 {name=l22 sig_type=std_logic lab=foot}
T {28 k with the foot switch, mid 0.58 V} 400 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 380 0 0 {name=Mpresetfoot l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 350 0 1 {name=l23 sig_type=std_logic lab=foot}
C {lab_pin.sym} 640 380 0 0 {name=l24 sig_type=std_logic lab=preset}
C {lab_pin.sym} 680 410 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 380 0 1 {name=l26 sig_type=std_logic lab=vss}
T {cuts the divider current outside preset} 620 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 380 0 0 {name=Mpresetin l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 350 0 1 {name=l27 sig_type=std_logic lab=mid}
C {lab_pin.sym} 860 380 0 0 {name=l28 sig_type=std_logic lab=preset}
C {lab_pin.sym} 900 410 0 1 {name=l29 sig_type=std_logic lab=in}
C {lab_pin.sym} 900 380 0 1 {name=l30 sig_type=std_logic lab=vss}
T {ties in to mid, leaks pA when off} 840 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 380 0 0 {name=Mpresetinp l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 350 0 1 {name=l31 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1080 380 0 0 {name=l32 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 1120 410 0 1 {name=l33 sig_type=std_logic lab=in}
C {lab_pin.sym} 1120 380 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {carries the tie where the NMOS is weak at slow and 105 C} 1060 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=Minvn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l35 sig_type=std_logic lab=presetb}
C {lab_pin.sym} -20 640 0 0 {name=l36 sig_type=std_logic lab=preset}
C {lab_pin.sym} 20 670 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 640 0 1 {name=l38 sig_type=std_logic lab=vss}
T {preset inverter} -40 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 640 0 0 {name=Minvp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 610 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 640 0 0 {name=l40 sig_type=std_logic lab=preset}
C {lab_pin.sym} 240 670 0 1 {name=l41 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 240 640 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {preset inverter} 180 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 640 0 0 {name=Cwirein model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 440 610 0 0 {name=l43 sig_type=std_logic lab=in}
C {lab_pin.sym} 440 670 0 0 {name=l44 sig_type=std_logic lab=vss}
T {pump output route} 400 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 660 640 0 0 {name=Cwirezero model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 660 610 0 0 {name=l45 sig_type=std_logic lab=zero}
C {lab_pin.sym} 660 670 0 0 {name=l46 sig_type=std_logic lab=vss}
T {R1 to hold gate} 620 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 640 0 0 {name=Cwirec1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 880 610 0 0 {name=l47 sig_type=std_logic lab=c1top}
C {lab_pin.sym} 880 670 0 0 {name=l48 sig_type=std_logic lab=vss}
T {across the C1 plates} 840 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 640 0 0 {name=Cwireout model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 610 0 0 {name=l49 sig_type=std_logic lab=out}
C {lab_pin.sym} 1100 670 0 0 {name=l50 sig_type=std_logic lab=vss}
T {to the adaptive section} 1060 690 0 0 0.2 0.2 {}
C {iopin.sym} 1500 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} 1500 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} 1500 -160 0 0 {name=p3 lab=in}
C {ipin.sym} 1500 -140 0 0 {name=p4 lab=hold}
C {ipin.sym} 1500 -120 0 0 {name=p5 lab=holdb}
C {ipin.sym} 1500 -100 0 0 {name=p6 lab=preset}
C {opin.sym} 1500 -80 0 0 {name=p7 lab=out}
