v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
sampler.sch
Symmetric arbiter for the offset sign
------------------------------------------------------------} -1000 -860 0 0 0.5 0.5 {}
C {iopin.sym} -1000 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1000 -660 0 1 {name=p2 lab=vss}
C {ipin.sym} -1000 -200 0 0 {name=p3 lab=clk}
C {ipin.sym} -1000 200 0 0 {name=p4 lab=d}
C {opin.sym} 760 260 0 0 {name=p5 lab=q}
N -1000 -700 -940 -700 {lab=vdd}
N -1000 -660 -940 -660 {lab=vss}
C {lab_pin.sym} -940 -700 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -940 -660 0 1 {name=l2 sig_type=std_logic lab=vss}
T {input buffers} -880 -400 0 0 0.4 0.4 {}
N -1000 -200 -940 -200 {lab=clk}
N -940 -200 -860 -200 {lab=clk}
N -860 -250 -860 -200 {lab=clk}
N -860 -200 -860 -150 {lab=clk}
N -860 -250 -820 -250 {lab=clk}
N -860 -150 -820 -150 {lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -250 0 0 {name=M1 l=0.13u w=4.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4.5 um, 1.5 times M2 puts
the threshold near mid-rail} -770 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} -780 -280 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -780 -250 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -150 0 0 {name=M2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3 um, as large as the pin
edge allows, for matching} -770 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} -780 -120 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 -150 0 1 {name=l6 sig_type=std_logic lab=vss}
N -780 -220 -780 -200 {lab=refm}
N -780 -200 -780 -180 {lab=refm}
N -780 -200 -720 -200 {lab=refm}
N -720 -200 -660 -200 {lab=refm}
C {lab_pin.sym} -720 -200 3 1 {name=l7 sig_type=std_logic lab=refm}
N -660 -250 -660 -200 {lab=refm}
N -660 -200 -660 -150 {lab=refm}
N -660 -250 -620 -250 {lab=refm}
N -660 -150 -620 -150 {lab=refm}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -250 0 0 {name=M3 l=0.13u w=9u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {9 um drives the latch
gates in about 20 ps} -570 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} -580 -280 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 -250 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -150 0 0 {name=M4 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {6 um, balances M3} -570 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} -580 -120 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 -150 0 1 {name=l11 sig_type=std_logic lab=vss}
N -580 -220 -580 -200 {lab=refb}
N -580 -200 -580 -180 {lab=refb}
N -580 -200 -500 -200 {lab=refb}
N -500 -200 -420 -200 {lab=refb}
C {lab_pin.sym} -500 -200 3 1 {name=l12 sig_type=std_logic lab=refb}
T {NAND latch} -420 -400 0 0 0.4 0.4 {}
N -420 -290 -420 -200 {lab=refb}
N -420 -290 -400 -290 {lab=refb}
N -420 -200 -400 -200 {lab=refb}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -290 0 0 {name=M5 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4 um, restores lref} -350 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} -360 -320 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -360 -290 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -290 0 1 {name=M6 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4 um, holds lref high
once div has won} -230 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 -320 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -290 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -240 -290 0 1 {name=l17 sig_type=std_logic lab=ldiv}
N -360 -260 -360 -230 {lab=lref}
N -360 -260 -280 -260 {lab=lref}
N -280 -260 -120 -260 {lab=lref}
N -120 -260 40 -260 {lab=lref}
C {lab_pin.sym} -120 -260 3 1 {name=l18 sig_type=std_logic lab=lref}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -200 0 0 {name=M7 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 um, area sets
the arbiter offset} -350 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} -360 -200 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -360 -170 0 1 {name=l20 sig_type=std_logic lab=nref}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -140 0 0 {name=M8 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 um, as M7} -350 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 -140 0 0 {name=l21 sig_type=std_logic lab=ldiv}
C {lab_pin.sym} -360 -140 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -360 -110 0 1 {name=l23 sig_type=std_logic lab=vss}
T {metastability filter} 40 -400 0 0 0.4 0.4 {}
N 40 -290 40 -260 {lab=lref}
N 40 -260 40 -190 {lab=lref}
N 40 -290 100 -290 {lab=lref}
N 40 -190 100 -190 {lab=lref}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -290 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5 um, passes ldiv
to gref once lref is low} 150 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 140 -320 0 1 {name=l24 sig_type=std_logic lab=ldiv}
C {lab_pin.sym} 140 -290 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -190 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.3 um, holds gref low
while undecided} 150 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 140 -190 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 -160 0 1 {name=l27 sig_type=std_logic lab=vss}
N 140 -260 140 -240 {lab=gref}
N 140 -240 140 -220 {lab=gref}
N 140 -240 300 -240 {lab=gref}
N 300 -240 460 -240 {lab=gref}
C {lab_pin.sym} 300 -240 3 1 {name=l28 sig_type=std_logic lab=gref}
N 460 -290 460 -240 {lab=gref}
N 460 -240 460 -190 {lab=gref}
N 460 -290 480 -290 {lab=gref}
N 460 -190 480 -190 {lab=gref}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -290 0 0 {name=M21 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -320 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -290 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -190 0 0 {name=M22 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -160 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -190 0 1 {name=l60 sig_type=std_logic lab=vss}
N 520 -260 520 -240 {lab=gref_dummy}
N 520 -240 520 -220 {lab=gref_dummy}
C {lab_pin.sym} 520 -240 0 1 {name=l61 sig_type=std_logic lab=gref_dummy}
T {0.42 um each, as the input inverter behind
the D pin of x10, to give gref the load of gdiv} 560 -270 0 0 0.2 0.2 {}
N -1000 200 -940 200 {lab=d}
N -940 200 -860 200 {lab=d}
N -860 250 -860 200 {lab=d}
N -860 200 -860 150 {lab=d}
N -860 250 -820 250 {lab=d}
N -860 150 -820 150 {lab=d}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 250 2 1 {name=M11 l=0.13u w=4.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M1} -770 260 0 0 0.2 0.2 {}
C {lab_pin.sym} -780 280 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -780 250 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 150 2 1 {name=M12 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M2} -770 160 0 0 0.2 0.2 {}
C {lab_pin.sym} -780 120 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 150 0 1 {name=l34 sig_type=std_logic lab=vss}
N -780 220 -780 200 {lab=divm}
N -780 200 -780 180 {lab=divm}
N -780 200 -720 200 {lab=divm}
N -720 200 -660 200 {lab=divm}
C {lab_pin.sym} -720 200 1 1 {name=l35 sig_type=std_logic lab=divm}
N -660 250 -660 200 {lab=divm}
N -660 200 -660 150 {lab=divm}
N -660 250 -620 250 {lab=divm}
N -660 150 -620 150 {lab=divm}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 250 2 1 {name=M13 l=0.13u w=9u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M3} -570 260 0 0 0.2 0.2 {}
C {lab_pin.sym} -580 280 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 250 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 150 2 1 {name=M14 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M4} -570 160 0 0 0.2 0.2 {}
C {lab_pin.sym} -580 120 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 150 0 1 {name=l39 sig_type=std_logic lab=vss}
N -580 220 -580 200 {lab=divb}
N -580 200 -580 180 {lab=divb}
N -580 200 -500 200 {lab=divb}
N -500 200 -420 200 {lab=divb}
C {lab_pin.sym} -500 200 1 1 {name=l40 sig_type=std_logic lab=divb}
N -420 290 -420 200 {lab=divb}
N -420 290 -400 290 {lab=divb}
N -420 200 -400 200 {lab=divb}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 290 2 1 {name=M15 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M5} -350 300 0 0 0.2 0.2 {}
C {lab_pin.sym} -360 320 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -360 290 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 290 2 0 {name=M16 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M6} -230 300 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 320 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 290 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -240 290 0 1 {name=l45 sig_type=std_logic lab=lref}
N -360 260 -360 230 {lab=ldiv}
N -360 260 -280 260 {lab=ldiv}
N -280 260 -120 260 {lab=ldiv}
N -120 260 40 260 {lab=ldiv}
C {lab_pin.sym} -120 260 1 1 {name=l46 sig_type=std_logic lab=ldiv}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 200 2 1 {name=M17 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M7} -350 210 0 0 0.2 0.2 {}
C {lab_pin.sym} -360 200 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} -360 170 0 1 {name=l48 sig_type=std_logic lab=ndiv}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 140 2 1 {name=M18 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M8} -350 150 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 140 0 0 {name=l49 sig_type=std_logic lab=lref}
C {lab_pin.sym} -360 140 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} -360 110 0 1 {name=l51 sig_type=std_logic lab=vss}
N 40 290 40 260 {lab=ldiv}
N 40 260 40 190 {lab=ldiv}
N 40 290 100 290 {lab=ldiv}
N 40 190 100 190 {lab=ldiv}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 290 2 1 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M9} 150 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 140 320 0 1 {name=l52 sig_type=std_logic lab=lref}
C {lab_pin.sym} 140 290 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 190 2 1 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M10} 150 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 140 190 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 160 0 1 {name=l55 sig_type=std_logic lab=vss}
N 140 260 140 240 {lab=gdiv}
N 140 240 140 220 {lab=gdiv}
N 140 240 300 240 {lab=gdiv}
N 300 240 470 240 {lab=gdiv}
C {lab_pin.sym} 300 240 1 1 {name=l56 sig_type=std_logic lab=gdiv}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 560 240 2 1 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_}
T {captures the grant about 1 ns after ref} 500 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 220 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 650 240 0 1 {name=l58 sig_type=std_logic lab=qb}
T {capture clock} -880 -760 0 0 0.4 0.4 {}
N -940 -200 -940 -560 {lab=clk}
N -940 -560 -900 -560 {lab=clk}
N -900 -610 -900 -560 {lab=clk}
N -900 -560 -900 -510 {lab=clk}
N -900 -610 -880 -610 {lab=clk}
N -900 -510 -880 -510 {lab=clk}
T {a slow pull-down through R1 puts the capture about 1 ns after ref,
after the latch resolves and before div falls} -880 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -860 -610 0 0 {name=M23 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.42 um, refills C7 fast} -830 -630 0 0 0.2 0.2 {}
C {lab_pin.sym} -840 -640 0 1 {name=lx6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -840 -610 0 1 {name=lx7 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 -510 0 0 {name=M24 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.42 um, small next to R1} -830 -530 0 0 0.2 0.2 {}
C {lab_pin.sym} -840 -480 0 1 {name=lx8 sig_type=std_logic lab=vss}
C {lab_pin.sym} -840 -510 0 1 {name=lx9 sig_type=std_logic lab=vss}
N -840 -580 -560 -580 {lab=ramp}
N -840 -540 -720 -540 {lab=pulldown}
N -720 -540 -650 -540 {lab=pulldown}
C {lab_pin.sym} -720 -540 3 1 {name=lx1 sig_type=std_logic lab=pulldown}
C {sg13g2_pr/rppd.sym} -620 -540 3 0 {name=R1 w=0.5u l=32u model=rppd body=vss spiceprefix=X b=0 m=1}
T {16 k in the pull-down only, so C7 starts
full at every edge whatever the duty cycle} -660 -645 0 0 0.2 0.2 {}
N -590 -540 -560 -540 {lab=ramp}
N -560 -580 -560 -560 {lab=ramp}
N -560 -560 -560 -540 {lab=ramp}
N -560 -560 -480 -560 {lab=ramp}
N -480 -560 -400 -560 {lab=ramp}
C {lab_pin.sym} -480 -560 3 1 {name=lx2 sig_type=std_logic lab=ramp}
C {sg13g2_pr/cap_cmim.sym} -560 -510 0 0 {name=C7 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
T {57 fF, well above
the gates of M25, M26} -540 -520 0 0 0.2 0.2 {}
C {lab_pin.sym} -560 -480 0 0 {name=lx18 sig_type=std_logic lab=vss}
N -400 -610 -400 -560 {lab=ramp}
N -400 -560 -400 -510 {lab=ramp}
N -400 -610 -380 -610 {lab=ramp}
N -400 -510 -380 -510 {lab=ramp}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -610 0 0 {name=M25 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.64 um, drives the flop clock,
small to limit the crowbar current} -330 -640 0 0 0.2 0.2 {}
C {lab_pin.sym} -340 -640 0 1 {name=lx10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -340 -610 0 1 {name=lx11 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -510 0 0 {name=M26 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.42 um, balances M25} -330 -530 0 0 0.2 0.2 {}
C {lab_pin.sym} -340 -480 0 1 {name=lx12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -340 -510 0 1 {name=lx13 sig_type=std_logic lab=vss}
N -340 -580 -340 -560 {lab=capture}
N -340 -560 -340 -540 {lab=capture}
N -340 -560 240 -560 {lab=capture}
N 240 -560 440 -560 {lab=capture}
C {lab_pin.sym} 240 -560 3 1 {name=lx3 sig_type=std_logic lab=capture}
N 440 -560 440 260 {lab=capture}
N 440 260 470 260 {lab=capture}
N -940 200 -940 560 {lab=d}
N -940 560 -900 560 {lab=d}
N -900 610 -900 560 {lab=d}
N -900 560 -900 510 {lab=d}
N -900 610 -880 610 {lab=d}
N -900 510 -880 510 {lab=d}
C {sg13g2_pr/sg13_lv_pmos.sym} -860 610 2 1 {name=M27 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M23} -830 620 0 0 0.2 0.2 {}
C {lab_pin.sym} -840 640 0 1 {name=lx14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -840 610 0 1 {name=lx15 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 510 2 1 {name=M28 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M24} -830 520 0 0 0.2 0.2 {}
C {lab_pin.sym} -840 480 0 1 {name=lx16 sig_type=std_logic lab=vss}
C {lab_pin.sym} -840 510 0 1 {name=lx17 sig_type=std_logic lab=vss}
N -840 580 -840 560 {lab=late_dummy}
N -840 560 -840 540 {lab=late_dummy}
N -840 560 -760 560 {lab=late_dummy}
C {lab_pin.sym} -760 560 0 1 {name=lx4 sig_type=std_logic lab=late_dummy}
T {dummy, gives d the load that M23 and M24 put on clk} -880 670 0 0 0.2 0.2 {}
T {capture flop} 480 -400 0 0 0.4 0.4 {}
N 650 260 760 260 {lab=q}
T {q is high when div came first,
and holds for the reference cycle} 500 380 0 0 0.2 0.2 {}
T {wire loads} -880 720 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} -800 840 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -800 810 0 0 {name=lc1 sig_type=std_logic lab=lref}
C {lab_pin.sym} -800 870 0 0 {name=lc2 sig_type=std_logic lab=vss}
T {cross wire} -770 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -640 840 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -640 810 0 0 {name=lc3 sig_type=std_logic lab=ldiv}
C {lab_pin.sym} -640 870 0 0 {name=lc4 sig_type=std_logic lab=vss}
T {matches C1} -610 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -480 840 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -480 810 0 0 {name=lc5 sig_type=std_logic lab=gref}
C {lab_pin.sym} -480 870 0 0 {name=lc6 sig_type=std_logic lab=vss}
T {wire estimate} -450 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -320 840 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -320 810 0 0 {name=lc7 sig_type=std_logic lab=gdiv}
C {lab_pin.sym} -320 870 0 0 {name=lc8 sig_type=std_logic lab=vss}
T {matches C3} -290 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -160 840 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -160 810 0 0 {name=lc9 sig_type=std_logic lab=capture}
C {lab_pin.sym} -160 870 0 0 {name=lc10 sig_type=std_logic lab=vss}
T {to the flop} -130 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 840 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 810 0 0 {name=lc11 sig_type=std_logic lab=q}
C {lab_pin.sym} 0 870 0 0 {name=lc12 sig_type=std_logic lab=vss}
T {to the logic} 30 790 0 0 0.2 0.2 {}
