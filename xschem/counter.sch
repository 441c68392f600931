v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
counter.sch
TSPC pulse-swallow counter, P 15, S 0 or 1
--------------------------------------------------------} -400 -800 0 0 0.5 0.5 {}
C {iopin.sym} -400 -450 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 -420 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 -250 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 1350 0 0 {name=p4 lab=s}
C {ipin.sym} -400 1850 0 0 {name=p5 lab=rstb}
C {opin.sym} 5300 1350 0 0 {name=p6 lab=mc}
C {opin.sym} 5300 650 0 0 {name=p7 lab=div}
T {---- divide by 3 at the prescaler rate ----} -100 -340 0 0 0.4 0.4 {}
T {flop A} 540 -230 0 0 0.3 0.3 {}
N -140 -50 -80 -50 {lab=b}
C {lab_pin.sym} -140 -50 0 0 {name=l1 sig_type=std_logic lab=b}
N -80 -150 -80 -50 {lab=b}
N -80 -50 -80 50 {lab=b}
N -80 -150 -20 -150 {lab=b}
N -80 50 -20 50 {lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MAP0 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -150 0 1 {name=l3 sig_type=std_logic lab=vdd}
T {charges x within
clock low, 3.5 GHz} 95 -162 0 0 0.2 0.2 {}
N 20 -120 20 -100 {lab=uA}
N 20 -100 20 -80 {lab=uA}
C {lab_pin.sym} 20 -100 0 0 {name=l4 sig_type=std_logic lab=uA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=MAK1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -50 0 0 {name=l5 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -50 0 1 {name=l6 sig_type=std_logic lab=vdd}
T {charges x within
clock low, 3.5 GHz} 95 -62 0 0 0.2 0.2 {}
N 20 -20 20 0 {lab=xA}
N 20 0 20 20 {lab=xA}
N 20 0 520 0 {lab=xA}
N 520 0 560 0 {lab=xA}
C {lab_pin.sym} 520 0 0 0 {name=l7 sig_type=std_logic lab=xA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MAN0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 80 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 50 0 1 {name=l9 sig_type=std_logic lab=vss}
T {discharges x,
2.9 GHz} 95 38 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -100 0 0 {name=MAK2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -100 0 0 {name=l10 sig_type=std_logic lab=clk}
C {lab_pin.sym} 600 -130 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {restores y within clock
low, 1.6 u for the larger
output stage} 675 -112 0 0 0.2 0.2 {}
N 600 -70 600 -50 {lab=yA}
N 600 -50 600 -30 {lab=yA}
N 600 -50 760 -50 {lab=yA}
N 760 -50 820 -50 {lab=yA}
C {lab_pin.sym} 760 -50 0 0 {name=l13 sig_type=std_logic lab=yA}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 0 0 0 {name=MAE2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {discharges y early
in clock high, 1.2 u} 675 -12 0 0 0.2 0.2 {}
N 600 30 600 50 {lab=nA}
N 600 50 600 70 {lab=nA}
C {lab_pin.sym} 600 50 0 0 {name=l15 sig_type=std_logic lab=nA}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 100 0 0 {name=MAK3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 100 0 0 {name=l16 sig_type=std_logic lab=clk}
C {lab_pin.sym} 600 130 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 100 0 1 {name=l18 sig_type=std_logic lab=vss}
T {discharges y early
in clock high, 1.2 u} 675 88 0 0 0.2 0.2 {}
N 820 -100 820 -50 {lab=yA}
N 820 -50 820 100 {lab=yA}
N 820 -100 880 -100 {lab=yA}
N 820 100 880 100 {lab=yA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MAO1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -100 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {drives the next flop
and gates, full swing
within a half cycle} 995 -112 0 0 0.2 0.2 {}
N 920 -70 920 -50 {lab=a}
N 920 -50 920 -30 {lab=a}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MAK4 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l21 sig_type=std_logic lab=clk}
C {lab_pin.sym} 920 0 0 1 {name=l22 sig_type=std_logic lab=vss}
T {drives the next
flop and gates, 1.6 u} 995 -12 0 0 0.2 0.2 {}
N 920 30 920 50 {lab=fA}
N 920 50 920 70 {lab=fA}
C {lab_pin.sym} 920 50 0 0 {name=l23 sig_type=std_logic lab=fA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MAO2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l25 sig_type=std_logic lab=vss}
T {drives the next
flop and gates, 1.6 u} 995 88 0 0 0.2 0.2 {}
N 920 -50 1160 -50 {lab=a}
N 1160 -50 1240 -50 {lab=a}
C {lab_pin.sym} 1160 -50 0 0 {name=l26 sig_type=std_logic lab=a}
N 1240 -100 1240 -50 {lab=a}
N 1240 -50 1240 0 {lab=a}
N 1240 -100 1280 -100 {lab=a}
N 1240 0 1280 0 {lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=MAIP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -100 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {a complement, clocks
the divide by 5} 1395 -112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MAIN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l30 sig_type=std_logic lab=vss}
T {a complement, clocks
the divide by 5} 1395 -12 0 0 0.2 0.2 {}
N 1320 -70 1320 -50 {lab=ab}
N 1320 -50 1320 -30 {lab=ab}
N 1320 -50 1560 -50 {lab=ab}
N 1560 -50 1660 -50 {lab=ab}
N 1660 -50 1720 -50 {lab=ab}
C {lab_pin.sym} 1660 -50 0 0 {name=l31 sig_type=std_logic lab=ab}
N 1560 -50 1560 -10 {lab=ab}
C {sg13g2_pr/cap_cpara.sym} 1560 20 0 0 {name=CAB model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1560 50 0 0 {name=l32 sig_type=std_logic lab=vss}
T {wire to five flops} 1520 70 0 0 0.2 0.2 {}
T {flop B} 2340 -230 0 0 0.3 0.3 {}
N 1720 -150 1720 -50 {lab=ab}
N 1720 -50 1720 50 {lab=ab}
N 1720 -150 1780 -150 {lab=ab}
N 1720 50 1780 50 {lab=ab}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -150 0 0 {name=MBP0 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -180 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -150 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {charges x within
clock low, 3.5 GHz} 1895 -162 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -150 0 0 {name=MBP1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -150 0 0 {name=l35 sig_type=std_logic lab=b}
C {lab_pin.sym} 2120 -180 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -150 0 1 {name=l37 sig_type=std_logic lab=vdd}
T {charges x within
clock low, 3.5 GHz} 2195 -162 0 0 0.2 0.2 {}
N 1820 -120 1820 -100 {lab=uB}
N 1820 -100 1820 -80 {lab=uB}
N 2120 -120 2120 -100 {lab=uB}
N 2120 -100 1820 -100 {lab=uB}
C {lab_pin.sym} 1820 -100 0 0 {name=l38 sig_type=std_logic lab=uB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -50 0 0 {name=MBK1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -50 0 0 {name=l39 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1820 -50 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {charges x within
clock low, 3.5 GHz} 1895 -62 0 0 0.2 0.2 {}
N 1820 -20 1820 0 {lab=xB}
N 1820 0 1820 20 {lab=xB}
N 1820 0 2320 0 {lab=xB}
N 2320 0 2360 0 {lab=xB}
C {lab_pin.sym} 2320 0 0 0 {name=l41 sig_type=std_logic lab=xB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 50 0 0 {name=MBN0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 50 0 1 {name=l42 sig_type=std_logic lab=vss}
T {discharges x,
2.9 GHz} 1895 38 0 0 0.2 0.2 {}
N 1820 80 1820 100 {lab=sxB}
N 1820 100 1820 120 {lab=sxB}
C {lab_pin.sym} 1820 100 0 0 {name=l43 sig_type=std_logic lab=sxB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 150 0 0 {name=MBN1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 150 0 0 {name=l44 sig_type=std_logic lab=b}
C {lab_pin.sym} 1820 180 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 150 0 1 {name=l46 sig_type=std_logic lab=vss}
T {discharges x,
2.9 GHz} 1895 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -100 0 0 {name=MBK2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 -100 0 0 {name=l47 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2400 -130 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 -100 0 1 {name=l49 sig_type=std_logic lab=vdd}
T {restores y within clock
low, 1.6 u for the larger
output stage} 2475 -112 0 0 0.2 0.2 {}
N 2400 -70 2400 -50 {lab=yB}
N 2400 -50 2400 -30 {lab=yB}
N 2400 -50 2560 -50 {lab=yB}
N 2560 -50 2620 -50 {lab=yB}
C {lab_pin.sym} 2560 -50 0 0 {name=l50 sig_type=std_logic lab=yB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 0 0 0 {name=MBE2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 0 0 1 {name=l51 sig_type=std_logic lab=vss}
T {discharges y early
in clock high, 1.2 u} 2475 -12 0 0 0.2 0.2 {}
N 2400 30 2400 50 {lab=nB}
N 2400 50 2400 70 {lab=nB}
C {lab_pin.sym} 2400 50 0 0 {name=l52 sig_type=std_logic lab=nB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 100 0 0 {name=MBK3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 100 0 0 {name=l53 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2400 130 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 100 0 1 {name=l55 sig_type=std_logic lab=vss}
T {discharges y early
in clock high, 1.2 u} 2475 88 0 0 0.2 0.2 {}
N 2620 -100 2620 -50 {lab=yB}
N 2620 -50 2620 100 {lab=yB}
N 2620 -100 2680 -100 {lab=yB}
N 2620 100 2680 100 {lab=yB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -100 0 0 {name=MBO1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -130 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 -100 0 1 {name=l57 sig_type=std_logic lab=vdd}
T {b drives flops A, B and M,
2 u gives full swing within
a half cycle} 2795 -112 0 0 0.2 0.2 {}
N 2720 -70 2720 -50 {lab=b}
N 2720 -50 2720 -30 {lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=MBK4 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 0 0 0 {name=l58 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2720 0 0 1 {name=l59 sig_type=std_logic lab=vss}
T {drives the next
flop and gates, 1.6 u} 2795 -12 0 0 0.2 0.2 {}
N 2720 30 2720 50 {lab=fB}
N 2720 50 2720 70 {lab=fB}
C {lab_pin.sym} 2720 50 0 0 {name=l60 sig_type=std_logic lab=fB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 100 0 0 {name=MBO2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 130 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 100 0 1 {name=l62 sig_type=std_logic lab=vss}
T {drives the next
flop and gates, 1.6 u} 2795 88 0 0 0.2 0.2 {}
N 2720 -50 3000 -50 {lab=b}
C {lab_pin.sym} 3000 -50 0 1 {name=l63 sig_type=std_logic lab=b}
T {---- divide by 5 ----} -100 340 0 0 0.4 0.4 {}
T {flop C} 540 470 0 0 0.3 0.3 {}
N -140 650 -80 650 {lab=d}
C {lab_pin.sym} -140 650 0 0 {name=l64 sig_type=std_logic lab=d}
N -80 550 -80 650 {lab=d}
N -80 650 -80 750 {lab=d}
N -80 550 -20 550 {lab=d}
N -80 750 -20 750 {lab=d}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 550 0 0 {name=MCP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 550 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {charges x within
clock low, 1 GHz} 95 538 0 0 0.2 0.2 {}
N 20 580 20 600 {lab=uC}
N 20 600 20 620 {lab=uC}
C {lab_pin.sym} 20 600 0 0 {name=l67 sig_type=std_logic lab=uC}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 650 0 0 {name=MCK1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 650 0 0 {name=l68 sig_type=std_logic lab=ab}
C {lab_pin.sym} 20 650 0 1 {name=l69 sig_type=std_logic lab=vdd}
T {charges x within
clock low, 1 GHz} 95 638 0 0 0.2 0.2 {}
N 20 680 20 700 {lab=xC}
N 20 700 20 720 {lab=xC}
N 20 700 520 700 {lab=xC}
N 520 700 560 700 {lab=xC}
C {lab_pin.sym} 520 700 0 0 {name=l70 sig_type=std_logic lab=xC}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MCN0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 780 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 750 0 1 {name=l72 sig_type=std_logic lab=vss}
T {discharges x,
1 GHz} 95 738 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 600 0 0 {name=MCK2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 600 0 0 {name=l73 sig_type=std_logic lab=ab}
C {lab_pin.sym} 600 570 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 600 0 1 {name=l75 sig_type=std_logic lab=vdd}
T {restores y within
clock low} 675 588 0 0 0.2 0.2 {}
N 600 630 600 650 {lab=yC}
N 600 650 600 670 {lab=yC}
N 600 650 760 650 {lab=yC}
N 760 650 820 650 {lab=yC}
C {lab_pin.sym} 760 650 0 0 {name=l76 sig_type=std_logic lab=yC}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 700 0 0 {name=MCE2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 700 0 1 {name=l77 sig_type=std_logic lab=vss}
T {discharges y early
in clock high} 675 688 0 0 0.2 0.2 {}
N 600 730 600 750 {lab=nC}
N 600 750 600 770 {lab=nC}
C {lab_pin.sym} 600 750 0 0 {name=l78 sig_type=std_logic lab=nC}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 800 0 0 {name=MCK3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 800 0 0 {name=l79 sig_type=std_logic lab=ab}
C {lab_pin.sym} 600 830 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 800 0 1 {name=l81 sig_type=std_logic lab=vss}
T {discharges y early
in clock high} 675 788 0 0 0.2 0.2 {}
N 820 600 820 650 {lab=yC}
N 820 650 820 800 {lab=yC}
N 820 600 880 600 {lab=yC}
N 820 800 880 800 {lab=yC}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MCO1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 600 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {drives the next
flop and gates} 995 588 0 0 0.2 0.2 {}
N 920 630 920 650 {lab=c}
N 920 650 920 670 {lab=c}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=MCK4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 700 0 0 {name=l84 sig_type=std_logic lab=ab}
C {lab_pin.sym} 920 700 0 1 {name=l85 sig_type=std_logic lab=vss}
T {drives the next
flop and gates} 995 688 0 0 0.2 0.2 {}
N 920 730 920 750 {lab=fC}
N 920 750 920 770 {lab=fC}
C {lab_pin.sym} 920 750 0 0 {name=l86 sig_type=std_logic lab=fC}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MCO2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 830 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 800 0 1 {name=l88 sig_type=std_logic lab=vss}
T {drives the next
flop and gates} 995 788 0 0 0.2 0.2 {}
N 920 650 1160 650 {lab=c}
N 1160 650 1240 650 {lab=c}
C {lab_pin.sym} 1160 650 0 0 {name=l89 sig_type=std_logic lab=c}
N 1240 600 1240 650 {lab=c}
N 1240 650 1240 700 {lab=c}
N 1240 600 1280 600 {lab=c}
N 1240 700 1280 700 {lab=c}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 600 0 0 {name=MCIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 600 0 1 {name=l91 sig_type=std_logic lab=vdd}
T {feeds flop D and
the div driver} 1395 588 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 700 0 0 {name=MCIN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 730 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 700 0 1 {name=l93 sig_type=std_logic lab=vss}
T {feeds flop D and
the div driver} 1395 688 0 0 0.2 0.2 {}
N 1320 630 1320 650 {lab=cb}
N 1320 650 1320 670 {lab=cb}
N 1320 650 1660 650 {lab=cb}
N 1660 650 1720 650 {lab=cb}
C {lab_pin.sym} 1660 650 0 0 {name=l94 sig_type=std_logic lab=cb}
T {flop D} 2340 470 0 0 0.3 0.3 {}
N 1720 450 1720 650 {lab=cb}
N 1720 650 1720 750 {lab=cb}
N 1720 450 1780 450 {lab=cb}
N 1720 750 1780 750 {lab=cb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 450 0 0 {name=MDP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 420 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 450 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {charges x within
clock low, 1 GHz} 1895 438 0 0 0.2 0.2 {}
N 1820 480 1820 500 {lab=suD}
N 1820 500 1820 520 {lab=suD}
C {lab_pin.sym} 1820 500 0 0 {name=l97 sig_type=std_logic lab=suD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 550 0 0 {name=MDP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 550 0 0 {name=l98 sig_type=std_logic lab=e}
C {lab_pin.sym} 1820 550 0 1 {name=l99 sig_type=std_logic lab=vdd}
T {charges x within
clock low, 1 GHz} 1895 538 0 0 0.2 0.2 {}
N 1820 580 1820 600 {lab=uD}
N 1820 600 1820 620 {lab=uD}
C {lab_pin.sym} 1820 600 0 0 {name=l100 sig_type=std_logic lab=uD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 650 0 0 {name=MDK1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 650 0 0 {name=l101 sig_type=std_logic lab=ab}
C {lab_pin.sym} 1820 650 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {charges x within
clock low, 1 GHz} 1895 638 0 0 0.2 0.2 {}
N 1820 680 1820 700 {lab=xD}
N 1820 700 1820 720 {lab=xD}
N 1820 700 2120 700 {lab=xD}
N 2120 700 2320 700 {lab=xD}
N 2320 700 2360 700 {lab=xD}
C {lab_pin.sym} 2320 700 0 0 {name=l103 sig_type=std_logic lab=xD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 750 0 0 {name=MDN0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 780 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 750 0 1 {name=l105 sig_type=std_logic lab=vss}
T {discharges x,
1 GHz} 1895 738 0 0 0.2 0.2 {}
N 2120 720 2120 700 {lab=xD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 750 0 0 {name=MDN1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 750 0 0 {name=l106 sig_type=std_logic lab=e}
C {lab_pin.sym} 2120 780 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 750 0 1 {name=l108 sig_type=std_logic lab=vss}
T {discharges x,
1 GHz} 2195 738 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 600 0 0 {name=MDK2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 600 0 0 {name=l109 sig_type=std_logic lab=ab}
C {lab_pin.sym} 2400 570 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 600 0 1 {name=l111 sig_type=std_logic lab=vdd}
T {restores y within
clock low} 2475 588 0 0 0.2 0.2 {}
N 2400 630 2400 650 {lab=yD}
N 2400 650 2400 670 {lab=yD}
N 2400 650 2560 650 {lab=yD}
N 2560 650 2620 650 {lab=yD}
C {lab_pin.sym} 2560 650 0 0 {name=l112 sig_type=std_logic lab=yD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 700 0 0 {name=MDE2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 700 0 1 {name=l113 sig_type=std_logic lab=vss}
T {discharges y early
in clock high} 2475 688 0 0 0.2 0.2 {}
N 2400 730 2400 750 {lab=nD}
N 2400 750 2400 770 {lab=nD}
C {lab_pin.sym} 2400 750 0 0 {name=l114 sig_type=std_logic lab=nD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 800 0 0 {name=MDK3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 800 0 0 {name=l115 sig_type=std_logic lab=ab}
C {lab_pin.sym} 2400 830 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 800 0 1 {name=l117 sig_type=std_logic lab=vss}
T {discharges y early
in clock high} 2475 788 0 0 0.2 0.2 {}
N 2620 600 2620 650 {lab=yD}
N 2620 650 2620 800 {lab=yD}
N 2620 600 2680 600 {lab=yD}
N 2620 800 2680 800 {lab=yD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 600 0 0 {name=MDO1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 570 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 600 0 1 {name=l119 sig_type=std_logic lab=vdd}
T {drives the next
flop and gates} 2795 588 0 0 0.2 0.2 {}
N 2720 630 2720 650 {lab=d}
N 2720 650 2720 670 {lab=d}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 700 0 0 {name=MDK4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 700 0 0 {name=l120 sig_type=std_logic lab=ab}
C {lab_pin.sym} 2720 700 0 1 {name=l121 sig_type=std_logic lab=vss}
T {drives the next
flop and gates} 2795 688 0 0 0.2 0.2 {}
N 2720 730 2720 750 {lab=fD}
N 2720 750 2720 770 {lab=fD}
C {lab_pin.sym} 2720 750 0 0 {name=l122 sig_type=std_logic lab=fD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 800 0 0 {name=MDO2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 830 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 800 0 1 {name=l124 sig_type=std_logic lab=vss}
T {drives the next
flop and gates} 2795 788 0 0 0.2 0.2 {}
N 2720 650 3060 650 {lab=d}
N 3060 650 3120 650 {lab=d}
C {lab_pin.sym} 3060 650 0 0 {name=l125 sig_type=std_logic lab=d}
T {flop E} 3740 470 0 0 0.3 0.3 {}
N 3120 550 3120 650 {lab=d}
N 3120 650 3120 750 {lab=d}
N 3120 550 3180 550 {lab=d}
N 3120 750 3180 750 {lab=d}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 450 0 0 {name=MEP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 450 0 0 {name=l126 sig_type=std_logic lab=c}
C {lab_pin.sym} 3220 420 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 450 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {charges x within
clock low, 1 GHz} 3295 438 0 0 0.2 0.2 {}
N 3220 480 3220 500 {lab=suE}
N 3220 500 3220 520 {lab=suE}
C {lab_pin.sym} 3220 500 0 0 {name=l129 sig_type=std_logic lab=suE}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 550 0 0 {name=MEP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 550 0 1 {name=l130 sig_type=std_logic lab=vdd}
T {charges x within
clock low, 1 GHz} 3295 538 0 0 0.2 0.2 {}
N 3220 580 3220 600 {lab=uE}
N 3220 600 3220 620 {lab=uE}
C {lab_pin.sym} 3220 600 0 0 {name=l131 sig_type=std_logic lab=uE}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 650 0 0 {name=MEK1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 650 0 0 {name=l132 sig_type=std_logic lab=ab}
C {lab_pin.sym} 3220 650 0 1 {name=l133 sig_type=std_logic lab=vdd}
T {charges x within
clock low, 1 GHz} 3295 638 0 0 0.2 0.2 {}
N 3220 680 3220 700 {lab=xE}
N 3220 700 3220 720 {lab=xE}
N 3220 700 3520 700 {lab=xE}
N 3520 700 3720 700 {lab=xE}
N 3720 700 3760 700 {lab=xE}
C {lab_pin.sym} 3720 700 0 0 {name=l134 sig_type=std_logic lab=xE}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 750 0 0 {name=MEN1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 780 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 750 0 1 {name=l136 sig_type=std_logic lab=vss}
T {discharges x,
1 GHz} 3295 738 0 0 0.2 0.2 {}
N 3520 720 3520 700 {lab=xE}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 750 0 0 {name=MEN0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 750 0 0 {name=l137 sig_type=std_logic lab=c}
C {lab_pin.sym} 3520 780 0 1 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 750 0 1 {name=l139 sig_type=std_logic lab=vss}
T {discharges x,
1 GHz} 3595 738 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 600 0 0 {name=MEK2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3760 600 0 0 {name=l140 sig_type=std_logic lab=ab}
C {lab_pin.sym} 3800 570 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3800 600 0 1 {name=l142 sig_type=std_logic lab=vdd}
T {restores y within
clock low} 3875 588 0 0 0.2 0.2 {}
N 3800 630 3800 650 {lab=yE}
N 3800 650 3800 670 {lab=yE}
N 3800 650 3960 650 {lab=yE}
N 3960 650 4020 650 {lab=yE}
C {lab_pin.sym} 3960 650 0 0 {name=l143 sig_type=std_logic lab=yE}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 700 0 0 {name=MEE2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 700 0 1 {name=l144 sig_type=std_logic lab=vss}
T {discharges y early
in clock high} 3875 688 0 0 0.2 0.2 {}
N 3800 730 3800 750 {lab=nE}
N 3800 750 3800 770 {lab=nE}
C {lab_pin.sym} 3800 750 0 0 {name=l145 sig_type=std_logic lab=nE}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 800 0 0 {name=MEK3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3760 800 0 0 {name=l146 sig_type=std_logic lab=ab}
C {lab_pin.sym} 3800 830 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3800 800 0 1 {name=l148 sig_type=std_logic lab=vss}
T {discharges y early
in clock high} 3875 788 0 0 0.2 0.2 {}
N 4020 600 4020 650 {lab=yE}
N 4020 650 4020 800 {lab=yE}
N 4020 600 4080 600 {lab=yE}
N 4020 800 4080 800 {lab=yE}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 600 0 0 {name=MEO1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 570 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4120 600 0 1 {name=l150 sig_type=std_logic lab=vdd}
T {drives the next
flop and gates} 4195 588 0 0 0.2 0.2 {}
N 4120 630 4120 650 {lab=e}
N 4120 650 4120 670 {lab=e}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 700 0 0 {name=MEK4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 700 0 0 {name=l151 sig_type=std_logic lab=ab}
C {lab_pin.sym} 4120 700 0 1 {name=l152 sig_type=std_logic lab=vss}
T {drives the next
flop and gates} 4195 688 0 0 0.2 0.2 {}
N 4120 730 4120 750 {lab=fE}
N 4120 750 4120 770 {lab=fE}
C {lab_pin.sym} 4120 750 0 0 {name=l153 sig_type=std_logic lab=fE}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 800 0 0 {name=MEO2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 830 0 1 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4120 800 0 1 {name=l155 sig_type=std_logic lab=vss}
T {drives the next
flop and gates} 4195 788 0 0 0.2 0.2 {}
N 4120 650 4400 650 {lab=e}
C {lab_pin.sym} 4400 650 0 1 {name=l156 sig_type=std_logic lab=e}
T {---- div output ----} 4560 340 0 0 0.4 0.4 {}
N 4580 650 4640 650 {lab=cb}
C {lab_pin.sym} 4580 650 0 0 {name=l157 sig_type=std_logic lab=cb}
N 4640 600 4640 650 {lab=cb}
N 4640 650 4640 700 {lab=cb}
N 4640 600 4680 600 {lab=cb}
N 4640 700 4680 700 {lab=cb}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 600 0 0 {name=MDVP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4720 570 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4720 600 0 1 {name=l159 sig_type=std_logic lab=vdd}
T {drives PFD, sampler
and 10 fF} 4795 588 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 700 0 0 {name=MDVN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 730 0 1 {name=l160 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4720 700 0 1 {name=l161 sig_type=std_logic lab=vss}
T {drives PFD, sampler
and 10 fF} 4795 688 0 0 0.2 0.2 {}
N 4720 630 4720 650 {lab=div}
N 4720 650 4720 670 {lab=div}
N 4720 650 5000 650 {lab=div}
N 5000 650 5300 650 {lab=div}
N 5000 650 5000 690 {lab=div}
C {sg13g2_pr/cap_cpara.sym} 5000 720 0 0 {name=CDIV model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 5000 750 0 0 {name=l162 sig_type=std_logic lab=vss}
T {route to PFD
and sampler} 4960 775 0 0 0.2 0.2 {}
T {---- modulus control ----} -100 1040 0 0 0.4 0.4 {}
N -400 1350 -80 1350 {lab=s}
N -80 1300 -80 1350 {lab=s}
N -80 1350 -80 1400 {lab=s}
N -80 1300 -20 1300 {lab=s}
N -80 1400 -20 1400 {lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MSEP0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1300 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {changes once per five,
0.8 u settles se within
one clock cycle} 95 1288 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1300 0 0 {name=MSEP1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1300 0 0 {name=l165 sig_type=std_logic lab=e}
C {lab_pin.sym} 320 1270 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1300 0 1 {name=l167 sig_type=std_logic lab=vdd}
T {changes once per five,
0.8 u, as MSEP0} 395 1288 0 0 0.2 0.2 {}
N 20 1330 20 1350 {lab=se}
N 20 1350 20 1370 {lab=se}
N 320 1330 320 1350 {lab=se}
N 20 1350 320 1350 {lab=se}
N 320 1350 760 1350 {lab=se}
N 760 1350 820 1350 {lab=se}
C {lab_pin.sym} 760 1350 0 0 {name=l168 sig_type=std_logic lab=se}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MSEN0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1400 0 1 {name=l169 sig_type=std_logic lab=vss}
T {changes once per five,
0.8 u, as MSEP0} 95 1388 0 0 0.2 0.2 {}
N 20 1430 20 1450 {lab=kse}
N 20 1450 20 1470 {lab=kse}
C {lab_pin.sym} 20 1450 0 0 {name=l170 sig_type=std_logic lab=kse}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MSEN1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l171 sig_type=std_logic lab=e}
C {lab_pin.sym} 20 1530 0 1 {name=l172 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l173 sig_type=std_logic lab=vss}
T {changes once per five,
0.8 u, as MSEP0} 95 1488 0 0 0.2 0.2 {}
T {mc flop} 1440 1170 0 0 0.3 0.3 {}
N 820 1150 820 1350 {lab=se}
N 820 1350 820 1450 {lab=se}
N 820 1150 880 1150 {lab=se}
N 820 1450 880 1450 {lab=se}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1150 0 0 {name=MMP0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1120 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1150 0 1 {name=l175 sig_type=std_logic lab=vdd}
T {three in series, 3 u charges
x within clock low, 3.5 GHz} 995 1138 0 0 0.2 0.2 {}
N 920 1180 920 1200 {lab=suM}
N 920 1200 920 1220 {lab=suM}
C {lab_pin.sym} 920 1200 0 0 {name=l176 sig_type=std_logic lab=suM}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1250 0 0 {name=MMP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1250 0 0 {name=l177 sig_type=std_logic lab=b}
C {lab_pin.sym} 920 1250 0 1 {name=l178 sig_type=std_logic lab=vdd}
T {charges x within
clock low, 3.5 GHz} 995 1238 0 0 0.2 0.2 {}
N 920 1280 920 1300 {lab=uM}
N 920 1300 920 1320 {lab=uM}
C {lab_pin.sym} 920 1300 0 0 {name=l179 sig_type=std_logic lab=uM}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1350 0 0 {name=MMK1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1350 0 0 {name=l180 sig_type=std_logic lab=clk}
C {lab_pin.sym} 920 1350 0 1 {name=l181 sig_type=std_logic lab=vdd}
T {charges x within
clock low, 3.5 GHz} 995 1338 0 0 0.2 0.2 {}
N 920 1380 920 1400 {lab=xM}
N 920 1400 920 1420 {lab=xM}
N 920 1400 1220 1400 {lab=xM}
N 1220 1400 1420 1400 {lab=xM}
N 1420 1400 1460 1400 {lab=xM}
C {lab_pin.sym} 1420 1400 0 0 {name=l182 sig_type=std_logic lab=xM}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1450 0 0 {name=MMN0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1480 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1450 0 1 {name=l184 sig_type=std_logic lab=vss}
T {discharges x,
2.9 GHz} 995 1438 0 0 0.2 0.2 {}
N 1220 1420 1220 1400 {lab=xM}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1450 0 0 {name=MMN1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1450 0 0 {name=l185 sig_type=std_logic lab=b}
C {lab_pin.sym} 1220 1480 0 1 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1450 0 1 {name=l187 sig_type=std_logic lab=vss}
T {discharges x,
2.9 GHz} 1295 1438 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1300 0 0 {name=MMK2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1300 0 0 {name=l188 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1500 1270 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 1300 0 1 {name=l190 sig_type=std_logic lab=vdd}
T {restores y within clock
low, 1.6 u for MMO1} 1575 1288 0 0 0.2 0.2 {}
N 1500 1330 1500 1350 {lab=yM}
N 1500 1350 1500 1370 {lab=yM}
N 1500 1350 1660 1350 {lab=yM}
N 1660 1350 1720 1350 {lab=yM}
C {lab_pin.sym} 1660 1350 0 0 {name=l191 sig_type=std_logic lab=yM}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1400 0 0 {name=MME2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1400 0 1 {name=l192 sig_type=std_logic lab=vss}
T {discharges y early in clock
high, 2 u, first half of the
clk to mc delay} 1575 1388 0 0 0.2 0.2 {}
N 1500 1430 1500 1450 {lab=nM}
N 1500 1450 1500 1470 {lab=nM}
C {lab_pin.sym} 1500 1450 0 0 {name=l193 sig_type=std_logic lab=nM}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1500 0 0 {name=MMK3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1500 0 0 {name=l194 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1500 1530 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 1500 0 1 {name=l196 sig_type=std_logic lab=vss}
T {discharges y early
in clock high, 2 u} 1575 1488 0 0 0.2 0.2 {}
N 1720 1300 1720 1350 {lab=yM}
N 1720 1350 1720 1500 {lab=yM}
N 1720 1300 1780 1300 {lab=yM}
N 1720 1500 1780 1500 {lab=yM}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1300 0 0 {name=MMO1 l=0.13u w=3.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1300 0 1 {name=l198 sig_type=std_logic lab=vdd}
T {fast mc rise, sets the
loop delay. clk to mc must
stay under 110 ps at slow} 1895 1288 0 0 0.2 0.2 {}
N 1820 1330 1820 1350 {lab=mc}
N 1820 1350 1820 1370 {lab=mc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=MMK4 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1400 0 0 {name=l199 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1820 1400 0 1 {name=l200 sig_type=std_logic lab=vss}
T {1.6 u ends mc within one
clock high at -40 C. A weaker
fall left mc at mid-rail
into the next cycle} 1895 1388 0 0 0.2 0.2 {}
N 1820 1430 1820 1450 {lab=fM}
N 1820 1450 1820 1470 {lab=fM}
C {lab_pin.sym} 1820 1450 0 0 {name=l201 sig_type=std_logic lab=fM}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=MMO2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 1 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1500 0 1 {name=l203 sig_type=std_logic lab=vss}
T {1.6 u, as MMK4} 1895 1488 0 0 0.2 0.2 {}
N 1820 1350 2200 1350 {lab=mc}
N 2200 1350 5300 1350 {lab=mc}
N 2200 1350 2200 1390 {lab=mc}
C {sg13g2_pr/cap_cpara.sym} 2200 1420 0 0 {name=CMC model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2200 1450 0 0 {name=l204 sig_type=std_logic lab=vss}
T {route to prescaler} 2160 1475 0 0 0.2 0.2 {}
T {---- reset ----} -100 1650 0 0 0.4 0.4 {}
N -400 1850 -80 1850 {lab=rstb}
N -80 1800 -80 1850 {lab=rstb}
N -80 1850 -80 1900 {lab=rstb}
N -80 1800 -20 1800 {lab=rstb}
N -80 1900 -20 1900 {lab=rstb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MRP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1800 0 1 {name=l206 sig_type=std_logic lab=vdd}
T {drives five
reset gates} 95 1788 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=MRN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1930 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1900 0 1 {name=l208 sig_type=std_logic lab=vss}
T {drives five
reset gates} 95 1888 0 0 0.2 0.2 {}
N 20 1830 20 1850 {lab=rst}
N 20 1850 20 1870 {lab=rst}
N 20 1850 300 1850 {lab=rst}
N 300 1850 380 1850 {lab=rst}
C {lab_pin.sym} 300 1850 0 0 {name=l209 sig_type=std_logic lab=rst}
N 380 1850 680 1850 {lab=rst}
N 680 1850 980 1850 {lab=rst}
N 980 1850 1280 1850 {lab=rst}
N 1280 1850 1580 1850 {lab=rst}
N 380 1850 380 1790 {lab=rst}
N 420 1760 420 1730 {lab=xA}
C {lab_pin.sym} 420 1730 0 1 {name=l210 sig_type=std_logic lab=xA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1790 0 0 {name=MAR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1820 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1790 0 1 {name=l212 sig_type=std_logic lab=vss}
T {reset holds x low,
beats the stage-one
pull-up} 495 1772 0 0 0.2 0.2 {}
N 680 1850 680 1790 {lab=rst}
N 720 1760 720 1730 {lab=xB}
C {lab_pin.sym} 720 1730 0 1 {name=l213 sig_type=std_logic lab=xB}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1790 0 0 {name=MBR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1820 0 1 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1790 0 1 {name=l215 sig_type=std_logic lab=vss}
T {reset holds x low,
beats the stage-one
pull-up} 795 1772 0 0 0.2 0.2 {}
N 980 1850 980 1790 {lab=rst}
N 1020 1760 1020 1730 {lab=xC}
C {lab_pin.sym} 1020 1730 0 1 {name=l216 sig_type=std_logic lab=xC}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1790 0 0 {name=MCR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1820 0 1 {name=l217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1790 0 1 {name=l218 sig_type=std_logic lab=vss}
T {reset holds x low,
beats the stage-one
pull-up} 1095 1772 0 0 0.2 0.2 {}
N 1280 1850 1280 1790 {lab=rst}
N 1320 1760 1320 1730 {lab=xD}
C {lab_pin.sym} 1320 1730 0 1 {name=l219 sig_type=std_logic lab=xD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1790 0 0 {name=MDR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1820 0 1 {name=l220 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1790 0 1 {name=l221 sig_type=std_logic lab=vss}
T {reset holds x low,
beats the stage-one
pull-up} 1395 1772 0 0 0.2 0.2 {}
N 1580 1850 1580 1790 {lab=rst}
N 1620 1760 1620 1730 {lab=xE}
C {lab_pin.sym} 1620 1730 0 1 {name=l222 sig_type=std_logic lab=xE}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1790 0 0 {name=MER l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1820 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1790 0 1 {name=l224 sig_type=std_logic lab=vss}
T {reset holds x low,
beats the stage-one
pull-up} 1695 1772 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2050 0 0 {name=MARY l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2050 0 0 {name=l225 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 420 2020 0 1 {name=l226 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 2050 0 1 {name=l227 sig_type=std_logic lab=vdd}
N 420 2080 420 2110 {lab=yA}
C {lab_pin.sym} 420 2110 0 1 {name=l228 sig_type=std_logic lab=yA}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2050 0 0 {name=MBRY l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 2050 0 0 {name=l229 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 720 2020 0 1 {name=l230 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 2050 0 1 {name=l231 sig_type=std_logic lab=vdd}
N 720 2080 720 2110 {lab=yB}
C {lab_pin.sym} 720 2110 0 1 {name=l232 sig_type=std_logic lab=yB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2050 0 0 {name=MCRY l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2050 0 0 {name=l233 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1020 2020 0 1 {name=l234 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 2050 0 1 {name=l235 sig_type=std_logic lab=vdd}
N 1020 2080 1020 2110 {lab=yC}
C {lab_pin.sym} 1020 2110 0 1 {name=l236 sig_type=std_logic lab=yC}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2050 0 0 {name=MDRY l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2050 0 0 {name=l237 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1320 2020 0 1 {name=l238 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 2050 0 1 {name=l239 sig_type=std_logic lab=vdd}
N 1320 2080 1320 2110 {lab=yD}
C {lab_pin.sym} 1320 2110 0 1 {name=l240 sig_type=std_logic lab=yD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2050 0 0 {name=MERY l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2050 0 0 {name=l241 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1620 2020 0 1 {name=l242 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 2050 0 1 {name=l243 sig_type=std_logic lab=vdd}
N 1620 2080 1620 2110 {lab=yE}
C {lab_pin.sym} 1620 2110 0 1 {name=l244 sig_type=std_logic lab=yE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 2050 0 0 {name=MMRY l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 2050 0 0 {name=l245 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1920 2020 0 1 {name=l246 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 2050 0 1 {name=l247 sig_type=std_logic lab=vdd}
N 1920 2080 1920 2110 {lab=yM}
C {lab_pin.sym} 1920 2110 0 1 {name=l248 sig_type=std_logic lab=yM}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2280 0 0 {name=MAZ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2280 0 0 {name=l260 sig_type=std_logic lab=rst}
N 420 2250 420 2220 {lab=a}
C {lab_pin.sym} 420 2220 0 1 {name=l261 sig_type=std_logic lab=a}
C {lab_pin.sym} 420 2310 0 1 {name=l262 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 2280 0 1 {name=l263 sig_type=std_logic lab=vss}
T {Reset holds a low, the level that a clock high in
reset gives it, so a, ab and the B to E outputs do
not float when clk sits low through reset (the
prescaler off in standby). Minimum size, off in
operation.} 495 2262 0 0 0.2 0.2 {}
T {Reset also holds every y high, so each output is
pulled low in its first clock high even when the
clock sat high through reset. Without it ab, which
stays high in reset, left C, D, E and mc at their
power-up levels and the first period was wrong.
Minimum size, static in operation.} 1995 2010 0 0 0.2 0.2 {}
