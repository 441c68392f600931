v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch
Beta-multiplier bias with start-up
------------------------------------------------------------} -300 -800 0 0 0.5 0.5 {}
C {iopin.sym} -150 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -150 -370 0 0 {name=p2 lab=vss}
C {opin.sym} -150 -320 0 0 {name=p3 lab=ib_cp}
C {opin.sym} -150 -290 0 0 {name=p4 lab=ib_buf}
C {opin.sym} -150 -260 0 0 {name=p5 lab=ib_vco}
C {opin.sym} -150 -230 0 0 {name=p6 lab=ib_cml}
C {opin.sym} -150 -200 0 0 {name=p7 lab=ib_out}
T {core} 0 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -270 0 0 {name=l8 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 80 -300 2 0 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 120 -330 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -300 0 0 {name=l11 sig_type=std_logic lab=vdd}
T {core 10 uA, long for matching} 150 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 0 {name=l12 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 380 -300 2 0 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 -330 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -300 0 0 {name=l15 sig_type=std_logic lab=vdd}
T {diode, same as M1} 450 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -50 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -80 0 0 {name=l16 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 80 -50 2 0 {name=l17 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 120 -20 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -50 0 0 {name=l19 sig_type=std_logic lab=vss}
T {reference diode, one unit} 150 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -50 0 0 {name=M4 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -80 0 0 {name=l20 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 380 -50 2 0 {name=l21 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 420 -20 0 0 {name=l22 sig_type=std_logic lab=nres}
C {lab_pin.sym} 420 -50 0 0 {name=l23 sig_type=std_logic lab=vss}
T {four units, K = 4} 450 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 420 200 0 0 {name=R1 w=0.5e-6 l=18.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 170 0 0 {name=l24 sig_type=std_logic lab=nres}
C {lab_pin.sym} 420 230 0 0 {name=l25 sig_type=std_logic lab=vss}
T {18.2 um sets 10 uA in the core at tt} 470 150 0 0 0.25 0.25 {}
T {start-up} 800 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=M5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -270 0 0 {name=l26 sig_type=std_logic lab=kick}
C {lab_pin.sym} 880 -300 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -330 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -300 0 0 {name=l29 sig_type=std_logic lab=vdd}
T {weak pull-up, well under 1 uA} 950 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -50 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -80 0 0 {name=l30 sig_type=std_logic lab=kick}
C {lab_pin.sym} 880 -50 2 0 {name=l31 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 -20 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -50 0 0 {name=l33 sig_type=std_logic lab=vss}
T {clears kick once nbias is up} 950 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -50 0 0 {name=M7 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -80 0 0 {name=l34 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1180 -50 2 0 {name=l35 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1220 -20 0 0 {name=l36 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 -50 0 0 {name=l37 sig_type=std_logic lab=vss}
T {pulls pbias down from the dead state} 1250 -100 0 0 0.25 0.25 {}
T {outputs} 0 400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 550 0 0 {name=M8 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 580 0 0 {name=l38 sig_type=std_logic lab=ib_cp}
C {lab_pin.sym} 80 550 2 0 {name=l39 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 120 520 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 550 0 0 {name=l41 sig_type=std_logic lab=vdd}
T {twice M2 for 20 uA} 150 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 550 0 0 {name=M9 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 580 0 0 {name=l42 sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 380 550 2 0 {name=l43 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 520 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 550 0 0 {name=l45 sig_type=std_logic lab=vdd}
T {twice M2 for 20 uA} 450 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 550 0 0 {name=M10 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 580 0 0 {name=l46 sig_type=std_logic lab=ib_vco}
C {lab_pin.sym} 680 550 2 0 {name=l47 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 720 520 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 550 0 0 {name=l49 sig_type=std_logic lab=vdd}
T {twice M2 for 20 uA} 750 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 550 0 0 {name=M11 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 580 0 0 {name=l50 sig_type=std_logic lab=ib_cml}
C {lab_pin.sym} 980 550 2 0 {name=l51 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1020 520 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 550 0 0 {name=l53 sig_type=std_logic lab=vdd}
T {twice M2 for 20 uA} 1050 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 550 0 0 {name=M12 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 580 0 0 {name=l54 sig_type=std_logic lab=ib_out}
C {lab_pin.sym} 1280 550 2 0 {name=l55 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1320 520 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 550 0 0 {name=l57 sig_type=std_logic lab=vdd}
T {twice M2 for 20 uA} 1350 500 0 0 0.25 0.25 {}
T {supply filter and wire loads} 0 850 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 100 1000 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 970 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1030 0 0 {name=l59 sig_type=std_logic lab=pbias}
T {0.5 pF holds pbias to vdd} 150 950 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 400 1000 0 0 {name=C2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l60 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 400 1030 0 0 {name=l61 sig_type=std_logic lab=vss}
T {gate line to five outputs} 450 950 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 700 1000 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 700 970 0 0 {name=l62 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 700 1030 0 0 {name=l63 sig_type=std_logic lab=vss}
T {wire estimate} 750 950 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1000 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=l64 sig_type=std_logic lab=nres}
C {lab_pin.sym} 1000 1030 0 0 {name=l65 sig_type=std_logic lab=vss}
T {wire estimate} 1050 950 0 0 0.25 0.25 {}
