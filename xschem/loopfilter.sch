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
Passive loop filter with hold and preset} -1300 -620 0 0 0.5 0.5 {}
C {iopin.sym} -1280 -480 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1280 -450 0 1 {name=p2 lab=vss}
C {ipin.sym} -640 40 0 0 {name=p3 lab=in}
C {ipin.sym} -1280 -400 0 0 {name=p4 lab=hold}
C {ipin.sym} -1280 -370 0 0 {name=p5 lab=holdb}
C {ipin.sym} -1280 -340 0 0 {name=p6 lab=preset}
T {-------------------------------------------------------- filter} -640 -420 0 0 0.3 0.3 {}
N -640 40 -560 40 {lab=in}
N -560 40 -480 40 {lab=in}
N -480 40 -430 40 {lab=in}
N -480 -320 -480 40 {lab=in}
N -480 -320 -430 -320 {lab=in}
C {sg13g2_pr/cap_cmim.sym} -560 100 0 0 {name=C2 model=cap_cmim w=38.25u l=38.25u m=1 spiceprefix=X}
N -560 40 -560 70 {lab=in}
C {lab_pin.sym} -560 130 0 0 {name=l1 sig_type=std_logic lab=vss}
T {2.2 pF} -640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 -320 3 0 {name=R3 w=1u l=17.25u model=rppd body=vss spiceprefix=X b=0 m=1}
T {4.5 k, 4.7 k with the bypass gate} -440 -380 0 0 0.2 0.2 {}
N -370 -320 1300 -320 {lab=out}
N 1300 -320 1460 -320 {lab=out}
C {sg13g2_pr/cap_cmim.sym} 1300 -290 0 0 {name=C3 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -260 0 0 {name=l2 sig_type=std_logic lab=vss}
T {0.82 pF less the out node load} 1320 -300 0 0 0.2 0.2 {}
C {opin.sym} 1460 -320 0 0 {name=p7 lab=out}
C {sg13g2_pr/rppd.sym} -400 40 3 0 {name=R1 w=1u l=25.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {6.6 k, zero at 418 kHz with the switch} -440 -20 0 0 0.2 0.2 {}
N -370 40 -320 40 {lab=zero}
N -320 40 -270 40 {lab=zero}
C {lab_pin.sym} -320 40 0 0 {name=l91 sig_type=std_logic lab=zero}
T {-------------------------------------------------------- hold T-switch} -300 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 0 1 0 {name=Mzeron l=0.13u w=96u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 80 3 0 {name=Mzerop l=0.13u w=192u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N -270 20 -270 40 {lab=zero}
N -270 40 -270 60 {lab=zero}
N -210 20 -210 40 {lab=middle}
N -210 40 -210 60 {lab=middle}
C {lab_pin.sym} -240 -20 0 0 {name=l3 sig_type=std_logic lab=holdb}
C {lab_pin.sym} -240 100 0 0 {name=l4 sig_type=std_logic lab=hold}
C {lab_pin.sym} -240 20 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -240 60 0 1 {name=l6 sig_type=std_logic lab=vdd}
T {zero side, wide because it adds
no leakage to C1; 223 ohm in all
at slow. Well on vdd, because
a well on the middle node would
open to zero in standby} -320 130 0 0 0.2 0.2 {}
N -210 40 -90 40 {lab=middle}
N -90 40 30 40 {lab=middle}
N -90 40 -90 80 {lab=middle}
C {lab_pin.sym} -90 80 0 0 {name=l7 sig_type=std_logic lab=middle}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 0 1 0 {name=Mc1n l=0.13u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 80 3 0 {name=Mc1p l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 30 20 30 40 {lab=middle}
N 30 40 30 60 {lab=middle}
N 90 20 90 40 {lab=c1top}
N 90 40 90 60 {lab=c1top}
C {lab_pin.sym} 60 -20 0 0 {name=l8 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 60 100 0 0 {name=l9 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 60 20 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 60 0 1 {name=l11 sig_type=std_logic lab=middle}
T {C1 side, kept narrow for its gate
and junction leakage into C1. Drains
on c1top; the PMOS well rides on
the middle node} 0 130 0 0 0.2 0.2 {}
N 90 40 240 40 {lab=c1top}
N 240 40 240 70 {lab=c1top}
C {lab_pin.sym} 240 40 0 1 {name=l12 sig_type=std_logic lab=c1top}
C {sg13g2_pr/cap_cmim.sym} 240 100 0 0 {name=C1 model=cap_cmim w=96.56u l=96.56u m=4 spiceprefix=X}
C {lab_pin.sym} 240 130 0 0 {name=l13 sig_type=std_logic lab=vss}
T {56 pF in four plates} 260 90 0 0 0.2 0.2 {}
T {-------------------------------------------------------- standby gate drive} 100 200 0 0 0.3 0.3 {}
T {In standby the C1-side gates sit about 0.45 V outside the middle node
rather than at the rails. Their gate current into C1 is then a third
of what it is at the rails at fast and 105 C.} 100 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 260 0 0 {name=Mgnup l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 230 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 260 0 0 {name=l15 sig_type=std_logic lab=hold}
C {lab_pin.sym} 160 260 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 260 0 0 {name=Mgnfol l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 230 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 260 0 0 {name=l18 sig_type=std_logic lab=middle}
C {lab_pin.sym} 260 260 0 1 {name=l19 sig_type=std_logic lab=vss}
N 160 290 160 320 {lab=ngate}
N 260 290 260 320 {lab=ngate}
N 160 320 210 320 {lab=ngate}
N 210 320 260 320 {lab=ngate}
N 260 320 300 320 {lab=ngate}
C {lab_pin.sym} 300 320 0 1 {name=l20 sig_type=std_logic lab=ngate}
N 210 320 210 350 {lab=ngate}
C {sg13g2_pr/sg13_lv_nmos.sym} 190 380 0 0 {name=Mgnsink l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 380 0 0 {name=l21 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 210 410 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 210 380 0 1 {name=l23 sig_type=std_logic lab=vss}
T {long and narrow
for a large Vgs} 280 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 260 0 0 {name=Mgpsrc l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 260 0 0 {name=l25 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 260 0 1 {name=l26 sig_type=std_logic lab=vdd}
N 420 290 420 320 {lab=pgate}
N 420 320 420 350 {lab=pgate}
N 420 320 520 320 {lab=pgate}
N 520 320 520 350 {lab=pgate}
N 520 320 560 320 {lab=pgate}
C {lab_pin.sym} 560 320 0 1 {name=l27 sig_type=std_logic lab=pgate}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 380 0 0 {name=Mgpfol l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 380 0 0 {name=l28 sig_type=std_logic lab=middle}
C {lab_pin.sym} 420 380 0 1 {name=l29 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 420 410 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 380 0 0 {name=Mgpdn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 380 0 0 {name=l31 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 520 410 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 380 0 1 {name=l33 sig_type=std_logic lab=vss}
T {-------------------------------------------------------- middle-node follower} -1200 160 0 0 0.3 0.3 {}
T {Rail-to-rail unity follower of c1top, biased from hold, so it draws nothing in lock.
Mnb 4.4u against Mna 4u (and Mpa 8.8u against Mpb 8u) set about -5 mV of offset,
which centres the leakage over the lock window.} -1200 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -1100 300 0 0 {name=Rbias w=0.5u l=400u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1100 270 0 0 {name=l34 sig_type=std_logic lab=hold}
T {1.1 M, 0.9 uA} -1180 290 0 0 0.2 0.2 {}
N -1100 330 -1100 360 {lab=nbias}
N -1100 360 -1100 390 {lab=nbias}
N -1100 360 -1040 360 {lab=nbias}
N -1040 360 -1040 420 {lab=nbias}
N -1060 420 -1040 420 {lab=nbias}
N -1040 420 -1020 420 {lab=nbias}
C {lab_pin.sym} -1020 420 0 1 {name=l35 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} -1080 420 0 1 {name=Mbias l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1100 450 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1100 420 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1020 200 0 0 {name=Mpbias l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1000 170 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1000 200 0 1 {name=l39 sig_type=std_logic lab=vdd}
N -1000 230 -1000 250 {lab=pbias}
N -1000 250 -1060 250 {lab=pbias}
N -1060 250 -1060 200 {lab=pbias}
N -1060 200 -1040 200 {lab=pbias}
N -1000 250 -1000 490 {lab=pbias}
C {lab_pin.sym} -1060 250 0 0 {name=l40 sig_type=std_logic lab=pbias}
C {sg13g2_pr/sg13_lv_nmos.sym} -1020 520 0 0 {name=Mpsink l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1040 520 0 0 {name=l41 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -1000 550 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1000 520 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -840 300 0 1 {name=Mpla l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -680 300 0 0 {name=Mplb l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -860 270 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -860 300 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -660 270 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -660 300 0 1 {name=l47 sig_type=std_logic lab=vdd}
N -820 300 -760 300 {lab=pload}
N -760 300 -700 300 {lab=pload}
N -760 300 -760 350 {lab=pload}
N -760 350 -860 350 {lab=pload}
N -860 330 -860 350 {lab=pload}
N -860 350 -860 390 {lab=pload}
C {lab_pin.sym} -760 350 0 1 {name=l92 sig_type=std_logic lab=pload}
C {sg13g2_pr/sg13_lv_nmos.sym} -880 420 0 0 {name=Mna l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 420 0 1 {name=Mnb l=2u w=4.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -900 420 0 0 {name=l48 sig_type=std_logic lab=c1top}
C {lab_pin.sym} -860 420 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} -660 420 0 0 {name=l50 sig_type=std_logic lab=vss}
N -660 330 -660 360 {lab=middle}
N -660 360 -660 390 {lab=middle}
N -660 360 -600 360 {lab=middle}
N -620 420 -600 420 {lab=middle}
N -600 420 -600 360 {lab=middle}
N -600 360 -560 360 {lab=middle}
C {lab_pin.sym} -560 360 0 1 {name=l51 sig_type=std_logic lab=middle}
N -860 450 -760 450 {lab=ntail}
N -760 450 -660 450 {lab=ntail}
N -760 450 -760 480 {lab=ntail}
C {lab_pin.sym} -760 450 0 1 {name=l93 sig_type=std_logic lab=ntail}
C {sg13g2_pr/sg13_lv_nmos.sym} -780 510 0 0 {name=Mntail l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -800 510 0 0 {name=l52 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -760 540 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} -760 510 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 280 0 0 {name=Mptail l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -360 250 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 280 0 0 {name=l56 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -360 280 0 1 {name=l57 sig_type=std_logic lab=vdd}
N -360 310 -360 340 {lab=ptail}
N -460 340 -360 340 {lab=ptail}
N -360 340 -260 340 {lab=ptail}
C {lab_pin.sym} -360 340 0 1 {name=l94 sig_type=std_logic lab=ptail}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 370 0 0 {name=Mpa l=2u w=8.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 370 0 1 {name=Mpb l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -500 370 0 0 {name=l58 sig_type=std_logic lab=c1top}
C {lab_pin.sym} -460 370 0 1 {name=l59 sig_type=std_logic lab=ptail}
C {lab_pin.sym} -260 370 0 0 {name=l60 sig_type=std_logic lab=ptail}
N -460 400 -460 430 {lab=nload}
N -460 430 -460 450 {lab=nload}
N -460 430 -360 430 {lab=nload}
C {lab_pin.sym} -360 430 0 1 {name=l95 sig_type=std_logic lab=nload}
N -360 430 -360 480 {lab=nload}
N -420 480 -360 480 {lab=nload}
N -360 480 -300 480 {lab=nload}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 480 0 1 {name=Mnla l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 480 0 0 {name=Mnlb l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 510 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} -460 480 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} -260 510 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} -260 480 0 1 {name=l64 sig_type=std_logic lab=vss}
N -260 400 -260 430 {lab=middle}
N -260 430 -260 450 {lab=middle}
N -260 430 -200 430 {lab=middle}
N -220 370 -200 370 {lab=middle}
N -200 370 -200 430 {lab=middle}
N -200 430 -160 430 {lab=middle}
C {lab_pin.sym} -160 430 0 1 {name=l65 sig_type=std_logic lab=middle}
T {-------------------------------------------------------- preset} -1200 680 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -1100 720 0 0 {name=Rpresettop w=0.5u l=58.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1100 690 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {30 k, 20 uA divider} -1200 710 0 0 0.2 0.2 {}
N -1100 750 -1100 765 {lab=tap}
N -1100 765 -1100 780 {lab=tap}
N -1100 765 -990 765 {lab=tap}
C {lab_pin.sym} -1100 765 0 0 {name=l96 sig_type=std_logic lab=tap}
C {sg13g2_pr/rppd.sym} -1100 810 0 0 {name=Rpresetbottom w=0.5u l=54.2u model=rppd body=vss spiceprefix=X b=0 m=1}
T {28 k with the foot
switch, tap 0.58 V} -1260 800 0 0 0.2 0.2 {}
N -1100 840 -1100 855 {lab=foot}
N -1100 855 -1100 870 {lab=foot}
C {lab_pin.sym} -1100 855 0 1 {name=l97 sig_type=std_logic lab=foot}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 900 0 0 {name=Mpresetfoot l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1140 900 0 0 {name=l67 sig_type=std_logic lab=preset}
C {lab_pin.sym} -1100 930 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1100 900 0 1 {name=l69 sig_type=std_logic lab=vss}
T {cuts the divider
outside preset} -1260 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 785 3 0 {name=Mpresetin l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -960 865 3 0 {name=Mpresetinp l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -990 765 -990 845 {lab=tap}
N -930 765 -930 845 {lab=in}
C {lab_pin.sym} -930 765 0 1 {name=l70 sig_type=std_logic lab=in}
C {lab_pin.sym} -960 805 0 0 {name=l71 sig_type=std_logic lab=preset}
C {lab_pin.sym} -960 885 0 0 {name=l72 sig_type=std_logic lab=presetb}
C {lab_pin.sym} -960 765 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} -960 845 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {the PMOS carries the tie where
the NMOS is weak at slow and 105 C} -1000 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 760 0 0 {name=Minvp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -800 730 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -800 760 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 860 0 0 {name=Minvn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -800 890 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} -800 860 0 1 {name=l78 sig_type=std_logic lab=vss}
N -800 790 -800 810 {lab=presetb}
N -800 810 -800 830 {lab=presetb}
N -800 810 -760 810 {lab=presetb}
C {lab_pin.sym} -760 810 0 1 {name=l79 sig_type=std_logic lab=presetb}
N -840 760 -860 760 {lab=preset}
N -860 760 -860 810 {lab=preset}
N -860 810 -860 860 {lab=preset}
N -860 860 -840 860 {lab=preset}
N -860 810 -900 810 {lab=preset}
C {lab_pin.sym} -900 810 0 0 {name=l80 sig_type=std_logic lab=preset}
T {-------------------------------------------------------- wire loads} 700 560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 700 700 0 0 {name=Cwirein model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 700 670 0 0 {name=l81 sig_type=std_logic lab=in}
C {lab_pin.sym} 700 730 0 0 {name=l82 sig_type=std_logic lab=vss}
T {pump output route} 660 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 860 700 0 0 {name=Cwirezero model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 860 670 0 0 {name=l83 sig_type=std_logic lab=zero}
C {lab_pin.sym} 860 730 0 0 {name=l84 sig_type=std_logic lab=vss}
T {R1 to the switch} 820 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1020 700 0 0 {name=Cwirec1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l85 sig_type=std_logic lab=c1top}
C {lab_pin.sym} 1020 730 0 0 {name=l86 sig_type=std_logic lab=vss}
T {across the C1 plates} 980 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1180 700 0 0 {name=Cwireout model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1180 670 0 0 {name=l87 sig_type=std_logic lab=out}
C {lab_pin.sym} 1180 730 0 0 {name=l88 sig_type=std_logic lab=vss}
T {to the adaptive section} 1140 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1340 700 0 0 {name=Cwiremiddle model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1340 670 0 0 {name=l89 sig_type=std_logic lab=middle}
C {lab_pin.sym} 1340 730 0 0 {name=l90 sig_type=std_logic lab=vss}
T {T-switch to the follower} 1300 750 0 0 0.2 0.2 {}
