v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {------------------------------------------------------------ adaptive.sch
Buffered RC section with engage and bypass} -700 -1060 0 0 0.5 0.5 {}
T {Both input pairs fold into one cascode so that the buffer follows from 0.2 V to 1 V.} -700 -980 0 0 0.3 0.3 {}
T {The PMOS pair carries the bottom of the range and the NMOS pair the top.} -700 -950 0 0 0.3 0.3 {}
C {iopin.sym} -700 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} -700 100 0 1 {name=p2 lab=vss}
C {ipin.sym} -700 -200 0 0 {name=p3 lab=ib}
C {ipin.sym} -700 -420 0 0 {name=p4 lab=in}
C {ipin.sym} -700 -380 0 0 {name=p5 lab=engage}
C {ipin.sym} -700 -340 0 0 {name=p6 lab=engageb}
C {ipin.sym} -700 -500 0 0 {name=p7 lab=en}
C {opin.sym} 3160 20 0 0 {name=p8 lab=vtune}
N -700 -700 -500 -700 {lab=vdd}
N -500 -700 -300 -700 {lab=vdd}
N -300 -700 -80 -700 {lab=vdd}
N -80 -700 140 -700 {lab=vdd}
N 140 -700 360 -700 {lab=vdd}
N 360 -700 600 -700 {lab=vdd}
N 600 -700 1200 -700 {lab=vdd}
N -700 100 -500 100 {lab=vss}
N -500 100 -260 100 {lab=vss}
N -260 100 -80 100 {lab=vss}
N -80 100 140 100 {lab=vss}
N 140 100 360 100 {lab=vss}
N -700 -420 -640 -420 {lab=in}
C {lab_pin.sym} -640 -420 0 1 {name=l137 sig_type=std_logic lab=in}
N -700 -380 -640 -380 {lab=engage}
C {lab_pin.sym} -640 -380 0 1 {name=l138 sig_type=std_logic lab=engage}
N -700 -340 -640 -340 {lab=engageb}
C {lab_pin.sym} -640 -340 0 1 {name=l130 sig_type=std_logic lab=engageb}
T {bias and enable} -700 -800 0 0 0.4 0.4 {}
N -700 -500 -560 -500 {lab=en}
N -560 -600 -560 -500 {lab=en}
N -560 -500 -560 -400 {lab=en}
N -560 -600 -540 -600 {lab=en}
N -560 -400 -540 -400 {lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -600 0 0 {name=Minvp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -500 -600 0 1 {name=l28 sig_type=std_logic lab=vdd}
N -500 -630 -500 -700 {lab=vdd}
T {enable inverter} -690 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 -400 0 0 {name=Minvn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -500 -400 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} -500 -370 0 1 {name=l23 sig_type=std_logic lab=vss}
T {enable inverter} -690 -450 0 0 0.2 0.2 {}
N -500 -570 -500 -500 {lab=enb}
N -500 -500 -500 -430 {lab=enb}
N -500 -500 -420 -500 {lab=enb}
C {lab_pin.sym} -420 -500 0 1 {name=l21 sig_type=std_logic lab=enb}
N -700 -200 -500 -200 {lab=ib}
N -500 -200 -360 -200 {lab=ib}
N -500 -200 -500 -60 {lab=ib}
N -500 -60 -500 -30 {lab=ib}
N -500 -60 -440 -60 {lab=ib}
N -440 -60 -440 0 {lab=ib}
N -440 0 -460 0 {lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 0 0 1 {name=Mdiode l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -500 0 0 0 {name=l4 sig_type=std_logic lab=vss}
N -500 30 -500 100 {lab=vss}
T {mirror input, 20 uA} -680 50 0 0 0.2 0.2 {}
N -360 -200 -360 -170 {lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -140 0 0 {name=Mpass l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -400 -140 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} -360 -140 0 1 {name=l8 sig_type=std_logic lab=vss}
T {bias pass, no DC} -350 -235 0 0 0.2 0.2 {}
N -360 -110 -360 -80 {lab=biasn}
N -360 -80 -260 -80 {lab=biasn}
N -260 -80 -200 -80 {lab=biasn}
C {lab_pin.sym} -200 -80 0 1 {name=l7 sig_type=std_logic lab=biasn}
N -260 -80 -260 -50 {lab=biasn}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 -20 0 0 {name=Mclampn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 -20 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} -260 -20 0 1 {name=l12 sig_type=std_logic lab=vss}
N -260 10 -260 100 {lab=vss}
T {NMOS sources off
when disabled} -250 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -600 0 0 {name=Mclampp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -340 -600 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} -300 -600 0 1 {name=l16 sig_type=std_logic lab=vdd}
N -300 -630 -300 -700 {lab=vdd}
T {PMOS sources off
when disabled} -390 -530 0 0 0.2 0.2 {}
N -300 -570 -300 -540 {lab=biasp}
N -300 -540 -80 -540 {lab=biasp}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -600 0 1 {name=Mbiasdiode l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -600 0 0 {name=l36 sig_type=std_logic lab=vdd}
N -80 -630 -80 -700 {lab=vdd}
T {PMOS reference,
20 uA} -10 -560 0 0 0.2 0.2 {}
N -80 -570 -80 -540 {lab=biasp}
N -80 -540 -20 -540 {lab=biasp}
N -20 -540 -20 -600 {lab=biasp}
N -20 -600 -40 -600 {lab=biasp}
N -80 -540 -80 -300 {lab=biasp}
N -80 -300 -80 -30 {lab=biasp}
C {lab_pin.sym} -80 -300 0 1 {name=l34 sig_type=std_logic lab=biasp}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=Mbiasleg l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 0 0 0 {name=l30 sig_type=std_logic lab=biasn}
C {lab_pin.sym} -80 0 0 1 {name=l32 sig_type=std_logic lab=vss}
N -80 30 -80 100 {lab=vss}
T {20 uA into the
PMOS diode} -70 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -600 0 0 {name=Mcasnsource l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -600 0 0 {name=l38 sig_type=std_logic lab=biasp}
C {lab_pin.sym} 140 -600 0 1 {name=l40 sig_type=std_logic lab=vdd}
N 140 -630 140 -700 {lab=vdd}
T {10 uA into the
cascode bias} 150 -560 0 0 0.2 0.2 {}
N 140 -570 140 -300 {lab=casn}
N 140 -300 140 -60 {lab=casn}
N 140 -60 140 -30 {lab=casn}
N 140 -60 200 -60 {lab=casn}
N 200 -60 200 0 {lab=casn}
N 200 0 180 0 {lab=casn}
C {lab_pin.sym} 140 -300 0 1 {name=l41 sig_type=std_logic lab=casn}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 1 {name=Mcasnbias l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 0 0 0 {name=l44 sig_type=std_logic lab=vss}
N 140 30 140 100 {lab=vss}
T {long diode leaves 0.25 V
under each cascode} 90 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -600 0 1 {name=Mcaspbias l=1.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -600 0 0 {name=l52 sig_type=std_logic lab=vdd}
N 360 -630 360 -700 {lab=vdd}
T {long diode leaves 0.3 V
across each top device} 430 -670 0 0 0.2 0.2 {}
N 360 -570 360 -540 {lab=casp}
N 360 -540 420 -540 {lab=casp}
N 420 -540 420 -600 {lab=casp}
N 420 -600 400 -600 {lab=casp}
N 360 -540 360 -300 {lab=casp}
N 360 -300 360 -30 {lab=casp}
C {lab_pin.sym} 360 -300 0 1 {name=l45 sig_type=std_logic lab=casp}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=Mcaspsource l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 0 0 0 {name=l46 sig_type=std_logic lab=biasn}
C {lab_pin.sym} 360 0 0 1 {name=l48 sig_type=std_logic lab=vss}
N 360 30 360 100 {lab=vss}
T {10 uA into the
cascode bias} 370 45 0 0 0.2 0.2 {}
T {buffer amplifier} 600 -800 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -600 0 0 {name=Mtop1 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -600 0 0 {name=l78 sig_type=std_logic lab=biasp}
C {lab_pin.sym} 600 -600 0 1 {name=l80 sig_type=std_logic lab=vdd}
N 600 -630 600 -700 {lab=vdd}
T {40 uA, above
the NMOS tail} 610 -690 0 0 0.2 0.2 {}
N 600 -570 600 -540 {lab=foldp1}
N 600 -540 600 -510 {lab=foldp1}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -480 0 0 {name=Mcasp1 l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -480 0 0 {name=l86 sig_type=std_logic lab=casp}
C {lab_pin.sym} 600 -480 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {top
cascode} 665 -490 0 0 0.2 0.2 {}
N 600 -450 600 -320 {lab=mirror}
N 600 -320 600 -290 {lab=mirror}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -260 0 0 {name=Mcasn1 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -260 0 0 {name=l94 sig_type=std_logic lab=casn}
C {lab_pin.sym} 600 -260 0 1 {name=l96 sig_type=std_logic lab=vss}
T {bottom
cascode} 665 -270 0 0 0.2 0.2 {}
N 600 -230 600 -110 {lab=foldn1}
N 600 -110 600 -70 {lab=foldn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -40 0 1 {name=Mbottom1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -40 0 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -10 0 0 {name=l103 sig_type=std_logic lab=vss}
T {summing mirror,
40 to 70 uA} 500 35 0 0 0.2 0.2 {}
N 600 -320 540 -320 {lab=mirror}
N 540 -320 480 -320 {lab=mirror}
C {lab_pin.sym} 540 -320 0 0 {name=l87 sig_type=std_logic lab=mirror}
N 480 -320 480 20 {lab=mirror}
N 480 20 660 20 {lab=mirror}
N 660 20 660 -40 {lab=mirror}
N 640 -40 660 -40 {lab=mirror}
N 660 -40 1160 -40 {lab=mirror}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -480 0 0 {name=Mnfb l=0.3u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -480 0 1 {name=l60 sig_type=std_logic lab=vss}
T {NMOS pair near weak inversion,
top of the range} 700 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -480 0 1 {name=Mnin l=0.3u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -480 0 0 {name=l64 sig_type=std_logic lab=vss}
T {NMOS pair near weak inversion,
top of the range} 1090 -600 0 1 0.2 0.2 {}
N 780 -510 780 -540 {lab=foldp1}
N 780 -540 700 -540 {lab=foldp1}
N 700 -540 600 -540 {lab=foldp1}
C {lab_pin.sym} 700 -540 0 0 {name=l57 sig_type=std_logic lab=foldp1}
N 1020 -510 1020 -540 {lab=foldp2}
N 1020 -540 1100 -540 {lab=foldp2}
N 1100 -540 1200 -540 {lab=foldp2}
C {lab_pin.sym} 1100 -540 0 1 {name=l61 sig_type=std_logic lab=foldp2}
N 780 -450 780 -430 {lab=tailn}
N 780 -430 900 -430 {lab=tailn}
N 900 -430 1020 -430 {lab=tailn}
N 1020 -430 1020 -450 {lab=tailn}
N 900 -430 900 -410 {lab=tailn}
C {lab_pin.sym} 900 -430 0 1 {name=l53 sig_type=std_logic lab=tailn}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -380 0 0 {name=Mtailn l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -380 0 0 {name=l54 sig_type=std_logic lab=biasn}
C {lab_pin.sym} 900 -380 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -350 0 0 {name=l55 sig_type=std_logic lab=vss}
T {NMOS tail
30 uA} 965 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -270 0 0 {name=Mtailp l=1u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -270 0 0 {name=l66 sig_type=std_logic lab=biasp}
C {lab_pin.sym} 900 -270 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 -300 0 0 {name=l65 sig_type=std_logic lab=vdd}
T {PMOS tail
30 uA} 965 -290 0 0 0.2 0.2 {}
N 900 -240 900 -220 {lab=tailp}
N 780 -220 900 -220 {lab=tailp}
N 900 -220 1020 -220 {lab=tailp}
N 780 -220 780 -200 {lab=tailp}
N 1020 -220 1020 -200 {lab=tailp}
C {lab_pin.sym} 900 -220 0 1 {name=l67 sig_type=std_logic lab=tailp}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -170 0 0 {name=Mpfb l=0.3u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -170 0 1 {name=l72 sig_type=std_logic lab=tailp}
T {PMOS pair in its own well,
bottom of the range} 620 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -170 0 1 {name=Mpin l=0.3u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 0 {name=l76 sig_type=std_logic lab=tailp}
T {PMOS pair in its own well,
bottom of the range} 990 -95 0 0 0.2 0.2 {}
N 780 -140 780 -110 {lab=foldn1}
N 780 -110 700 -110 {lab=foldn1}
N 700 -110 600 -110 {lab=foldn1}
C {lab_pin.sym} 700 -110 0 0 {name=l71 sig_type=std_logic lab=foldn1}
N 1020 -140 1020 -110 {lab=foldn2}
N 1020 -110 1100 -110 {lab=foldn2}
N 1100 -110 1200 -110 {lab=foldn2}
C {lab_pin.sym} 1100 -110 0 1 {name=l75 sig_type=std_logic lab=foldn2}
N 740 -480 720 -480 {lab=drive}
N 720 -480 720 -330 {lab=drive}
N 720 -330 720 -170 {lab=drive}
N 720 -170 740 -170 {lab=drive}
C {lab_pin.sym} 720 -330 0 0 {name=l58 sig_type=std_logic lab=drive}
N 1060 -480 1080 -480 {lab=in}
N 1080 -480 1080 -330 {lab=in}
N 1080 -330 1080 -170 {lab=in}
N 1080 -170 1060 -170 {lab=in}
C {lab_pin.sym} 1080 -330 0 1 {name=l62 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -600 0 1 {name=Mtop2 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -600 0 1 {name=l82 sig_type=std_logic lab=biasp}
C {lab_pin.sym} 1200 -600 0 0 {name=l84 sig_type=std_logic lab=vdd}
N 1200 -630 1200 -700 {lab=vdd}
T {40 uA, above
the NMOS tail} 1190 -690 0 1 0.2 0.2 {}
N 1200 -570 1200 -540 {lab=foldp2}
N 1200 -540 1200 -510 {lab=foldp2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -480 0 1 {name=Mcasp2 l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -480 0 1 {name=l90 sig_type=std_logic lab=casp}
C {lab_pin.sym} 1200 -480 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {top cascode} 1310 -490 0 0 0.2 0.2 {}
N 1200 -450 1200 -320 {lab=stage}
N 1200 -320 1200 -290 {lab=stage}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -260 0 1 {name=Mcasn2 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -260 0 1 {name=l98 sig_type=std_logic lab=casn}
C {lab_pin.sym} 1200 -260 0 0 {name=l100 sig_type=std_logic lab=vss}
T {bottom cascode} 1310 -270 0 0 0.2 0.2 {}
N 1200 -230 1200 -110 {lab=foldn2}
N 1200 -110 1200 -70 {lab=foldn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -40 0 0 {name=Mbottom2 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -40 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 -10 0 1 {name=l107 sig_type=std_logic lab=vss}
T {summing mirror,
40 to 70 uA} 1210 15 0 0 0.2 0.2 {}
T {output stage} 1400 -800 0 0 0.4 0.4 {}
N 1200 -320 1300 -320 {lab=stage}
N 1300 -320 1400 -320 {lab=stage}
N 1400 -320 1500 -320 {lab=stage}
N 1500 -320 1580 -320 {lab=stage}
C {lab_pin.sym} 1500 -320 0 0 {name=l110 sig_type=std_logic lab=stage}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -400 0 0 {name=Mclampstage l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -400 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 1400 -400 0 1 {name=l20 sig_type=std_logic lab=vdd}
N 1400 -430 1400 -460 {lab=vdd}
C {lab_pin.sym} 1400 -460 0 0 {name=l17 sig_type=std_logic lab=vdd}
N 1400 -370 1400 -320 {lab=stage}
T {output device off
when disabled} 1410 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -320 0 0 {name=Mdrive l=0.3u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -320 0 1 {name=l112 sig_type=std_logic lab=vdd}
N 1620 -350 1620 -390 {lab=vdd}
C {lab_pin.sym} 1620 -390 0 0 {name=l109 sig_type=std_logic lab=vdd}
T {output 100 uA,
1.5 mS} 1690 -340 0 0 0.2 0.2 {}
N 1620 -290 1620 -260 {lab=drive}
N 1620 -260 1620 -230 {lab=drive}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=Msink l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -200 0 0 {name=l114 sig_type=std_logic lab=biasn}
C {lab_pin.sym} 1620 -200 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -170 0 0 {name=l115 sig_type=std_logic lab=vss}
T {output sink 100 uA} 1690 -210 0 0 0.2 0.2 {}
N 1300 -320 1300 -620 {lab=stage}
N 1300 -620 1900 -620 {lab=stage}
N 1900 -620 1900 -610 {lab=stage}
C {sg13g2_pr/rppd.sym} 1900 -580 0 0 {name=Rzero w=1u l=9.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {2.5 k, left half plane zero for the 2 k load} 2040 -605 0 0 0.2 0.2 {}
N 1900 -550 1900 -520 {lab=comp}
N 1900 -520 1900 -490 {lab=comp}
C {lab_pin.sym} 1900 -520 0 0 {name=l119 sig_type=std_logic lab=comp}
C {sg13g2_pr/cap_cmim.sym} 1900 -460 0 0 {name=Ccomp model=cap_cmim w=9.25u l=9.25u m=1 spiceprefix=X}
T {0.13 pF Miller, 150 MHz with one pair at slow} 2040 -470 0 0 0.2 0.2 {}
N 1900 -430 1900 -260 {lab=drive}
N 1620 -260 1720 -260 {lab=drive}
N 1720 -260 1900 -260 {lab=drive}
C {lab_pin.sym} 1720 -260 0 1 {name=l111 sig_type=std_logic lab=drive}
T {RC section and switches} 2000 -800 0 0 0.4 0.4 {}
N 1900 -260 2000 -260 {lab=drive}
N 2000 -260 2000 -230 {lab=drive}
C {sg13g2_pr/rppd.sym} 2000 -200 0 0 {name=R4 w=1u l=7.52u model=rppd body=vss spiceprefix=X b=0 m=1}
T {2 k, the engage gate only feeds the varactors} 1990 -150 0 1 0.2 0.2 {}
N 2000 -170 2000 -100 {lab=rc}
N 2000 -100 2000 -70 {lab=rc}
C {sg13g2_pr/cap_cmim.sym} 2000 -40 0 0 {name=C4 model=cap_cmim w=39.65u l=39.65u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -10 0 0 {name=l124 sig_type=std_logic lab=vss}
T {2.35 pF, 29.5 MHz with
the varactors and gates} 1880 40 0 0 0.2 0.2 {}
N 2000 -100 2100 -100 {lab=rc}
N 2100 -100 2260 -100 {lab=rc}
C {lab_pin.sym} 2100 -100 0 0 {name=l123 sig_type=std_logic lab=rc}
N 2260 -100 2260 -70 {lab=rc}
N 2260 -100 2480 -100 {lab=rc}
N 2480 -100 2480 -70 {lab=rc}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -40 0 0 {name=Mengagen l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -40 0 0 {name=l126 sig_type=std_logic lab=engage}
C {lab_pin.sym} 2260 -40 0 1 {name=l128 sig_type=std_logic lab=vss}
T {engage gate, 60 to 270 ohm} 2200 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -40 0 1 {name=Mengagep l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -40 0 1 {name=l129 sig_type=std_logic lab=engageb}
C {lab_pin.sym} 2480 -40 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {engage gate, 60 to 270 ohm} 2420 60 0 0 0.2 0.2 {}
N 2260 -10 2260 20 {lab=vtune}
N 2260 20 2480 20 {lab=vtune}
N 2480 -10 2480 20 {lab=vtune}
N 2480 20 2780 20 {lab=vtune}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 -40 0 0 {name=Mbypassn l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 -40 0 0 {name=l134 sig_type=std_logic lab=engageb}
C {lab_pin.sym} 2780 -40 0 1 {name=l136 sig_type=std_logic lab=vss}
T {bypass gate, 60 to 270 ohm} 2720 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 -40 0 1 {name=Mbypassp l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3040 -40 0 1 {name=l139 sig_type=std_logic lab=engage}
C {lab_pin.sym} 3000 -40 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {bypass gate, 60 to 270 ohm} 2940 60 0 0 0.2 0.2 {}
N 2780 -70 2780 -100 {lab=in}
N 2780 -100 2890 -100 {lab=in}
N 2890 -100 3000 -100 {lab=in}
N 3000 -100 3000 -70 {lab=in}
C {lab_pin.sym} 2890 -100 0 1 {name=l133 sig_type=std_logic lab=in}
N 2780 -10 2780 20 {lab=vtune}
N 2780 20 3000 20 {lab=vtune}
N 3000 -10 3000 20 {lab=vtune}
N 3000 20 3160 20 {lab=vtune}
T {wire loads} -700 250 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} -600 400 0 0 {name=Cwirein model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} -600 370 0 0 {name=l141 sig_type=std_logic lab=in}
C {lab_pin.sym} -600 430 0 0 {name=l142 sig_type=std_logic lab=vss}
T {from the loop filter} -570 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -350 400 0 0 {name=Cwiredrive model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} -350 370 0 0 {name=l143 sig_type=std_logic lab=drive}
C {lab_pin.sym} -350 430 0 0 {name=l144 sig_type=std_logic lab=vss}
T {buffer output} -320 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -100 400 0 0 {name=Cwirerc model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -100 370 0 0 {name=l145 sig_type=std_logic lab=rc}
C {lab_pin.sym} -100 430 0 0 {name=l146 sig_type=std_logic lab=vss}
T {C4 plate} -70 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 400 0 0 {name=Cwirevtune model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 150 370 0 0 {name=l147 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 150 430 0 0 {name=l148 sig_type=std_logic lab=vss}
T {route to the varactors} 180 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 400 0 0 {name=Cwirestage model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l149 sig_type=std_logic lab=stage}
C {lab_pin.sym} 400 430 0 0 {name=l150 sig_type=std_logic lab=vss}
T {high impedance node} 430 350 0 0 0.2 0.2 {}
