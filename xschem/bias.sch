v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch
Beta-multiplier bias with start-up
------------------------------------------------------------} -360 -800 0 0 0.5 0.5 {}
C {iopin.sym} -360 -460 0 1 {name=p1 lab=vdd}
C {iopin.sym} -360 60 0 1 {name=p2 lab=vss}
C {opin.sym} 960 -370 0 0 {name=p3 lab=ib_cp}
C {opin.sym} 960 -250 0 0 {name=p4 lab=ib_buf}
C {opin.sym} 960 -130 0 0 {name=p5 lab=ib_vco}
C {opin.sym} 960 -10 0 0 {name=p6 lab=ib_cml}
C {opin.sym} 960 110 0 0 {name=p7 lab=ib_out}
N -360 -460 -200 -460 {lab=vdd}
N -200 -460 120 -460 {lab=vdd}
N 120 -460 400 -460 {lab=vdd}
N 400 -460 560 -460 {lab=vdd}
N -360 60 -200 60 {lab=vss}
N -200 60 120 60 {lab=vss}
N 120 60 400 60 {lab=vss}
T {start-up} -300 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -340 0 0 {name=M5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -240 -340 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 -340 0 1 {name=l29 sig_type=std_logic lab=vdd}
N -200 -370 -200 -460 {lab=vdd}
T {weak pull-up,
well under 1 uA} -130 -370 0 0 0.2 0.2 {}
N -200 -310 -200 -260 {lab=kick}
N -200 -260 -200 -210 {lab=kick}
C {lab_pin.sym} -200 -260 0 0 {name=l26 sig_type=std_logic lab=kick}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -180 0 1 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 -180 0 0 {name=l33 sig_type=std_logic lab=vss}
N -200 -150 -200 60 {lab=vss}
T {clears kick once
nbias is up} -130 -130 0 0 0.2 0.2 {}
N -160 -180 0 -180 {lab=nbias}
N 0 -180 0 -260 {lab=nbias}
N 0 -260 60 -260 {lab=nbias}
N 60 -260 120 -260 {lab=nbias}
C {lab_pin.sym} 60 -260 0 0 {name=l31 sig_type=std_logic lab=nbias}
T {core} 100 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -340 0 1 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -340 0 0 {name=l11 sig_type=std_logic lab=vdd}
N 120 -370 120 -460 {lab=vdd}
T {core 10 uA,
long for matching} 130 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -340 0 0 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -340 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 400 -370 400 -460 {lab=vdd}
T {diode, same as M1} 410 -300 0 0 0.2 0.2 {}
N 160 -340 240 -340 {lab=pbias}
N 240 -340 320 -340 {lab=pbias}
N 320 -340 360 -340 {lab=pbias}
N 400 -310 400 -290 {lab=pbias}
N 400 -290 400 -250 {lab=pbias}
N 400 -250 400 -210 {lab=pbias}
N 400 -290 320 -290 {lab=pbias}
N 320 -290 320 -340 {lab=pbias}
N 120 -310 120 -260 {lab=nbias}
N 120 -260 120 -230 {lab=nbias}
N 120 -230 120 -210 {lab=nbias}
N 120 -230 200 -230 {lab=nbias}
N 200 -230 200 -180 {lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -280 0 0 {name=M7 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -280 0 0 {name=l35 sig_type=std_logic lab=kick}
C {lab_pin.sym} 240 -280 0 1 {name=l37 sig_type=std_logic lab=vss}
N 240 -340 240 -310 {lab=pbias}
N 240 -250 240 -180 {lab=nbias}
T {pulls pbias down
from the dead state} 260 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -180 0 1 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -180 0 0 {name=l19 sig_type=std_logic lab=vss}
N 120 -150 120 60 {lab=vss}
T {reference diode,
one unit} 10 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -180 0 0 {name=M4 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -180 0 1 {name=l23 sig_type=std_logic lab=vss}
T {four units, K = 4} 470 -200 0 0 0.2 0.2 {}
N 160 -180 200 -180 {lab=nbias}
N 200 -180 240 -180 {lab=nbias}
N 240 -180 360 -180 {lab=nbias}
N 400 -150 400 -100 {lab=nres}
N 400 -100 400 -50 {lab=nres}
C {lab_pin.sym} 400 -100 0 0 {name=l22 sig_type=std_logic lab=nres}
C {sg13g2_pr/rppd.sym} 400 -20 0 0 {name=R1 w=0.5e-6 l=18.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 400 10 400 60 {lab=vss}
T {18.2 um sets 10 uA
in the core at tt} 260 -30 0 0 0.2 0.2 {}
T {outputs} 600 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 560 -340 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
N 560 -370 560 -460 {lab=vdd}
N 560 -310 560 -250 {lab=pbias}
T {0.5 pF holds pbias to vdd} 460 -500 0 0 0.2 0.2 {}
N 400 -250 560 -250 {lab=pbias}
N 560 -250 640 -250 {lab=pbias}
C {lab_pin.sym} 640 -250 0 0 {name=l9 sig_type=std_logic lab=pbias}
N 640 -400 640 -280 {lab=pbias}
N 640 -280 640 -250 {lab=pbias}
N 640 -250 640 -160 {lab=pbias}
N 640 -160 640 -40 {lab=pbias}
N 640 -40 640 80 {lab=pbias}
N 640 -400 680 -400 {lab=pbias}
N 640 -280 680 -280 {lab=pbias}
N 640 -160 680 -160 {lab=pbias}
N 640 -40 680 -40 {lab=pbias}
N 640 80 680 80 {lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=M8 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -400 0 1 {name=l41 sig_type=std_logic lab=vdd}
N 720 -370 960 -370 {lab=ib_cp}
T {twice M2 for 20 uA} 800 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -280 0 0 {name=M9 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -310 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -280 0 1 {name=l45 sig_type=std_logic lab=vdd}
N 720 -250 960 -250 {lab=ib_buf}
T {twice M2 for 20 uA} 800 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -160 0 0 {name=M10 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -190 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -160 0 1 {name=l49 sig_type=std_logic lab=vdd}
N 720 -130 960 -130 {lab=ib_vco}
T {twice M2 for 20 uA} 800 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -40 0 0 {name=M11 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -70 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -40 0 1 {name=l53 sig_type=std_logic lab=vdd}
N 720 -10 960 -10 {lab=ib_cml}
T {twice M2 for 20 uA} 800 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 80 0 0 {name=M12 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 50 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 80 0 1 {name=l57 sig_type=std_logic lab=vdd}
N 720 110 960 110 {lab=ib_out}
T {twice M2 for 20 uA} 800 90 0 0 0.2 0.2 {}
T {wire loads} -300 260 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} -200 400 0 0 {name=C2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} -200 370 0 0 {name=l60 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -200 430 0 0 {name=l61 sig_type=std_logic lab=vss}
T {gate line to five outputs} -170 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 400 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 100 370 0 0 {name=l62 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 100 430 0 0 {name=l63 sig_type=std_logic lab=vss}
T {wire estimate} 130 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 400 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l64 sig_type=std_logic lab=nres}
C {lab_pin.sym} 400 430 0 0 {name=l65 sig_type=std_logic lab=vss}
T {wire estimate} 430 350 0 0 0.2 0.2 {}
