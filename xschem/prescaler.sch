v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
prescaler.sch
CML divide-by-2/3 with CMOS output
--------------------------------------------------------} 0 -700 0 0 0.5 0.5 {}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -460 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -420 0 0 {name=p3 lab=ib}
C {ipin.sym} -300 -380 0 0 {name=p4 lab=inp}
C {ipin.sym} -300 -340 0 0 {name=p5 lab=inn}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=mc}
C {ipin.sym} -300 -260 0 0 {name=p7 lab=en}
C {opin.sym} -300 -220 0 0 {name=p8 lab=out}
T {---- bias and enable ----} 200 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MBD l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 sig_type=std_logic lab=ib}
C {lab_pin.sym} 180 0 0 0 {name=l10 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {0.4 u puts clock bias near 0.72 V} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MENP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 30 0 0 {name=l13 sig_type=std_logic lab=enb}
C {lab_pin.sym} 540 0 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 580 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {minimum size, static} 500 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 0 0 0 {name=MENN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -30 0 0 {name=l17 sig_type=std_logic lab=enb}
C {lab_pin.sym} 900 0 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 940 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {minimum size, static} 860 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l21 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1260 0 0 0 {name=l22 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1300 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {pulls clock bias low in standby} 1220 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 0 0 0 {name=MMCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 30 0 0 {name=l25 sig_type=std_logic lab=mcb}
C {lab_pin.sym} 1620 0 0 0 {name=l26 sig_type=std_logic lab=mc}
C {lab_pin.sym} 1660 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {mc complement, 20 ps edge} 1580 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MMCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l29 sig_type=std_logic lab=mcb}
C {lab_pin.sym} 1980 0 0 0 {name=l30 sig_type=std_logic lab=mc}
C {lab_pin.sym} 2020 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {mc complement, 20 ps edge} 1940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2360 0 0 0 {name=CMC model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2360 -30 0 0 {name=l33 sig_type=std_logic lab=mcb}
C {lab_pin.sym} 2360 30 0 0 {name=l34 sig_type=std_logic lab=vss}
T {mc complement wire} 2300 45 0 0 0.2 0.2 {}
T {---- tank coupling ----} 200 180 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=CCP model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l35 sig_type=std_logic lab=inp}
C {lab_pin.sym} 200 330 0 0 {name=l36 sig_type=std_logic lab=ckp}
T {54 fF keeps about 60% of tank swing} 140 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 300 0 0 {name=CCN model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 270 0 0 {name=l37 sig_type=std_logic lab=inn}
C {lab_pin.sym} 560 330 0 0 {name=l38 sig_type=std_logic lab=ckn}
T {54 fF keeps about 60% of tank swing} 500 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 300 0 0 {name=RBP w=0.5e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 270 0 0 {name=l39 sig_type=std_logic lab=ib}
C {lab_pin.sym} 920 330 0 0 {name=l40 sig_type=std_logic lab=ckp}
T {6.4 k, high-pass near 300 MHz} 860 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 300 0 0 {name=RBN w=0.5e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 270 0 0 {name=l41 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1280 330 0 0 {name=l42 sig_type=std_logic lab=ckn}
T {6.4 k, high-pass near 300 MHz} 1220 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1640 300 0 0 {name=CKP model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1640 270 0 0 {name=l43 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1640 330 0 0 {name=l44 sig_type=std_logic lab=vss}
T {clock line over four latches} 1580 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 300 0 0 {name=CKN model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l45 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 2000 330 0 0 {name=l46 sig_type=std_logic lab=vss}
T {clock line over four latches} 1940 345 0 0 0.2 0.2 {}
T {---- first flip-flop, master with NOR ----} 200 480 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=R1P w=1e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 630 0 0 {name=l48 sig_type=std_logic lab=m1p}
T {1.5 k load, 0.5 V swing} 140 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 600 0 0 {name=R1N w=1e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 570 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 630 0 0 {name=l50 sig_type=std_logic lab=m1n}
T {1.5 k load, 0.5 V swing} 500 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 600 0 0 {name=M1A l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 570 0 0 {name=l51 sig_type=std_logic lab=m1p}
C {lab_pin.sym} 900 600 0 0 {name=l52 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 940 630 0 0 {name=l53 sig_type=std_logic lab=t1}
C {lab_pin.sym} 940 600 0 0 {name=l54 sig_type=std_logic lab=vss}
T {q1 input, as a track device} 860 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 600 0 0 {name=M1B l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=l55 sig_type=std_logic lab=m1p}
C {lab_pin.sym} 1260 600 0 0 {name=l56 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 1300 630 0 0 {name=l57 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1300 600 0 0 {name=l58 sig_type=std_logic lab=vss}
T {q2 input, as a track device} 1220 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 600 0 0 {name=M1C l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 570 0 0 {name=l59 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1620 600 0 0 {name=l60 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 1660 630 0 0 {name=l61 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1660 600 0 0 {name=l62 sig_type=std_logic lab=vss}
T {series q1b, wider for the stack} 1580 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M1D l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l63 sig_type=std_logic lab=m1n}
C {lab_pin.sym} 1980 600 0 0 {name=l64 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 2020 630 0 0 {name=l65 sig_type=std_logic lab=y1}
C {lab_pin.sym} 2020 600 0 0 {name=l66 sig_type=std_logic lab=vss}
T {series q2b, wider for the stack} 1940 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 600 0 0 {name=M1HP l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 570 0 0 {name=l67 sig_type=std_logic lab=m1n}
C {lab_pin.sym} 2340 600 0 0 {name=l68 sig_type=std_logic lab=m1p}
C {lab_pin.sym} 2380 630 0 0 {name=l69 sig_type=std_logic lab=h1}
C {lab_pin.sym} 2380 600 0 0 {name=l70 sig_type=std_logic lab=vss}
T {5 u for gm R near 2, regenerates} 2300 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 600 0 0 {name=M1HN l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 570 0 0 {name=l71 sig_type=std_logic lab=m1p}
C {lab_pin.sym} 2700 600 0 0 {name=l72 sig_type=std_logic lab=m1n}
C {lab_pin.sym} 2740 630 0 0 {name=l73 sig_type=std_logic lab=h1}
C {lab_pin.sym} 2740 600 0 0 {name=l74 sig_type=std_logic lab=vss}
T {5 u for gm R near 2, regenerates} 2660 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=M1CT l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l75 sig_type=std_logic lab=t1}
C {lab_pin.sym} 180 900 0 0 {name=l76 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 220 930 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 900 0 0 {name=l78 sig_type=std_logic lab=vss}
T {clock is the tail, 10:1 of ib diode} 140 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 900 0 0 {name=M1CH l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 870 0 0 {name=l79 sig_type=std_logic lab=h1}
C {lab_pin.sym} 540 900 0 0 {name=l80 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 580 930 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 900 0 0 {name=l82 sig_type=std_logic lab=vss}
T {clock is the tail, 10:1 of ib diode} 500 945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 920 900 0 0 {name=C1P model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l83 sig_type=std_logic lab=m1p}
C {lab_pin.sym} 920 930 0 0 {name=l84 sig_type=std_logic lab=vss}
T {wire to next latch} 860 945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 900 0 0 {name=C1N model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1280 870 0 0 {name=l85 sig_type=std_logic lab=m1n}
C {lab_pin.sym} 1280 930 0 0 {name=l86 sig_type=std_logic lab=vss}
T {wire to next latch} 1220 945 0 0 0.2 0.2 {}
T {---- first flip-flop, slave ----} 200 1080 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 200 1200 0 0 {name=R2P w=1e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1170 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 1230 0 0 {name=l88 sig_type=std_logic lab=q1p}
T {1.5 k load, 0.5 V swing} 140 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 1200 0 0 {name=R2N w=1e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 1170 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1230 0 0 {name=l90 sig_type=std_logic lab=q1n}
T {1.5 k load, 0.5 V swing} 500 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1200 0 0 {name=M2TP l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1170 0 0 {name=l91 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 900 1200 0 0 {name=l92 sig_type=std_logic lab=m1p}
C {lab_pin.sym} 940 1230 0 0 {name=l93 sig_type=std_logic lab=t2}
C {lab_pin.sym} 940 1200 0 0 {name=l94 sig_type=std_logic lab=vss}
T {5 u for gm R near 2} 860 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1200 0 0 {name=M2TN l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 0 {name=l95 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 1260 1200 0 0 {name=l96 sig_type=std_logic lab=m1n}
C {lab_pin.sym} 1300 1230 0 0 {name=l97 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1300 1200 0 0 {name=l98 sig_type=std_logic lab=vss}
T {5 u for gm R near 2} 1220 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1200 0 0 {name=M2HP l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1170 0 0 {name=l99 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 1620 1200 0 0 {name=l100 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 1660 1230 0 0 {name=l101 sig_type=std_logic lab=h2}
C {lab_pin.sym} 1660 1200 0 0 {name=l102 sig_type=std_logic lab=vss}
T {5 u for gm R near 2, regenerates} 1580 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=M2HN l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l103 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 1980 1200 0 0 {name=l104 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 2020 1230 0 0 {name=l105 sig_type=std_logic lab=h2}
C {lab_pin.sym} 2020 1200 0 0 {name=l106 sig_type=std_logic lab=vss}
T {5 u for gm R near 2, regenerates} 1940 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 1200 0 0 {name=M2CT l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1170 0 0 {name=l107 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2340 1200 0 0 {name=l108 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 2380 1230 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 1200 0 0 {name=l110 sig_type=std_logic lab=vss}
T {clock is the tail, 10:1 of ib diode} 2300 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 1200 0 0 {name=M2CH l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 1170 0 0 {name=l111 sig_type=std_logic lab=h2}
C {lab_pin.sym} 2700 1200 0 0 {name=l112 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 2740 1230 0 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 1200 0 0 {name=l114 sig_type=std_logic lab=vss}
T {clock is the tail, 10:1 of ib diode} 2660 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1500 0 0 {name=C2P model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 200 1470 0 0 {name=l115 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 200 1530 0 0 {name=l116 sig_type=std_logic lab=vss}
T {wire to next latch} 140 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 1500 0 0 {name=C2N model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 560 1470 0 0 {name=l117 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 560 1530 0 0 {name=l118 sig_type=std_logic lab=vss}
T {wire to next latch} 500 1545 0 0 0.2 0.2 {}
T {---- second flip-flop, master with AND ----} 200 1680 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 200 1800 0 0 {name=R3P w=1e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1770 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 1830 0 0 {name=l120 sig_type=std_logic lab=m2p}
T {1.5 k load, 0.5 V swing} 140 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 1800 0 0 {name=R3N w=1e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 1770 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1830 0 0 {name=l122 sig_type=std_logic lab=m2n}
T {1.5 k load, 0.5 V swing} 500 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1800 0 0 {name=M3A l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1770 0 0 {name=l123 sig_type=std_logic lab=z3}
C {lab_pin.sym} 900 1800 0 0 {name=l124 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 940 1830 0 0 {name=l125 sig_type=std_logic lab=t3}
C {lab_pin.sym} 940 1800 0 0 {name=l126 sig_type=std_logic lab=vss}
T {series q1, wider for the stack} 860 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1800 0 0 {name=M3B l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1770 0 0 {name=l127 sig_type=std_logic lab=m2n}
C {lab_pin.sym} 1260 1800 0 0 {name=l128 sig_type=std_logic lab=mc}
C {lab_pin.sym} 1300 1830 0 0 {name=l129 sig_type=std_logic lab=z3}
C {lab_pin.sym} 1300 1800 0 0 {name=l130 sig_type=std_logic lab=vss}
T {mc switch, full CMOS gate drive} 1220 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1800 0 0 {name=M3C l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1770 0 0 {name=l131 sig_type=std_logic lab=m2p}
C {lab_pin.sym} 1620 1800 0 0 {name=l132 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 1660 1830 0 0 {name=l133 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1660 1800 0 0 {name=l134 sig_type=std_logic lab=vss}
T {q1b input, as a track device} 1580 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=M3D l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l135 sig_type=std_logic lab=m2p}
C {lab_pin.sym} 1980 1800 0 0 {name=l136 sig_type=std_logic lab=mcb}
C {lab_pin.sym} 2020 1830 0 0 {name=l137 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2020 1800 0 0 {name=l138 sig_type=std_logic lab=vss}
T {forces q2 low while mc is low} 1940 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 1800 0 0 {name=M3HP l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1770 0 0 {name=l139 sig_type=std_logic lab=m2n}
C {lab_pin.sym} 2340 1800 0 0 {name=l140 sig_type=std_logic lab=m2p}
C {lab_pin.sym} 2380 1830 0 0 {name=l141 sig_type=std_logic lab=h3}
C {lab_pin.sym} 2380 1800 0 0 {name=l142 sig_type=std_logic lab=vss}
T {5 u for gm R near 2, regenerates} 2300 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 1800 0 0 {name=M3HN l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 1770 0 0 {name=l143 sig_type=std_logic lab=m2p}
C {lab_pin.sym} 2700 1800 0 0 {name=l144 sig_type=std_logic lab=m2n}
C {lab_pin.sym} 2740 1830 0 0 {name=l145 sig_type=std_logic lab=h3}
C {lab_pin.sym} 2740 1800 0 0 {name=l146 sig_type=std_logic lab=vss}
T {5 u for gm R near 2, regenerates} 2660 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2100 0 0 {name=M3CT l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2070 0 0 {name=l147 sig_type=std_logic lab=t3}
C {lab_pin.sym} 180 2100 0 0 {name=l148 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 220 2130 0 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2100 0 0 {name=l150 sig_type=std_logic lab=vss}
T {clock is the tail, 10:1 of ib diode} 140 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2100 0 0 {name=M3CH l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2070 0 0 {name=l151 sig_type=std_logic lab=h3}
C {lab_pin.sym} 540 2100 0 0 {name=l152 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 580 2130 0 0 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 2100 0 0 {name=l154 sig_type=std_logic lab=vss}
T {clock is the tail, 10:1 of ib diode} 500 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 920 2100 0 0 {name=C3P model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 920 2070 0 0 {name=l155 sig_type=std_logic lab=m2p}
C {lab_pin.sym} 920 2130 0 0 {name=l156 sig_type=std_logic lab=vss}
T {wire to next latch} 860 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 2100 0 0 {name=C3N model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1280 2070 0 0 {name=l157 sig_type=std_logic lab=m2n}
C {lab_pin.sym} 1280 2130 0 0 {name=l158 sig_type=std_logic lab=vss}
T {wire to next latch} 1220 2145 0 0 0.2 0.2 {}
T {---- second flip-flop, slave ----} 200 2280 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 200 2400 0 0 {name=R4P w=1e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2370 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 2430 0 0 {name=l160 sig_type=std_logic lab=q2p}
T {1.5 k load, 0.5 V swing} 140 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 2400 0 0 {name=R4N w=1e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 2370 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 2430 0 0 {name=l162 sig_type=std_logic lab=q2n}
T {1.5 k load, 0.5 V swing} 500 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 2400 0 0 {name=M4TP l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 2370 0 0 {name=l163 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 900 2400 0 0 {name=l164 sig_type=std_logic lab=m2p}
C {lab_pin.sym} 940 2430 0 0 {name=l165 sig_type=std_logic lab=t4}
C {lab_pin.sym} 940 2400 0 0 {name=l166 sig_type=std_logic lab=vss}
T {5 u for gm R near 2} 860 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2400 0 0 {name=M4TN l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2370 0 0 {name=l167 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 1260 2400 0 0 {name=l168 sig_type=std_logic lab=m2n}
C {lab_pin.sym} 1300 2430 0 0 {name=l169 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1300 2400 0 0 {name=l170 sig_type=std_logic lab=vss}
T {5 u for gm R near 2} 1220 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 2400 0 0 {name=M4HP l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 2370 0 0 {name=l171 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 1620 2400 0 0 {name=l172 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 1660 2430 0 0 {name=l173 sig_type=std_logic lab=h4}
C {lab_pin.sym} 1660 2400 0 0 {name=l174 sig_type=std_logic lab=vss}
T {5 u for gm R near 2, regenerates} 1580 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2400 0 0 {name=M4HN l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l175 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 1980 2400 0 0 {name=l176 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 2020 2430 0 0 {name=l177 sig_type=std_logic lab=h4}
C {lab_pin.sym} 2020 2400 0 0 {name=l178 sig_type=std_logic lab=vss}
T {5 u for gm R near 2, regenerates} 1940 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 2400 0 0 {name=M4CT l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 2370 0 0 {name=l179 sig_type=std_logic lab=t4}
C {lab_pin.sym} 2340 2400 0 0 {name=l180 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 2380 2430 0 0 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 2400 0 0 {name=l182 sig_type=std_logic lab=vss}
T {clock is the tail, 10:1 of ib diode} 2300 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 2400 0 0 {name=M4CH l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 2370 0 0 {name=l183 sig_type=std_logic lab=h4}
C {lab_pin.sym} 2700 2400 0 0 {name=l184 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 2740 2430 0 0 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 2400 0 0 {name=l186 sig_type=std_logic lab=vss}
T {clock is the tail, 10:1 of ib diode} 2660 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 2700 0 0 {name=C4P model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 200 2670 0 0 {name=l187 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 200 2730 0 0 {name=l188 sig_type=std_logic lab=vss}
T {wire to next latch} 140 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 2700 0 0 {name=C4N model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 560 2670 0 0 {name=l189 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 560 2730 0 0 {name=l190 sig_type=std_logic lab=vss}
T {wire to next latch} 500 2745 0 0 0.2 0.2 {}
T {---- CML to CMOS ----} 200 2880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3000 0 0 {name=MXT l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2970 0 0 {name=l191 sig_type=std_logic lab=xt}
C {lab_pin.sym} 180 3000 0 0 {name=l192 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 3030 0 0 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 3000 0 0 {name=l194 sig_type=std_logic lab=vss}
T {tail, 15:1 of ib diode for slew} 140 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 3000 0 0 {name=MXA l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2970 0 0 {name=l195 sig_type=std_logic lab=xa}
C {lab_pin.sym} 540 3000 0 0 {name=l196 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 580 3030 0 0 {name=l197 sig_type=std_logic lab=xt}
C {lab_pin.sym} 580 3000 0 0 {name=l198 sig_type=std_logic lab=vss}
T {3 u steers fully on 0.5 V swing} 500 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 3000 0 0 {name=MXB l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 2970 0 0 {name=l199 sig_type=std_logic lab=xo}
C {lab_pin.sym} 900 3000 0 0 {name=l200 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 940 3030 0 0 {name=l201 sig_type=std_logic lab=xt}
C {lab_pin.sym} 940 3000 0 0 {name=l202 sig_type=std_logic lab=vss}
T {3 u steers fully on 0.5 V swing} 860 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 3000 0 0 {name=MXC l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 3030 0 0 {name=l203 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1260 3000 0 0 {name=l204 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1300 2970 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 3000 0 0 {name=l206 sig_type=std_logic lab=vdd}
T {mirror load, strong pull-up edge} 1220 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 3000 0 0 {name=MXD l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 3030 0 0 {name=l207 sig_type=std_logic lab=xo}
C {lab_pin.sym} 1620 3000 0 0 {name=l208 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1660 2970 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 3000 0 0 {name=l210 sig_type=std_logic lab=vdd}
T {mirror load, strong pull-up edge} 1580 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3000 0 0 {name=MI1P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 3030 0 0 {name=l211 sig_type=std_logic lab=xi}
C {lab_pin.sym} 1980 3000 0 0 {name=l212 sig_type=std_logic lab=xo}
C {lab_pin.sym} 2020 2970 0 0 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 3000 0 0 {name=l214 sig_type=std_logic lab=vdd}
T {trips below mid-rail, widens clock high} 1940 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 3000 0 0 {name=MI1N l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 2970 0 0 {name=l215 sig_type=std_logic lab=xi}
C {lab_pin.sym} 2340 3000 0 0 {name=l216 sig_type=std_logic lab=xo}
C {lab_pin.sym} 2380 3030 0 0 {name=l217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 3000 0 0 {name=l218 sig_type=std_logic lab=vss}
T {trips below mid-rail, widens clock high} 2300 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 3000 0 0 {name=MI2P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 3030 0 0 {name=l219 sig_type=std_logic lab=out}
C {lab_pin.sym} 2700 3000 0 0 {name=l220 sig_type=std_logic lab=xi}
C {lab_pin.sym} 2740 2970 0 0 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 3000 0 0 {name=l222 sig_type=std_logic lab=vdd}
T {drives 14 fF of counter clocks} 2660 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3300 0 0 {name=MI2N l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3270 0 0 {name=l223 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 3300 0 0 {name=l224 sig_type=std_logic lab=xi}
C {lab_pin.sym} 220 3330 0 0 {name=l225 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 3300 0 0 {name=l226 sig_type=std_logic lab=vss}
T {drives 14 fF of counter clocks} 140 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 3300 0 0 {name=CXO model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 560 3270 0 0 {name=l227 sig_type=std_logic lab=xo}
C {lab_pin.sym} 560 3330 0 0 {name=l228 sig_type=std_logic lab=vss}
T {amplifier output wire} 500 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 920 3300 0 0 {name=COUT model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 920 3270 0 0 {name=l229 sig_type=std_logic lab=out}
C {lab_pin.sym} 920 3330 0 0 {name=l230 sig_type=std_logic lab=vss}
T {route to counter} 860 3345 0 0 0.2 0.2 {}
