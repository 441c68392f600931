v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
counter.sch
TSPC pulse-swallow counter, P 15, S 0 or 1
--------------------------------------------------------} 0 -700 0 0 0.5 0.5 {}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -460 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -420 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 -380 0 0 {name=p4 lab=s}
C {ipin.sym} -300 -340 0 0 {name=p5 lab=rstb}
C {opin.sym} -300 -300 0 0 {name=p6 lab=mc}
C {opin.sym} -300 -260 0 0 {name=p7 lab=div}
T {---- reset ----} 200 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MRP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l8 sig_type=std_logic lab=rst}
C {lab_pin.sym} 180 0 0 0 {name=l9 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 220 -30 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l11 sig_type=std_logic lab=vdd}
T {drives five reset gates} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=MRN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=l12 sig_type=std_logic lab=rst}
C {lab_pin.sym} 540 0 0 0 {name=l13 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 580 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {drives five reset gates} 500 45 0 0 0.2 0.2 {}
T {---- divide by 3 at the prescaler rate ----} 200 180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MAP0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l16 sig_type=std_logic lab=uA}
C {lab_pin.sym} 180 300 0 0 {name=l17 sig_type=std_logic lab=b}
C {lab_pin.sym} 220 270 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 300 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {charges x within clock low, 2.9 GHz} 140 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 300 0 0 {name=MAK1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 330 0 0 {name=l20 sig_type=std_logic lab=xA}
C {lab_pin.sym} 540 300 0 0 {name=l21 sig_type=std_logic lab=clk}
C {lab_pin.sym} 580 270 0 0 {name=l22 sig_type=std_logic lab=uA}
C {lab_pin.sym} 580 300 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {charges x within clock low, 2.9 GHz} 500 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 300 0 0 {name=MAN0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 270 0 0 {name=l24 sig_type=std_logic lab=xA}
C {lab_pin.sym} 900 300 0 0 {name=l25 sig_type=std_logic lab=b}
C {lab_pin.sym} 940 330 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 300 0 0 {name=l27 sig_type=std_logic lab=vss}
T {discharges x, 2.9 GHz} 860 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 300 0 0 {name=MAK2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 330 0 0 {name=l28 sig_type=std_logic lab=yA}
C {lab_pin.sym} 1260 300 0 0 {name=l29 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1300 270 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 300 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {restores y within clock low} 1220 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 300 0 0 {name=MAE2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 270 0 0 {name=l32 sig_type=std_logic lab=yA}
C {lab_pin.sym} 1620 300 0 0 {name=l33 sig_type=std_logic lab=xA}
C {lab_pin.sym} 1660 330 0 0 {name=l34 sig_type=std_logic lab=nA}
C {lab_pin.sym} 1660 300 0 0 {name=l35 sig_type=std_logic lab=vss}
T {discharges y early in clock high} 1580 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MAK3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l36 sig_type=std_logic lab=nA}
C {lab_pin.sym} 1980 300 0 0 {name=l37 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2020 330 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l39 sig_type=std_logic lab=vss}
T {discharges y early in clock high} 1940 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 300 0 0 {name=MAO1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 330 0 0 {name=l40 sig_type=std_logic lab=a}
C {lab_pin.sym} 2340 300 0 0 {name=l41 sig_type=std_logic lab=yA}
C {lab_pin.sym} 2380 270 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 300 0 0 {name=l43 sig_type=std_logic lab=vdd}
T {drives the next flop and gates} 2300 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 300 0 0 {name=MAK4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 270 0 0 {name=l44 sig_type=std_logic lab=a}
C {lab_pin.sym} 2700 300 0 0 {name=l45 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2740 330 0 0 {name=l46 sig_type=std_logic lab=fA}
C {lab_pin.sym} 2740 300 0 0 {name=l47 sig_type=std_logic lab=vss}
T {drives the next flop and gates} 2660 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MAO2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l48 sig_type=std_logic lab=fA}
C {lab_pin.sym} 180 600 0 0 {name=l49 sig_type=std_logic lab=yA}
C {lab_pin.sym} 220 630 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l51 sig_type=std_logic lab=vss}
T {drives the next flop and gates} 140 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 600 0 0 {name=MAR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 570 0 0 {name=l52 sig_type=std_logic lab=xA}
C {lab_pin.sym} 540 600 0 0 {name=l53 sig_type=std_logic lab=rst}
C {lab_pin.sym} 580 630 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=l55 sig_type=std_logic lab=vss}
T {reset holds x low, beats the stage-one pull-up} 500 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 600 0 0 {name=MBP0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 630 0 0 {name=l56 sig_type=std_logic lab=uB}
C {lab_pin.sym} 900 600 0 0 {name=l57 sig_type=std_logic lab=ab}
C {lab_pin.sym} 940 570 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 600 0 0 {name=l59 sig_type=std_logic lab=vdd}
T {charges x within clock low, 2.9 GHz} 860 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 600 0 0 {name=MBP1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 630 0 0 {name=l60 sig_type=std_logic lab=uB}
C {lab_pin.sym} 1260 600 0 0 {name=l61 sig_type=std_logic lab=b}
C {lab_pin.sym} 1300 570 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 600 0 0 {name=l63 sig_type=std_logic lab=vdd}
T {charges x within clock low, 2.9 GHz} 1220 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 600 0 0 {name=MBK1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 630 0 0 {name=l64 sig_type=std_logic lab=xB}
C {lab_pin.sym} 1620 600 0 0 {name=l65 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1660 570 0 0 {name=l66 sig_type=std_logic lab=uB}
C {lab_pin.sym} 1660 600 0 0 {name=l67 sig_type=std_logic lab=vdd}
T {charges x within clock low, 2.9 GHz} 1580 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MBN0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l68 sig_type=std_logic lab=xB}
C {lab_pin.sym} 1980 600 0 0 {name=l69 sig_type=std_logic lab=ab}
C {lab_pin.sym} 2020 630 0 0 {name=l70 sig_type=std_logic lab=sxB}
C {lab_pin.sym} 2020 600 0 0 {name=l71 sig_type=std_logic lab=vss}
T {discharges x, 2.9 GHz} 1940 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 600 0 0 {name=MBN1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 570 0 0 {name=l72 sig_type=std_logic lab=sxB}
C {lab_pin.sym} 2340 600 0 0 {name=l73 sig_type=std_logic lab=b}
C {lab_pin.sym} 2380 630 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 600 0 0 {name=l75 sig_type=std_logic lab=vss}
T {discharges x, 2.9 GHz} 2300 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 600 0 0 {name=MBK2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 630 0 0 {name=l76 sig_type=std_logic lab=yB}
C {lab_pin.sym} 2700 600 0 0 {name=l77 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2740 570 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 600 0 0 {name=l79 sig_type=std_logic lab=vdd}
T {restores y within clock low} 2660 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MBE2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l80 sig_type=std_logic lab=yB}
C {lab_pin.sym} 180 900 0 0 {name=l81 sig_type=std_logic lab=xB}
C {lab_pin.sym} 220 930 0 0 {name=l82 sig_type=std_logic lab=nB}
C {lab_pin.sym} 220 900 0 0 {name=l83 sig_type=std_logic lab=vss}
T {discharges y early in clock high} 140 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 900 0 0 {name=MBK3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 870 0 0 {name=l84 sig_type=std_logic lab=nB}
C {lab_pin.sym} 540 900 0 0 {name=l85 sig_type=std_logic lab=clk}
C {lab_pin.sym} 580 930 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 900 0 0 {name=l87 sig_type=std_logic lab=vss}
T {discharges y early in clock high} 500 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 900 0 0 {name=MBO1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 930 0 0 {name=l88 sig_type=std_logic lab=b}
C {lab_pin.sym} 900 900 0 0 {name=l89 sig_type=std_logic lab=yB}
C {lab_pin.sym} 940 870 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 900 0 0 {name=l91 sig_type=std_logic lab=vdd}
T {drives the next flop and gates} 860 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 900 0 0 {name=MBK4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 870 0 0 {name=l92 sig_type=std_logic lab=b}
C {lab_pin.sym} 1260 900 0 0 {name=l93 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1300 930 0 0 {name=l94 sig_type=std_logic lab=fB}
C {lab_pin.sym} 1300 900 0 0 {name=l95 sig_type=std_logic lab=vss}
T {drives the next flop and gates} 1220 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 900 0 0 {name=MBO2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 870 0 0 {name=l96 sig_type=std_logic lab=fB}
C {lab_pin.sym} 1620 900 0 0 {name=l97 sig_type=std_logic lab=yB}
C {lab_pin.sym} 1660 930 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 900 0 0 {name=l99 sig_type=std_logic lab=vss}
T {drives the next flop and gates} 1580 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MBR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l100 sig_type=std_logic lab=xB}
C {lab_pin.sym} 1980 900 0 0 {name=l101 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2020 930 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 900 0 0 {name=l103 sig_type=std_logic lab=vss}
T {reset holds x low, beats the stage-one pull-up} 1940 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 900 0 0 {name=MAIP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 930 0 0 {name=l104 sig_type=std_logic lab=ab}
C {lab_pin.sym} 2340 900 0 0 {name=l105 sig_type=std_logic lab=a}
C {lab_pin.sym} 2380 870 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 900 0 0 {name=l107 sig_type=std_logic lab=vdd}
T {a complement, clocks the divide by 5} 2300 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 900 0 0 {name=MAIN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 870 0 0 {name=l108 sig_type=std_logic lab=ab}
C {lab_pin.sym} 2700 900 0 0 {name=l109 sig_type=std_logic lab=a}
C {lab_pin.sym} 2740 930 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 900 0 0 {name=l111 sig_type=std_logic lab=vss}
T {a complement, clocks the divide by 5} 2660 945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1200 0 0 {name=CAB model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l112 sig_type=std_logic lab=ab}
C {lab_pin.sym} 200 1230 0 0 {name=l113 sig_type=std_logic lab=vss}
T {wire to five flops} 140 1245 0 0 0.2 0.2 {}
T {---- divide by 5 ----} 200 1380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1500 0 0 {name=MCP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1530 0 0 {name=l114 sig_type=std_logic lab=uC}
C {lab_pin.sym} 180 1500 0 0 {name=l115 sig_type=std_logic lab=d}
C {lab_pin.sym} 220 1470 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1500 0 0 {name=l117 sig_type=std_logic lab=vdd}
T {charges x within clock low, 1 GHz} 140 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1500 0 0 {name=MCK1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1530 0 0 {name=l118 sig_type=std_logic lab=xC}
C {lab_pin.sym} 540 1500 0 0 {name=l119 sig_type=std_logic lab=ab}
C {lab_pin.sym} 580 1470 0 0 {name=l120 sig_type=std_logic lab=uC}
C {lab_pin.sym} 580 1500 0 0 {name=l121 sig_type=std_logic lab=vdd}
T {charges x within clock low, 1 GHz} 500 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1500 0 0 {name=MCN0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1470 0 0 {name=l122 sig_type=std_logic lab=xC}
C {lab_pin.sym} 900 1500 0 0 {name=l123 sig_type=std_logic lab=d}
C {lab_pin.sym} 940 1530 0 0 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1500 0 0 {name=l125 sig_type=std_logic lab=vss}
T {discharges x, 1 GHz} 860 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1500 0 0 {name=MCK2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1530 0 0 {name=l126 sig_type=std_logic lab=yC}
C {lab_pin.sym} 1260 1500 0 0 {name=l127 sig_type=std_logic lab=ab}
C {lab_pin.sym} 1300 1470 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1500 0 0 {name=l129 sig_type=std_logic lab=vdd}
T {restores y within clock low} 1220 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1500 0 0 {name=MCE2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1470 0 0 {name=l130 sig_type=std_logic lab=yC}
C {lab_pin.sym} 1620 1500 0 0 {name=l131 sig_type=std_logic lab=xC}
C {lab_pin.sym} 1660 1530 0 0 {name=l132 sig_type=std_logic lab=nC}
C {lab_pin.sym} 1660 1500 0 0 {name=l133 sig_type=std_logic lab=vss}
T {discharges y early in clock high} 1580 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=MCK3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=l134 sig_type=std_logic lab=nC}
C {lab_pin.sym} 1980 1500 0 0 {name=l135 sig_type=std_logic lab=ab}
C {lab_pin.sym} 2020 1530 0 0 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1500 0 0 {name=l137 sig_type=std_logic lab=vss}
T {discharges y early in clock high} 1940 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 1500 0 0 {name=MCO1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 1530 0 0 {name=l138 sig_type=std_logic lab=c}
C {lab_pin.sym} 2340 1500 0 0 {name=l139 sig_type=std_logic lab=yC}
C {lab_pin.sym} 2380 1470 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 1500 0 0 {name=l141 sig_type=std_logic lab=vdd}
T {drives the next flop and gates} 2300 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 1500 0 0 {name=MCK4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 1470 0 0 {name=l142 sig_type=std_logic lab=c}
C {lab_pin.sym} 2700 1500 0 0 {name=l143 sig_type=std_logic lab=ab}
C {lab_pin.sym} 2740 1530 0 0 {name=l144 sig_type=std_logic lab=fC}
C {lab_pin.sym} 2740 1500 0 0 {name=l145 sig_type=std_logic lab=vss}
T {drives the next flop and gates} 2660 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MCO2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l146 sig_type=std_logic lab=fC}
C {lab_pin.sym} 180 1800 0 0 {name=l147 sig_type=std_logic lab=yC}
C {lab_pin.sym} 220 1830 0 0 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1800 0 0 {name=l149 sig_type=std_logic lab=vss}
T {drives the next flop and gates} 140 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1800 0 0 {name=MCR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1770 0 0 {name=l150 sig_type=std_logic lab=xC}
C {lab_pin.sym} 540 1800 0 0 {name=l151 sig_type=std_logic lab=rst}
C {lab_pin.sym} 580 1830 0 0 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1800 0 0 {name=l153 sig_type=std_logic lab=vss}
T {reset holds x low, beats the stage-one pull-up} 500 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1800 0 0 {name=MDP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1830 0 0 {name=l154 sig_type=std_logic lab=suD}
C {lab_pin.sym} 900 1800 0 0 {name=l155 sig_type=std_logic lab=cb}
C {lab_pin.sym} 940 1770 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1800 0 0 {name=l157 sig_type=std_logic lab=vdd}
T {charges x within clock low, 1 GHz} 860 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1800 0 0 {name=MDP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1830 0 0 {name=l158 sig_type=std_logic lab=uD}
C {lab_pin.sym} 1260 1800 0 0 {name=l159 sig_type=std_logic lab=e}
C {lab_pin.sym} 1300 1770 0 0 {name=l160 sig_type=std_logic lab=suD}
C {lab_pin.sym} 1300 1800 0 0 {name=l161 sig_type=std_logic lab=vdd}
T {charges x within clock low, 1 GHz} 1220 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 1800 0 0 {name=MDK1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 1830 0 0 {name=l162 sig_type=std_logic lab=xD}
C {lab_pin.sym} 1620 1800 0 0 {name=l163 sig_type=std_logic lab=ab}
C {lab_pin.sym} 1660 1770 0 0 {name=l164 sig_type=std_logic lab=uD}
C {lab_pin.sym} 1660 1800 0 0 {name=l165 sig_type=std_logic lab=vdd}
T {charges x within clock low, 1 GHz} 1580 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=MDN0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l166 sig_type=std_logic lab=xD}
C {lab_pin.sym} 1980 1800 0 0 {name=l167 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2020 1830 0 0 {name=l168 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1800 0 0 {name=l169 sig_type=std_logic lab=vss}
T {discharges x, 1 GHz} 1940 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 1800 0 0 {name=MDN1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1770 0 0 {name=l170 sig_type=std_logic lab=xD}
C {lab_pin.sym} 2340 1800 0 0 {name=l171 sig_type=std_logic lab=e}
C {lab_pin.sym} 2380 1830 0 0 {name=l172 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 1800 0 0 {name=l173 sig_type=std_logic lab=vss}
T {discharges x, 1 GHz} 2300 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 1800 0 0 {name=MDK2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 1830 0 0 {name=l174 sig_type=std_logic lab=yD}
C {lab_pin.sym} 2700 1800 0 0 {name=l175 sig_type=std_logic lab=ab}
C {lab_pin.sym} 2740 1770 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 1800 0 0 {name=l177 sig_type=std_logic lab=vdd}
T {restores y within clock low} 2660 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2100 0 0 {name=MDE2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2070 0 0 {name=l178 sig_type=std_logic lab=yD}
C {lab_pin.sym} 180 2100 0 0 {name=l179 sig_type=std_logic lab=xD}
C {lab_pin.sym} 220 2130 0 0 {name=l180 sig_type=std_logic lab=nD}
C {lab_pin.sym} 220 2100 0 0 {name=l181 sig_type=std_logic lab=vss}
T {discharges y early in clock high} 140 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2100 0 0 {name=MDK3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2070 0 0 {name=l182 sig_type=std_logic lab=nD}
C {lab_pin.sym} 540 2100 0 0 {name=l183 sig_type=std_logic lab=ab}
C {lab_pin.sym} 580 2130 0 0 {name=l184 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 2100 0 0 {name=l185 sig_type=std_logic lab=vss}
T {discharges y early in clock high} 500 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 2100 0 0 {name=MDO1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 2130 0 0 {name=l186 sig_type=std_logic lab=d}
C {lab_pin.sym} 900 2100 0 0 {name=l187 sig_type=std_logic lab=yD}
C {lab_pin.sym} 940 2070 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 2100 0 0 {name=l189 sig_type=std_logic lab=vdd}
T {drives the next flop and gates} 860 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2100 0 0 {name=MDK4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2070 0 0 {name=l190 sig_type=std_logic lab=d}
C {lab_pin.sym} 1260 2100 0 0 {name=l191 sig_type=std_logic lab=ab}
C {lab_pin.sym} 1300 2130 0 0 {name=l192 sig_type=std_logic lab=fD}
C {lab_pin.sym} 1300 2100 0 0 {name=l193 sig_type=std_logic lab=vss}
T {drives the next flop and gates} 1220 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 2100 0 0 {name=MDO2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 2070 0 0 {name=l194 sig_type=std_logic lab=fD}
C {lab_pin.sym} 1620 2100 0 0 {name=l195 sig_type=std_logic lab=yD}
C {lab_pin.sym} 1660 2130 0 0 {name=l196 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 2100 0 0 {name=l197 sig_type=std_logic lab=vss}
T {drives the next flop and gates} 1580 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2100 0 0 {name=MDR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 0 {name=l198 sig_type=std_logic lab=xD}
C {lab_pin.sym} 1980 2100 0 0 {name=l199 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2020 2130 0 0 {name=l200 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 2100 0 0 {name=l201 sig_type=std_logic lab=vss}
T {reset holds x low, beats the stage-one pull-up} 1940 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 2100 0 0 {name=MEP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 2130 0 0 {name=l202 sig_type=std_logic lab=suE}
C {lab_pin.sym} 2340 2100 0 0 {name=l203 sig_type=std_logic lab=c}
C {lab_pin.sym} 2380 2070 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 2100 0 0 {name=l205 sig_type=std_logic lab=vdd}
T {charges x within clock low, 1 GHz} 2300 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 2100 0 0 {name=MEP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 2130 0 0 {name=l206 sig_type=std_logic lab=uE}
C {lab_pin.sym} 2700 2100 0 0 {name=l207 sig_type=std_logic lab=d}
C {lab_pin.sym} 2740 2070 0 0 {name=l208 sig_type=std_logic lab=suE}
C {lab_pin.sym} 2740 2100 0 0 {name=l209 sig_type=std_logic lab=vdd}
T {charges x within clock low, 1 GHz} 2660 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2400 0 0 {name=MEK1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2430 0 0 {name=l210 sig_type=std_logic lab=xE}
C {lab_pin.sym} 180 2400 0 0 {name=l211 sig_type=std_logic lab=ab}
C {lab_pin.sym} 220 2370 0 0 {name=l212 sig_type=std_logic lab=uE}
C {lab_pin.sym} 220 2400 0 0 {name=l213 sig_type=std_logic lab=vdd}
T {charges x within clock low, 1 GHz} 140 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2400 0 0 {name=MEN0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2370 0 0 {name=l214 sig_type=std_logic lab=xE}
C {lab_pin.sym} 540 2400 0 0 {name=l215 sig_type=std_logic lab=c}
C {lab_pin.sym} 580 2430 0 0 {name=l216 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 2400 0 0 {name=l217 sig_type=std_logic lab=vss}
T {discharges x, 1 GHz} 500 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 2400 0 0 {name=MEN1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 2370 0 0 {name=l218 sig_type=std_logic lab=xE}
C {lab_pin.sym} 900 2400 0 0 {name=l219 sig_type=std_logic lab=d}
C {lab_pin.sym} 940 2430 0 0 {name=l220 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 2400 0 0 {name=l221 sig_type=std_logic lab=vss}
T {discharges x, 1 GHz} 860 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2400 0 0 {name=MEK2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2430 0 0 {name=l222 sig_type=std_logic lab=yE}
C {lab_pin.sym} 1260 2400 0 0 {name=l223 sig_type=std_logic lab=ab}
C {lab_pin.sym} 1300 2370 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 2400 0 0 {name=l225 sig_type=std_logic lab=vdd}
T {restores y within clock low} 1220 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 2400 0 0 {name=MEE2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 2370 0 0 {name=l226 sig_type=std_logic lab=yE}
C {lab_pin.sym} 1620 2400 0 0 {name=l227 sig_type=std_logic lab=xE}
C {lab_pin.sym} 1660 2430 0 0 {name=l228 sig_type=std_logic lab=nE}
C {lab_pin.sym} 1660 2400 0 0 {name=l229 sig_type=std_logic lab=vss}
T {discharges y early in clock high} 1580 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2400 0 0 {name=MEK3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l230 sig_type=std_logic lab=nE}
C {lab_pin.sym} 1980 2400 0 0 {name=l231 sig_type=std_logic lab=ab}
C {lab_pin.sym} 2020 2430 0 0 {name=l232 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 2400 0 0 {name=l233 sig_type=std_logic lab=vss}
T {discharges y early in clock high} 1940 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 2400 0 0 {name=MEO1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 2430 0 0 {name=l234 sig_type=std_logic lab=e}
C {lab_pin.sym} 2340 2400 0 0 {name=l235 sig_type=std_logic lab=yE}
C {lab_pin.sym} 2380 2370 0 0 {name=l236 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 2400 0 0 {name=l237 sig_type=std_logic lab=vdd}
T {drives the next flop and gates} 2300 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 2400 0 0 {name=MEK4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 2370 0 0 {name=l238 sig_type=std_logic lab=e}
C {lab_pin.sym} 2700 2400 0 0 {name=l239 sig_type=std_logic lab=ab}
C {lab_pin.sym} 2740 2430 0 0 {name=l240 sig_type=std_logic lab=fE}
C {lab_pin.sym} 2740 2400 0 0 {name=l241 sig_type=std_logic lab=vss}
T {drives the next flop and gates} 2660 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2700 0 0 {name=MEO2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2670 0 0 {name=l242 sig_type=std_logic lab=fE}
C {lab_pin.sym} 180 2700 0 0 {name=l243 sig_type=std_logic lab=yE}
C {lab_pin.sym} 220 2730 0 0 {name=l244 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2700 0 0 {name=l245 sig_type=std_logic lab=vss}
T {drives the next flop and gates} 140 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2700 0 0 {name=MER l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2670 0 0 {name=l246 sig_type=std_logic lab=xE}
C {lab_pin.sym} 540 2700 0 0 {name=l247 sig_type=std_logic lab=rst}
C {lab_pin.sym} 580 2730 0 0 {name=l248 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 2700 0 0 {name=l249 sig_type=std_logic lab=vss}
T {reset holds x low, beats the stage-one pull-up} 500 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 2700 0 0 {name=MCIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 2730 0 0 {name=l250 sig_type=std_logic lab=cb}
C {lab_pin.sym} 900 2700 0 0 {name=l251 sig_type=std_logic lab=c}
C {lab_pin.sym} 940 2670 0 0 {name=l252 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 2700 0 0 {name=l253 sig_type=std_logic lab=vdd}
T {feeds flop D and the div driver} 860 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2700 0 0 {name=MCIN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2670 0 0 {name=l254 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1260 2700 0 0 {name=l255 sig_type=std_logic lab=c}
C {lab_pin.sym} 1300 2730 0 0 {name=l256 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 2700 0 0 {name=l257 sig_type=std_logic lab=vss}
T {feeds flop D and the div driver} 1220 2745 0 0 0.2 0.2 {}
T {---- div output ----} 200 2880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3000 0 0 {name=MDVP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3030 0 0 {name=l258 sig_type=std_logic lab=div}
C {lab_pin.sym} 180 3000 0 0 {name=l259 sig_type=std_logic lab=cb}
C {lab_pin.sym} 220 2970 0 0 {name=l260 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 3000 0 0 {name=l261 sig_type=std_logic lab=vdd}
T {drives PFD, sampler and 10 fF} 140 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 3000 0 0 {name=MDVN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2970 0 0 {name=l262 sig_type=std_logic lab=div}
C {lab_pin.sym} 540 3000 0 0 {name=l263 sig_type=std_logic lab=cb}
C {lab_pin.sym} 580 3030 0 0 {name=l264 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 3000 0 0 {name=l265 sig_type=std_logic lab=vss}
T {drives PFD, sampler and 10 fF} 500 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 920 3000 0 0 {name=CDIV model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 920 2970 0 0 {name=l266 sig_type=std_logic lab=div}
C {lab_pin.sym} 920 3030 0 0 {name=l267 sig_type=std_logic lab=vss}
T {route to PFD and sampler} 860 3045 0 0 0.2 0.2 {}
T {---- modulus control ----} 200 3180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3300 0 0 {name=MSEP0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3330 0 0 {name=l268 sig_type=std_logic lab=se}
C {lab_pin.sym} 180 3300 0 0 {name=l269 sig_type=std_logic lab=s}
C {lab_pin.sym} 220 3270 0 0 {name=l270 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 3300 0 0 {name=l271 sig_type=std_logic lab=vdd}
T {minimum, changes once per five} 140 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 3300 0 0 {name=MSEP1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 3330 0 0 {name=l272 sig_type=std_logic lab=se}
C {lab_pin.sym} 540 3300 0 0 {name=l273 sig_type=std_logic lab=e}
C {lab_pin.sym} 580 3270 0 0 {name=l274 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 3300 0 0 {name=l275 sig_type=std_logic lab=vdd}
T {minimum, changes once per five} 500 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 3300 0 0 {name=MSEN0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 3270 0 0 {name=l276 sig_type=std_logic lab=se}
C {lab_pin.sym} 900 3300 0 0 {name=l277 sig_type=std_logic lab=s}
C {lab_pin.sym} 940 3330 0 0 {name=l278 sig_type=std_logic lab=kse}
C {lab_pin.sym} 940 3300 0 0 {name=l279 sig_type=std_logic lab=vss}
T {minimum, changes once per five} 860 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 3300 0 0 {name=MSEN1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 3270 0 0 {name=l280 sig_type=std_logic lab=kse}
C {lab_pin.sym} 1260 3300 0 0 {name=l281 sig_type=std_logic lab=e}
C {lab_pin.sym} 1300 3330 0 0 {name=l282 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 3300 0 0 {name=l283 sig_type=std_logic lab=vss}
T {minimum, changes once per five} 1220 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 3300 0 0 {name=MMP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 3330 0 0 {name=l284 sig_type=std_logic lab=suM}
C {lab_pin.sym} 1620 3300 0 0 {name=l285 sig_type=std_logic lab=se}
C {lab_pin.sym} 1660 3270 0 0 {name=l286 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 3300 0 0 {name=l287 sig_type=std_logic lab=vdd}
T {charges x within clock low, 2.9 GHz} 1580 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3300 0 0 {name=MMP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 3330 0 0 {name=l288 sig_type=std_logic lab=uM}
C {lab_pin.sym} 1980 3300 0 0 {name=l289 sig_type=std_logic lab=b}
C {lab_pin.sym} 2020 3270 0 0 {name=l290 sig_type=std_logic lab=suM}
C {lab_pin.sym} 2020 3300 0 0 {name=l291 sig_type=std_logic lab=vdd}
T {charges x within clock low, 2.9 GHz} 1940 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 3300 0 0 {name=MMK1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 3330 0 0 {name=l292 sig_type=std_logic lab=xM}
C {lab_pin.sym} 2340 3300 0 0 {name=l293 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2380 3270 0 0 {name=l294 sig_type=std_logic lab=uM}
C {lab_pin.sym} 2380 3300 0 0 {name=l295 sig_type=std_logic lab=vdd}
T {charges x within clock low, 2.9 GHz} 2300 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 3300 0 0 {name=MMN0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 3270 0 0 {name=l296 sig_type=std_logic lab=xM}
C {lab_pin.sym} 2700 3300 0 0 {name=l297 sig_type=std_logic lab=se}
C {lab_pin.sym} 2740 3330 0 0 {name=l298 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 3300 0 0 {name=l299 sig_type=std_logic lab=vss}
T {discharges x, 2.9 GHz} 2660 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3600 0 0 {name=MMN1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3570 0 0 {name=l300 sig_type=std_logic lab=xM}
C {lab_pin.sym} 180 3600 0 0 {name=l301 sig_type=std_logic lab=b}
C {lab_pin.sym} 220 3630 0 0 {name=l302 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 3600 0 0 {name=l303 sig_type=std_logic lab=vss}
T {discharges x, 2.9 GHz} 140 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 3600 0 0 {name=MMK2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 3630 0 0 {name=l304 sig_type=std_logic lab=yM}
C {lab_pin.sym} 540 3600 0 0 {name=l305 sig_type=std_logic lab=clk}
C {lab_pin.sym} 580 3570 0 0 {name=l306 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 3600 0 0 {name=l307 sig_type=std_logic lab=vdd}
T {restores y within clock low} 500 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 3600 0 0 {name=MME2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 3570 0 0 {name=l308 sig_type=std_logic lab=yM}
C {lab_pin.sym} 900 3600 0 0 {name=l309 sig_type=std_logic lab=xM}
C {lab_pin.sym} 940 3630 0 0 {name=l310 sig_type=std_logic lab=nM}
C {lab_pin.sym} 940 3600 0 0 {name=l311 sig_type=std_logic lab=vss}
T {discharges y early in clock high} 860 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 3600 0 0 {name=MMK3 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 3570 0 0 {name=l312 sig_type=std_logic lab=nM}
C {lab_pin.sym} 1260 3600 0 0 {name=l313 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1300 3630 0 0 {name=l314 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 3600 0 0 {name=l315 sig_type=std_logic lab=vss}
T {discharges y early in clock high} 1220 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 3600 0 0 {name=MMO1 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 3630 0 0 {name=l316 sig_type=std_logic lab=mc}
C {lab_pin.sym} 1620 3600 0 0 {name=l317 sig_type=std_logic lab=yM}
C {lab_pin.sym} 1660 3570 0 0 {name=l318 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 3600 0 0 {name=l319 sig_type=std_logic lab=vdd}
T {fast edge, sets mc timing} 1580 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3600 0 0 {name=MMK4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3570 0 0 {name=l320 sig_type=std_logic lab=mc}
C {lab_pin.sym} 1980 3600 0 0 {name=l321 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2020 3630 0 0 {name=l322 sig_type=std_logic lab=fM}
C {lab_pin.sym} 2020 3600 0 0 {name=l323 sig_type=std_logic lab=vss}
T {slow fall adds hold margin} 1940 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 3600 0 0 {name=MMO2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 3570 0 0 {name=l324 sig_type=std_logic lab=fM}
C {lab_pin.sym} 2340 3600 0 0 {name=l325 sig_type=std_logic lab=yM}
C {lab_pin.sym} 2380 3630 0 0 {name=l326 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 3600 0 0 {name=l327 sig_type=std_logic lab=vss}
T {slow fall adds hold margin} 2300 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2720 3600 0 0 {name=CMC model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2720 3570 0 0 {name=l328 sig_type=std_logic lab=mc}
C {lab_pin.sym} 2720 3630 0 0 {name=l329 sig_type=std_logic lab=vss}
T {route to prescaler} 2660 3645 0 0 0.2 0.2 {}
