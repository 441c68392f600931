v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
prescaler.sch
CML divide-by-2/3 with CMOS output
--------------------------------------------------------} -900 -900 0 0 0.5 0.5 {}
C {iopin.sym} -900 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 1040 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 480 0 0 {name=p3 lab=ib}
C {ipin.sym} -900 230 0 0 {name=p4 lab=inp}
C {ipin.sym} -900 370 0 0 {name=p5 lab=inn}
C {ipin.sym} -900 860 0 0 {name=p6 lab=mc}
C {ipin.sym} -900 670 0 0 {name=p7 lab=en}
C {opin.sym} 3340 -580 0 0 {name=p8 lab=out}
T {---- tank coupling ----} -900 160 0 0 0.4 0.4 {}
N -900 230 -790 230 {lab=inp}
C {sg13g2_pr/cap_cmim.sym} -760 230 3 0 {name=CCP model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
N -900 370 -790 370 {lab=inn}
C {sg13g2_pr/cap_cmim.sym} -760 370 3 0 {name=CCN model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
T {54 fF each, keeps about
60% of tank swing} -890 290 0 0 0.2 0.2 {}
N -730 230 -700 230 {lab=ckp}
N -700 230 -700 290 {lab=ckp}
N -700 290 -640 290 {lab=ckp}
N -730 370 -700 370 {lab=ckn}
N -700 370 -700 330 {lab=ckn}
N -700 330 -560 330 {lab=ckn}
C {sg13g2_pr/rppd.sym} -640 230 0 0 {name=RBP w=0.5e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -640 200 0 0 {name=l1 sig_type=std_logic lab=ib}
N -640 260 -640 290 {lab=ckp}
C {lab_pin.sym} -640 290 0 0 {name=l2 sig_type=std_logic lab=ckp}
C {sg13g2_pr/rppd.sym} -560 390 2 0 {name=RBN w=0.5e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -560 420 0 0 {name=l3 sig_type=std_logic lab=ib}
N -560 360 -560 330 {lab=ckn}
C {lab_pin.sym} -560 330 0 0 {name=l4 sig_type=std_logic lab=ckn}
T {6.4 k each,
high-pass near 300 MHz} -600 160 0 0 0.2 0.2 {}
N -640 290 540 290 {lab=ckp}
N 540 290 860 290 {lab=ckp}
N 860 290 2340 290 {lab=ckp}
N 2340 290 2660 290 {lab=ckp}
N -560 330 60 330 {lab=ckn}
N 60 330 1340 330 {lab=ckn}
N 1340 330 1860 330 {lab=ckn}
N 1860 330 3140 330 {lab=ckn}
T {---- bias and enable ----} -900 440 0 0 0.4 0.4 {}
N -900 480 -680 480 {lab=ib}
N -680 480 -460 480 {lab=ib}
N -680 480 -680 500 {lab=ib}
N -680 500 -680 510 {lab=ib}
N -720 500 -680 500 {lab=ib}
N -720 500 -720 540 {lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 540 0 0 {name=MBD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 570 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -680 540 0 1 {name=l6 sig_type=std_logic lab=vss}
T {0.3 u, 13:1 to the clock
tails, keeps 0.4 V swing
at -40 C} -660 600 0 0 0.2 0.2 {}
N -460 480 -460 510 {lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 540 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 570 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -460 540 0 1 {name=l8 sig_type=std_logic lab=vss}
T {pulls clock bias
low in standby} -440 600 0 0 0.2 0.2 {}
N -900 670 -840 670 {lab=en}
N -840 620 -840 670 {lab=en}
N -840 670 -840 720 {lab=en}
N -840 620 -820 620 {lab=en}
N -840 720 -820 720 {lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 620 0 0 {name=MENP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 590 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -780 620 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 720 0 0 {name=MENN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 750 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 720 0 1 {name=l12 sig_type=std_logic lab=vss}
N -780 650 -780 670 {lab=enb}
N -780 670 -780 690 {lab=enb}
N -780 670 -560 670 {lab=enb}
N -560 670 -560 540 {lab=enb}
N -560 540 -500 540 {lab=enb}
C {lab_pin.sym} -560 670 0 1 {name=l13 sig_type=std_logic lab=enb}
T {minimum size, static} -720 700 0 0 0.2 0.2 {}
N -900 860 -840 860 {lab=mc}
C {lab_pin.sym} -840 860 0 1 {name=l14 sig_type=std_logic lab=mc}
T {mc goes straight to M3B, no
complement inverter in the loop} -820 890 0 0 0.2 0.2 {}
T {---- first flip-flop, master with NOR ----} -220 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 20 -200 0 0 {name=R1P w=1e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -230 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 180 -200 0 0 {name=R1N w=1e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 -230 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {1.5 k loads, 0.5 V swing} 280 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M1A l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 0 0 0 {name=l21 sig_type=std_logic lab=q1p}
C {lab_pin.sym} -180 0 0 1 {name=l22 sig_type=std_logic lab=vss}
T {q1 input, 4 u track device
for less load on q1} -170 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1B l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l23 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 20 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {q2 input, 4 u track device} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 1 {name=M1D l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 0 0 1 {name=l25 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 180 0 0 0 {name=l26 sig_type=std_logic lab=vss}
T {series q2b, 5 u
for the stack} 240 10 0 0 0.2 0.2 {}
N 180 30 180 40 {lab=y1}
N 180 40 180 50 {lab=y1}
C {lab_pin.sym} 180 40 0 0 {name=l27 sig_type=std_logic lab=y1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 80 0 1 {name=M1C l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 80 0 1 {name=l28 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 180 80 0 0 {name=l29 sig_type=std_logic lab=vss}
T {series q1b, 5 u
for the stack} 240 90 0 0 0.2 0.2 {}
N -180 -130 20 -130 {lab=m1p}
N -180 -130 -180 -30 {lab=m1p}
N 20 -170 20 -130 {lab=m1p}
N 20 -130 20 -30 {lab=m1p}
N 20 -130 420 -130 {lab=m1p}
N 420 -130 420 -30 {lab=m1p}
N 420 -130 620 -130 {lab=m1p}
N 620 -130 620 0 {lab=m1p}
C {lab_pin.sym} 420 -130 0 1 {name=l30 sig_type=std_logic lab=m1p}
N 180 -170 180 -80 {lab=m1n}
N 180 -80 180 -30 {lab=m1n}
N 180 -80 380 -80 {lab=m1n}
N 380 -80 380 0 {lab=m1n}
N 380 -80 580 -80 {lab=m1n}
N 580 -80 580 -30 {lab=m1n}
C {lab_pin.sym} 380 -80 0 0 {name=l31 sig_type=std_logic lab=m1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1HN l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 1 {name=M1HP l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l33 sig_type=std_logic lab=vss}
T {4.5 u regenerates and puts
the free-running divider at
5.7 to 6.9 GHz over corners} 430 60 0 0 0.2 0.2 {}
N -180 30 -180 130 {lab=t1}
N -180 130 20 130 {lab=t1}
N 20 30 20 130 {lab=t1}
N 20 130 100 130 {lab=t1}
N 100 130 180 130 {lab=t1}
N 180 110 180 130 {lab=t1}
N 100 130 100 160 {lab=t1}
C {lab_pin.sym} 100 130 0 0 {name=l34 sig_type=std_logic lab=t1}
N 420 30 420 130 {lab=h1}
N 580 30 580 130 {lab=h1}
N 420 130 500 130 {lab=h1}
N 500 130 580 130 {lab=h1}
N 500 130 500 160 {lab=h1}
C {lab_pin.sym} 500 130 0 1 {name=l35 sig_type=std_logic lab=h1}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 190 0 0 {name=M1CT l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 220 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 190 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 190 0 1 {name=M1CH l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 220 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 190 0 0 {name=l39 sig_type=std_logic lab=vss}
T {clock is the tail,
13:1 of ib diode} 240 180 0 0 0.2 0.2 {}
N 60 190 60 330 {lab=ckn}
N 540 190 540 290 {lab=ckp}
N 620 -130 740 -130 {lab=m1p}
N 740 -130 740 0 {lab=m1p}
N 740 0 780 0 {lab=m1p}
N 580 -80 680 -80 {lab=m1n}
N 680 -80 680 250 {lab=m1n}
N 680 250 1020 250 {lab=m1n}
N 1020 250 1020 0 {lab=m1n}
T {---- first flip-flop, slave ----} 780 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 820 -200 0 0 {name=R2N w=1e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 -230 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 980 -200 0 0 {name=R2P w=1e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 -230 0 0 {name=l41 sig_type=std_logic lab=vdd}
T {1.5 k loads, 0.5 V swing} 1080 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M2TP l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 0 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 1 {name=M2TN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l43 sig_type=std_logic lab=vss}
T {4 u, less load on m1} 830 60 0 0 0.2 0.2 {}
N 820 -170 820 -130 {lab=q1n}
N 820 -130 820 -30 {lab=q1n}
N 820 -130 1220 -130 {lab=q1n}
N 1220 -130 1220 -30 {lab=q1n}
N 1220 -130 1420 -130 {lab=q1n}
N 1420 -130 1420 0 {lab=q1n}
C {lab_pin.sym} 1220 -130 0 1 {name=l44 sig_type=std_logic lab=q1n}
N 980 -170 980 -80 {lab=q1p}
N 980 -80 980 -30 {lab=q1p}
N 980 -80 1180 -80 {lab=q1p}
N 1180 -80 1180 0 {lab=q1p}
N 1180 -80 1380 -80 {lab=q1p}
N 1380 -80 1380 -30 {lab=q1p}
C {lab_pin.sym} 1180 -80 0 0 {name=l45 sig_type=std_logic lab=q1p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M2HP l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 0 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 1 {name=M2HN l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l47 sig_type=std_logic lab=vss}
T {4.5 u regenerates,
as in the master} 1230 60 0 0 0.2 0.2 {}
N 820 30 820 130 {lab=t2}
N 980 30 980 130 {lab=t2}
N 820 130 900 130 {lab=t2}
N 900 130 980 130 {lab=t2}
N 900 130 900 160 {lab=t2}
C {lab_pin.sym} 900 130 0 0 {name=l48 sig_type=std_logic lab=t2}
N 1220 30 1220 130 {lab=h2}
N 1380 30 1380 130 {lab=h2}
N 1220 130 1300 130 {lab=h2}
N 1300 130 1380 130 {lab=h2}
N 1300 130 1300 160 {lab=h2}
C {lab_pin.sym} 1300 130 0 1 {name=l49 sig_type=std_logic lab=h2}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 190 0 0 {name=M2CT l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 220 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 190 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 190 0 1 {name=M2CH l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 220 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 190 0 0 {name=l53 sig_type=std_logic lab=vss}
T {clock is the tail,
13:1 of ib diode} 1040 180 0 0 0.2 0.2 {}
N 860 190 860 290 {lab=ckp}
N 1340 190 1340 330 {lab=ckn}
N 1420 -130 1540 -130 {lab=q1n}
N 1540 -130 1540 0 {lab=q1n}
N 1540 0 1580 0 {lab=q1n}
N 1380 -80 1480 -80 {lab=q1p}
N 1480 -80 1480 250 {lab=q1p}
N 1480 250 2020 250 {lab=q1p}
N 2020 250 2020 80 {lab=q1p}
T {---- second flip-flop, master with AND ----} 1580 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1820 -200 0 0 {name=R3P w=1e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 -230 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1980 -200 0 0 {name=R3N w=1e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1980 -230 0 0 {name=l55 sig_type=std_logic lab=vdd}
T {1.5 k loads, 0.5 V swing} 2080 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M3C l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 0 0 1 {name=l56 sig_type=std_logic lab=vss}
T {q1b input, 4 u track device} 1630 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M3D l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l57 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1820 0 0 1 {name=l58 sig_type=std_logic lab=vss}
T {gate at the ib diode, takes the tail
while mc is low and loses it to the
mc stack when mc is high. 2 u so the
stack wins within half a cycle} 1830 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 1 {name=M3B l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 0 0 1 {name=l59 sig_type=std_logic lab=mc}
C {lab_pin.sym} 1980 0 0 0 {name=l60 sig_type=std_logic lab=vss}
T {mc switch, full CMOS
gate drive, 5 u} 2040 10 0 0 0.2 0.2 {}
N 1980 30 1980 40 {lab=z3}
N 1980 40 1980 50 {lab=z3}
C {lab_pin.sym} 1980 40 0 0 {name=l61 sig_type=std_logic lab=z3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 80 0 1 {name=M3A l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 80 0 0 {name=l62 sig_type=std_logic lab=vss}
T {series q1, 5 u
for the stack} 2040 90 0 0 0.2 0.2 {}
N 1620 -130 1820 -130 {lab=m2p}
N 1620 -130 1620 -30 {lab=m2p}
N 1820 -170 1820 -130 {lab=m2p}
N 1820 -130 1820 -30 {lab=m2p}
N 1820 -130 2220 -130 {lab=m2p}
N 2220 -130 2220 -30 {lab=m2p}
N 2220 -130 2420 -130 {lab=m2p}
N 2420 -130 2420 0 {lab=m2p}
C {lab_pin.sym} 2220 -130 0 1 {name=l63 sig_type=std_logic lab=m2p}
N 1980 -170 1980 -80 {lab=m2n}
N 1980 -80 1980 -30 {lab=m2n}
N 1980 -80 2180 -80 {lab=m2n}
N 2180 -80 2180 0 {lab=m2n}
N 2180 -80 2380 -80 {lab=m2n}
N 2380 -80 2380 -30 {lab=m2n}
C {lab_pin.sym} 2180 -80 0 0 {name=l64 sig_type=std_logic lab=m2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=M3HN l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 0 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 1 {name=M3HP l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l66 sig_type=std_logic lab=vss}
T {4.5 u regenerates,
as in the first master} 2230 60 0 0 0.2 0.2 {}
N 1620 30 1620 130 {lab=t3}
N 1620 130 1820 130 {lab=t3}
N 1820 30 1820 130 {lab=t3}
N 1820 130 1900 130 {lab=t3}
N 1900 130 1980 130 {lab=t3}
N 1980 110 1980 130 {lab=t3}
N 1900 130 1900 160 {lab=t3}
C {lab_pin.sym} 1900 130 0 0 {name=l67 sig_type=std_logic lab=t3}
N 2220 30 2220 130 {lab=h3}
N 2380 30 2380 130 {lab=h3}
N 2220 130 2300 130 {lab=h3}
N 2300 130 2380 130 {lab=h3}
N 2300 130 2300 160 {lab=h3}
C {lab_pin.sym} 2300 130 0 1 {name=l68 sig_type=std_logic lab=h3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 190 0 0 {name=M3CT l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 220 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 190 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 190 0 1 {name=M3CH l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 220 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 190 0 0 {name=l72 sig_type=std_logic lab=vss}
T {clock is the tail,
13:1 of ib diode} 2040 180 0 0 0.2 0.2 {}
N 1860 190 1860 330 {lab=ckn}
N 2340 190 2340 290 {lab=ckp}
N 2420 -130 2540 -130 {lab=m2p}
N 2540 -130 2540 0 {lab=m2p}
N 2540 0 2580 0 {lab=m2p}
N 2380 -80 2480 -80 {lab=m2n}
N 2480 -80 2480 250 {lab=m2n}
N 2480 250 2820 250 {lab=m2n}
N 2820 250 2820 0 {lab=m2n}
T {---- second flip-flop, slave ----} 2580 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 2620 -200 0 0 {name=R4N w=1e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2620 -230 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 2780 -200 0 0 {name=R4P w=1e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2780 -230 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {1.5 k loads, 0.5 V swing} 2880 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=M4TP l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 0 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 1 {name=M4TN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 0 0 0 {name=l76 sig_type=std_logic lab=vss}
T {4 u, less load on m2} 2630 60 0 0 0.2 0.2 {}
N 2620 -170 2620 -130 {lab=q2n}
N 2620 -130 2620 -30 {lab=q2n}
N 2620 -130 3020 -130 {lab=q2n}
N 3020 -130 3020 -30 {lab=q2n}
N 3020 -130 3220 -130 {lab=q2n}
N 3220 -130 3220 0 {lab=q2n}
C {lab_pin.sym} 3020 -130 0 1 {name=l77 sig_type=std_logic lab=q2n}
N 2780 -170 2780 -80 {lab=q2p}
N 2780 -80 2780 -30 {lab=q2p}
N 2780 -80 2980 -80 {lab=q2p}
N 2980 -80 2980 0 {lab=q2p}
N 2980 -80 3180 -80 {lab=q2p}
N 3180 -80 3180 -30 {lab=q2p}
C {lab_pin.sym} 2980 -80 0 0 {name=l78 sig_type=std_logic lab=q2p}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=M4HP l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 0 0 1 {name=l79 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 1 {name=M4HN l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 0 0 0 {name=l80 sig_type=std_logic lab=vss}
T {4.5 u regenerates,
as in the first master} 3030 60 0 0 0.2 0.2 {}
N 2620 30 2620 130 {lab=t4}
N 2780 30 2780 130 {lab=t4}
N 2620 130 2700 130 {lab=t4}
N 2700 130 2780 130 {lab=t4}
N 2700 130 2700 160 {lab=t4}
C {lab_pin.sym} 2700 130 0 0 {name=l81 sig_type=std_logic lab=t4}
N 3020 30 3020 130 {lab=h4}
N 3180 30 3180 130 {lab=h4}
N 3020 130 3100 130 {lab=h4}
N 3100 130 3180 130 {lab=h4}
N 3100 130 3100 160 {lab=h4}
C {lab_pin.sym} 3100 130 0 1 {name=l82 sig_type=std_logic lab=h4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 190 0 0 {name=M4CT l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 220 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 190 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 190 0 1 {name=M4CH l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 220 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3100 190 0 0 {name=l86 sig_type=std_logic lab=vss}
T {clock is the tail,
13:1 of ib diode} 2840 180 0 0 0.2 0.2 {}
N 2660 190 2660 290 {lab=ckp}
N 3140 190 3140 330 {lab=ckn}
T {---- CML to CMOS ----} 2160 -800 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -520 0 0 {name=MXA l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -520 0 0 {name=l134 sig_type=std_logic lab=m1p}
C {lab_pin.sym} 2220 -520 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -520 0 1 {name=MXB l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -520 0 1 {name=l135 sig_type=std_logic lab=m1n}
C {lab_pin.sym} 2380 -520 0 0 {name=l88 sig_type=std_logic lab=vss}
T {3 u steers fully on
0.5 V swing} 2020 -500 0 0 0.2 0.2 {}
T {Driven from the first master, not from q1. The
master leads q1 by half an input cycle, so out
rises half a cycle earlier and the mc loop
(out, M flop, mc, M3B) gets that time. out
rises on the fall of m1p, so the swallow is
decided one output period after the M flop edge.} 1560 -760 0 0 0.2 0.2 {}
N 2220 -490 2220 -450 {lab=xt}
N 2380 -490 2380 -450 {lab=xt}
N 2220 -450 2300 -450 {lab=xt}
N 2300 -450 2380 -450 {lab=xt}
N 2300 -450 2300 -420 {lab=xt}
C {lab_pin.sym} 2300 -450 0 0 {name=l89 sig_type=std_logic lab=xt}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -390 0 0 {name=MXT l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -390 0 0 {name=l90 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2300 -360 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 -390 0 1 {name=l92 sig_type=std_logic lab=vss}
T {tail, 53:1 of ib diode,
xo drives the output
inverter directly} 2080 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -640 0 1 {name=MXC l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -670 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -640 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -640 0 0 {name=MXD l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -670 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -640 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {5 u mirror load, pulls xo
near vdd for a low out} 2180 -740 0 0 0.2 0.2 {}
N 2260 -640 2300 -640 {lab=xa}
N 2300 -640 2340 -640 {lab=xa}
N 2300 -640 2300 -580 {lab=xa}
N 2220 -610 2220 -580 {lab=xa}
N 2220 -580 2220 -550 {lab=xa}
N 2220 -580 2300 -580 {lab=xa}
C {lab_pin.sym} 2300 -580 0 1 {name=l97 sig_type=std_logic lab=xa}
N 2380 -610 2380 -580 {lab=xo}
N 2380 -580 2380 -550 {lab=xo}
N 2380 -580 2780 -580 {lab=xo}
C {lab_pin.sym} 2380 -580 0 1 {name=l98 sig_type=std_logic lab=xo}
N 2780 -630 2780 -580 {lab=xo}
N 2780 -580 2780 -530 {lab=xo}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -630 0 0 {name=MI2P l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -660 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 -630 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -530 0 0 {name=MI2N l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -500 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 -530 0 1 {name=l107 sig_type=std_logic lab=vss}
T {Single inverter drives 25 fF of counter
clocks. 5 u / 5 u trips low enough on xo
for a 52 to 60 % high out at 6.6 GHz.} 2760 -460 0 0 0.2 0.2 {}
N 2820 -600 2820 -580 {lab=out}
N 2820 -580 2820 -560 {lab=out}
N 2820 -580 3340 -580 {lab=out}
T {---- wire loads ----} -220 480 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} -200 600 0 0 {name=CKP model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} -200 570 0 0 {name=l108 sig_type=std_logic lab=ckp}
C {lab_pin.sym} -200 630 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=CKN model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l110 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 0 630 0 0 {name=l111 sig_type=std_logic lab=vss}
T {clock lines over four latches} -200 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=C1P model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l114 sig_type=std_logic lab=m1p}
C {lab_pin.sym} 400 630 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=C1N model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l116 sig_type=std_logic lab=m1n}
C {lab_pin.sym} 600 630 0 0 {name=l117 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=C2P model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l118 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 800 630 0 0 {name=l119 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=C2N model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l120 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 1000 630 0 0 {name=l121 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=C3P model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l122 sig_type=std_logic lab=m2p}
C {lab_pin.sym} 1200 630 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 600 0 0 {name=C3N model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1400 570 0 0 {name=l124 sig_type=std_logic lab=m2n}
C {lab_pin.sym} 1400 630 0 0 {name=l125 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 600 0 0 {name=C4P model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l126 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 1600 630 0 0 {name=l127 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 600 0 0 {name=C4N model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l128 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 1800 630 0 0 {name=l129 sig_type=std_logic lab=vss}
T {wires to the next latch, m1 also
to the converter} 400 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 600 0 0 {name=CXO model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l130 sig_type=std_logic lab=xo}
C {lab_pin.sym} 2000 630 0 0 {name=l131 sig_type=std_logic lab=vss}
T {amplifier output wire} 2000 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 600 0 0 {name=COUT model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 2200 570 0 0 {name=l132 sig_type=std_logic lab=out}
C {lab_pin.sym} 2200 630 0 0 {name=l133 sig_type=std_logic lab=vss}
T {route to counter} 2200 660 0 0 0.2 0.2 {}
