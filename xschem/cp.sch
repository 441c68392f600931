v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cp.sch
Current-steering charge pump with trim and gain
------------------------------------------------------------} -300 -800 0 0 0.5 0.5 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=ib}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=up}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=upb}
C {ipin.sym} -300 -250 0 0 {name=p6 lab=dn}
C {ipin.sym} -300 -220 0 0 {name=p7 lab=dnb}
C {ipin.sym} -300 -190 0 0 {name=p8 lab=en}
C {ipin.sym} -300 -160 0 0 {name=p9 lab=trim3}
C {ipin.sym} -300 -130 0 0 {name=p10 lab=trim2}
C {ipin.sym} -300 -100 0 0 {name=p11 lab=trim1}
C {ipin.sym} -300 -70 0 0 {name=p12 lab=trim0}
C {ipin.sym} -300 -40 0 0 {name=p13 lab=gain1}
C {ipin.sym} -300 -10 0 0 {name=p14 lab=gain0}
C {iopin.sym} -300 20 0 0 {name=p15 lab=out}
T {reference and gain} 0 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -400 0 0 {name=M1 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -430 0 0 {name=l16 sig_type=std_logic lab=ib}
C {lab_pin.sym} 80 -400 2 0 {name=l17 sig_type=std_logic lab=ib}
C {lab_pin.sym} 120 -370 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -400 0 0 {name=l19 sig_type=std_logic lab=vss}
T {input diode, 20 uA as two 10 uA units} 150 -450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=M2 l=1u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l20 sig_type=std_logic lab=nref}
C {lab_pin.sym} 380 -400 2 0 {name=l21 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 -370 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -400 0 0 {name=l23 sig_type=std_logic lab=vss}
T {three units, the 300 uA base} 450 -450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -400 0 0 {name=M3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 0 {name=l24 sig_type=std_logic lab=nga}
C {lab_pin.sym} 680 -400 2 0 {name=l25 sig_type=std_logic lab=ib}
C {lab_pin.sym} 720 -370 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -400 0 0 {name=l27 sig_type=std_logic lab=vss}
T {one unit for gain0} 750 -450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -150 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -180 0 0 {name=l28 sig_type=std_logic lab=nref}
C {lab_pin.sym} 680 -150 2 0 {name=l29 sig_type=std_logic lab=gain0}
C {lab_pin.sym} 720 -120 0 0 {name=l30 sig_type=std_logic lab=nga}
C {lab_pin.sym} 720 -150 0 0 {name=l31 sig_type=std_logic lab=vss}
T {gain0 switch} 750 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -400 0 0 {name=M5 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l32 sig_type=std_logic lab=ngb}
C {lab_pin.sym} 980 -400 2 0 {name=l33 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1020 -370 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -400 0 0 {name=l35 sig_type=std_logic lab=vss}
T {two units for gain1} 1050 -450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -150 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 0 {name=l36 sig_type=std_logic lab=nref}
C {lab_pin.sym} 980 -150 2 0 {name=l37 sig_type=std_logic lab=gain1}
C {lab_pin.sym} 1020 -120 0 0 {name=l38 sig_type=std_logic lab=ngb}
C {lab_pin.sym} 1020 -150 0 0 {name=l39 sig_type=std_logic lab=vss}
T {gain1 switch} 1050 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l40 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 380 -150 2 0 {name=l41 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 -120 0 0 {name=l42 sig_type=std_logic lab=nref}
C {lab_pin.sym} 420 -150 0 0 {name=l43 sig_type=std_logic lab=vss}
T {en cuts the reference} 450 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=M8 l=0.5u w=30u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 130 0 0 {name=l44 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 80 100 2 0 {name=l45 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 120 70 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 100 0 0 {name=l47 sig_type=std_logic lab=vdd}
T {UP reference diode, 5 fingers at 8 uA} 150 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l48 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 380 100 2 0 {name=l49 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 70 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 100 0 0 {name=l51 sig_type=std_logic lab=vdd}
T {parks pbias at vdd when off} 450 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=M10 l=0.5u w=30u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 130 0 0 {name=l52 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 680 100 2 0 {name=l53 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 720 70 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 100 0 0 {name=l55 sig_type=std_logic lab=vdd}
T {copies the reference to the DN side} 750 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M11 l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l56 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 980 100 2 0 {name=l57 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1020 130 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=l59 sig_type=std_logic lab=vss}
T {DN reference diode, 5 fingers at 8 uA} 1050 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 130 0 0 {name=l60 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1280 100 2 0 {name=l61 sig_type=std_logic lab=en}
C {lab_pin.sym} 1320 70 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 100 0 0 {name=l63 sig_type=std_logic lab=vdd}
T {en inverter} 1350 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 350 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 320 0 0 {name=l64 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1280 350 2 0 {name=l65 sig_type=std_logic lab=en}
C {lab_pin.sym} 1320 380 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 350 0 0 {name=l67 sig_type=std_logic lab=vss}
T {en inverter} 1350 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 350 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 320 0 0 {name=l68 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 980 350 2 0 {name=l69 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1020 380 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 350 0 0 {name=l71 sig_type=std_logic lab=vss}
T {parks nbias at vss when off} 1050 300 0 0 0.25 0.25 {}
T {UP source and trim} 0 620 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 750 0 0 {name=M15 l=0.5u w=252u ng=42 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 780 0 0 {name=l72 sig_type=std_logic lab=upsrc}
C {lab_pin.sym} 80 750 2 0 {name=l73 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 120 720 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 750 0 0 {name=l75 sig_type=std_logic lab=vdd}
T {fixed 84 %, 42 fingers} 150 700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 750 0 0 {name=M16 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 780 0 0 {name=l76 sig_type=std_logic lab=upsrc}
C {lab_pin.sym} 380 750 2 0 {name=l77 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 420 720 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 750 0 0 {name=l79 sig_type=std_logic lab=vdd}
T {2 % step, 1 finger} 450 700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=l80 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 380 1000 2 0 {name=l81 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 420 970 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1000 0 0 {name=l83 sig_type=std_logic lab=vdd}
T {off: gate to vdd} 450 950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1250 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1220 0 0 {name=l84 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 380 1250 2 0 {name=l85 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 420 1280 0 0 {name=l86 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 420 1250 0 0 {name=l87 sig_type=std_logic lab=vss}
T {on: gate to pbias, wide because it runs near threshold} 450 1200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 750 0 0 {name=M17 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 780 0 0 {name=l88 sig_type=std_logic lab=upsrc}
C {lab_pin.sym} 680 750 2 0 {name=l89 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 720 720 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 750 0 0 {name=l91 sig_type=std_logic lab=vdd}
T {4 % step, 2 fingers} 750 700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1000 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1030 0 0 {name=l92 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 680 1000 2 0 {name=l93 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 720 970 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1000 0 0 {name=l95 sig_type=std_logic lab=vdd}
T {off: gate to vdd} 750 950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1250 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1220 0 0 {name=l96 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 680 1250 2 0 {name=l97 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 720 1280 0 0 {name=l98 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 720 1250 0 0 {name=l99 sig_type=std_logic lab=vss}
T {on: gate to pbias, wide because it runs near threshold} 750 1200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 750 0 0 {name=M18 l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 780 0 0 {name=l100 sig_type=std_logic lab=upsrc}
C {lab_pin.sym} 980 750 2 0 {name=l101 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1020 720 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 750 0 0 {name=l103 sig_type=std_logic lab=vdd}
T {8 % step, 4 fingers} 1050 700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1030 0 0 {name=l104 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 980 1000 2 0 {name=l105 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1020 970 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1000 0 0 {name=l107 sig_type=std_logic lab=vdd}
T {off: gate to vdd} 1050 950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1250 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1220 0 0 {name=l108 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 980 1250 2 0 {name=l109 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1020 1280 0 0 {name=l110 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1020 1250 0 0 {name=l111 sig_type=std_logic lab=vss}
T {on: gate to pbias, wide because it runs near threshold} 1050 1200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 750 0 0 {name=M19 l=0.5u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 780 0 0 {name=l112 sig_type=std_logic lab=upsrc}
C {lab_pin.sym} 1280 750 2 0 {name=l113 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 1320 720 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 750 0 0 {name=l115 sig_type=std_logic lab=vdd}
T {16 % step, 8 fingers} 1350 700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1000 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1030 0 0 {name=l116 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 1280 1000 2 0 {name=l117 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1320 970 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 1000 0 0 {name=l119 sig_type=std_logic lab=vdd}
T {off: gate to vdd} 1350 950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1250 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1220 0 0 {name=l120 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1280 1250 2 0 {name=l121 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1320 1280 0 0 {name=l122 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 1320 1250 0 0 {name=l123 sig_type=std_logic lab=vss}
T {on: gate to pbias, wide because it runs near threshold} 1350 1200 0 0 0.25 0.25 {}
T {The trim bits switch the branch gates, not the drains, so no switch drop eats the 0.25 V headroom above out.} 1600 750 0 0 0.25 0.25 {}
T {steering} 0 1500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1620 0 0 {name=M28 l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1650 0 0 {name=l124 sig_type=std_logic lab=out}
C {lab_pin.sym} 80 1620 2 0 {name=l125 sig_type=std_logic lab=upb}
C {lab_pin.sym} 120 1590 0 0 {name=l126 sig_type=std_logic lab=upsrc}
C {lab_pin.sym} 120 1620 0 0 {name=l127 sig_type=std_logic lab=vdd}
T {UP to out, 0.15 V drop at 400 uA} 150 1570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1620 0 0 {name=M29 l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1650 0 0 {name=l128 sig_type=std_logic lab=dump}
C {lab_pin.sym} 380 1620 2 0 {name=l129 sig_type=std_logic lab=up}
C {lab_pin.sym} 420 1590 0 0 {name=l130 sig_type=std_logic lab=upsrc}
C {lab_pin.sym} 420 1620 0 0 {name=l131 sig_type=std_logic lab=vdd}
T {UP to dump, as M28} 450 1570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1870 0 0 {name=M30 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1840 0 0 {name=l132 sig_type=std_logic lab=out}
C {lab_pin.sym} 80 1870 2 0 {name=l133 sig_type=std_logic lab=dn}
C {lab_pin.sym} 120 1900 0 0 {name=l134 sig_type=std_logic lab=dnsrc}
C {lab_pin.sym} 120 1870 0 0 {name=l135 sig_type=std_logic lab=vss}
T {DN to out, 0.15 V drop at 400 uA} 150 1820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1870 0 0 {name=M31 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1840 0 0 {name=l136 sig_type=std_logic lab=dump}
C {lab_pin.sym} 380 1870 2 0 {name=l137 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 420 1900 0 0 {name=l138 sig_type=std_logic lab=dnsrc}
C {lab_pin.sym} 420 1870 0 0 {name=l139 sig_type=std_logic lab=vss}
T {DN to dump, as M30} 450 1820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1870 0 0 {name=M32 l=1u w=94u ng=47 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1840 0 0 {name=l140 sig_type=std_logic lab=dnsrc}
C {lab_pin.sym} 680 1870 2 0 {name=l141 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 720 1900 0 0 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1870 0 0 {name=l143 sig_type=std_logic lab=vss}
T {DN source, 47 fingers balance UP at out = 0.6 V} 750 1820 0 0 0.25 0.25 {}
T {dump amplifier} 0 2150 0 0 0.4 0.4 {}
T {Two unity-gain OTAs of opposite input type drive dump together, so one of them follows out over 0.25 to 0.95 V.} 1600 2150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2500 0 0 {name=M33 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2470 0 0 {name=l144 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 80 2500 2 0 {name=l145 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 120 2530 0 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 2500 0 0 {name=l147 sig_type=std_logic lab=vss}
T {32 uA tail covers the trim error} 150 2450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2500 0 0 {name=M34 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2470 0 0 {name=l148 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 380 2500 2 0 {name=l149 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 2530 0 0 {name=l150 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 420 2500 0 0 {name=l151 sig_type=std_logic lab=vss}
T {NMOS pair, upper range} 450 2450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2500 0 0 {name=M35 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2470 0 0 {name=l152 sig_type=std_logic lab=dump}
C {lab_pin.sym} 680 2500 2 0 {name=l153 sig_type=std_logic lab=dump}
C {lab_pin.sym} 720 2530 0 0 {name=l154 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 720 2500 0 0 {name=l155 sig_type=std_logic lab=vss}
T {matches M34} 750 2450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2250 0 0 {name=M36 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2280 0 0 {name=l156 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 380 2250 2 0 {name=l157 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 420 2220 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 2250 0 0 {name=l159 sig_type=std_logic lab=vdd}
T {mirror load} 450 2200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2250 0 0 {name=M37 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2280 0 0 {name=l160 sig_type=std_logic lab=dump}
C {lab_pin.sym} 680 2250 2 0 {name=l161 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 720 2220 0 0 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 2250 0 0 {name=l163 sig_type=std_logic lab=vdd}
T {matches M36} 750 2200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2250 0 0 {name=M38 l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2280 0 0 {name=l164 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 980 2250 2 0 {name=l165 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1020 2220 0 0 {name=l166 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 2250 0 0 {name=l167 sig_type=std_logic lab=vdd}
T {32 uA tail covers the trim error} 1050 2200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2500 0 0 {name=M39 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2530 0 0 {name=l168 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 1280 2500 2 0 {name=l169 sig_type=std_logic lab=out}
C {lab_pin.sym} 1320 2470 0 0 {name=l170 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 1320 2500 0 0 {name=l171 sig_type=std_logic lab=vdd}
T {PMOS pair, lower range} 1350 2450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2500 0 0 {name=M40 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2530 0 0 {name=l172 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1580 2500 2 0 {name=l173 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1620 2470 0 0 {name=l174 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 1620 2500 0 0 {name=l175 sig_type=std_logic lab=vdd}
T {matches M39} 1650 2450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2750 0 0 {name=M41 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2720 0 0 {name=l176 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 1280 2750 2 0 {name=l177 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 1320 2780 0 0 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 2750 0 0 {name=l179 sig_type=std_logic lab=vss}
T {mirror load} 1350 2700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2750 0 0 {name=M42 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2720 0 0 {name=l180 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1580 2750 2 0 {name=l181 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 1620 2780 0 0 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2750 0 0 {name=l183 sig_type=std_logic lab=vss}
T {matches M41} 1650 2700 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1900 2500 0 0 {name=C1 model=cap_cmim w=37e-6 l=37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 2470 0 0 {name=l184 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1900 2530 0 0 {name=l185 sig_type=std_logic lab=vss}
T {2 pF holds dump through UP-only or DN-only pulses} 1950 2450 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1900 100 0 0 {name=C8 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 70 0 0 {name=l186 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 130 0 0 {name=l187 sig_type=std_logic lab=pbias}
T {1 pF keeps switch kickback off pbias} 1950 50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1900 350 0 0 {name=C9 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 320 0 0 {name=l188 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1900 380 0 0 {name=l189 sig_type=std_logic lab=vss}
T {1 pF keeps switch kickback off nbias} 1950 300 0 0 0.25 0.25 {}
T {wire loads} 0 3000 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 100 3150 0 0 {name=C2 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 100 3120 0 0 {name=l190 sig_type=std_logic lab=upsrc}
C {lab_pin.sym} 100 3180 0 0 {name=l191 sig_type=std_logic lab=vss}
T {wide source drains} 150 3100 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 250 3150 0 0 {name=C3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 250 3120 0 0 {name=l192 sig_type=std_logic lab=dnsrc}
C {lab_pin.sym} 250 3180 0 0 {name=l193 sig_type=std_logic lab=vss}
T {wire estimate} 300 3100 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 400 3150 0 0 {name=C4 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 400 3120 0 0 {name=l194 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 400 3180 0 0 {name=l195 sig_type=std_logic lab=vss}
T {wire estimate} 450 3100 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 550 3150 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 550 3120 0 0 {name=l196 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 550 3180 0 0 {name=l197 sig_type=std_logic lab=vss}
T {wire estimate} 600 3100 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 700 3150 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 3120 0 0 {name=l198 sig_type=std_logic lab=dump}
C {lab_pin.sym} 700 3180 0 0 {name=l199 sig_type=std_logic lab=vss}
T {wire estimate} 750 3100 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 850 3150 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 850 3120 0 0 {name=l200 sig_type=std_logic lab=out}
C {lab_pin.sym} 850 3180 0 0 {name=l201 sig_type=std_logic lab=vss}
T {wire estimate} 900 3100 0 0 0.25 0.25 {}
