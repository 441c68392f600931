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
Buffered RC section with engage and bypass} -40 -260 0 0 0.5 0.5 {}
T {Both input pairs fold into one cascode so that the buffer follows from 0.2 V to 1 V.} -40 -200 0 0 0.3 0.3 {}
T {The PMOS pair carries the bottom of the range and the NMOS pair the top.} -40 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=Mdiode l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 180 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 210 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 180 0 1 {name=l4 sig_type=std_logic lab=vss}
T {mirror input, 20 uA} -40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 180 0 0 {name=Mpass l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 150 0 1 {name=l5 sig_type=std_logic lab=ib}
C {lab_pin.sym} 200 180 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 240 210 0 1 {name=l7 sig_type=std_logic lab=biasn}
C {lab_pin.sym} 240 180 0 1 {name=l8 sig_type=std_logic lab=vss}
T {bias pass, no DC} 180 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 180 0 0 {name=Mclampn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 150 0 1 {name=l9 sig_type=std_logic lab=biasn}
C {lab_pin.sym} 420 180 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 460 210 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 180 0 1 {name=l12 sig_type=std_logic lab=vss}
T {NMOS sources off when disabled} 400 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 180 0 0 {name=Mclampp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 150 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 180 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 680 210 0 1 {name=l15 sig_type=std_logic lab=biasp}
C {lab_pin.sym} 680 180 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {PMOS sources off when disabled} 620 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 180 0 0 {name=Mclampstage l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 150 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 180 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 900 210 0 1 {name=l19 sig_type=std_logic lab=stage}
C {lab_pin.sym} 900 180 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {output device off when disabled} 840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 180 0 0 {name=Minvn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 150 0 1 {name=l21 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1080 180 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 1120 210 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 180 0 1 {name=l24 sig_type=std_logic lab=vss}
T {enable inverter} 1060 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=Minvp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l26 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 470 0 1 {name=l27 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 440 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {enable inverter} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 440 0 0 {name=Mbiasleg l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 410 0 1 {name=l29 sig_type=std_logic lab=biasp}
C {lab_pin.sym} 200 440 0 0 {name=l30 sig_type=std_logic lab=biasn}
C {lab_pin.sym} 240 470 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 440 0 1 {name=l32 sig_type=std_logic lab=vss}
T {20 uA into the PMOS diode} 180 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 440 0 0 {name=Mbiasdiode l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 410 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 440 0 0 {name=l34 sig_type=std_logic lab=biasp}
C {lab_pin.sym} 460 470 0 1 {name=l35 sig_type=std_logic lab=biasp}
C {lab_pin.sym} 460 440 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {PMOS reference, 20 uA} 400 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 440 0 0 {name=Mcasnsource l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 410 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 440 0 0 {name=l38 sig_type=std_logic lab=biasp}
C {lab_pin.sym} 680 470 0 1 {name=l39 sig_type=std_logic lab=casn}
C {lab_pin.sym} 680 440 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {10 uA into the cascode bias} 620 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 440 0 0 {name=Mcasnbias l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 410 0 1 {name=l41 sig_type=std_logic lab=casn}
C {lab_pin.sym} 860 440 0 0 {name=l42 sig_type=std_logic lab=casn}
C {lab_pin.sym} 900 470 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 440 0 1 {name=l44 sig_type=std_logic lab=vss}
T {long diode leaves 0.25 V under each cascode} 840 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 440 0 0 {name=Mcaspsource l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 410 0 1 {name=l45 sig_type=std_logic lab=casp}
C {lab_pin.sym} 1080 440 0 0 {name=l46 sig_type=std_logic lab=biasn}
C {lab_pin.sym} 1120 470 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 440 0 1 {name=l48 sig_type=std_logic lab=vss}
T {10 uA into the cascode bias} 1060 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=Mcaspbias l=1.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l50 sig_type=std_logic lab=casp}
C {lab_pin.sym} 20 730 0 1 {name=l51 sig_type=std_logic lab=casp}
C {lab_pin.sym} 20 700 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {long diode leaves 0.3 V across each top device} -40 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 700 0 0 {name=Mtailn l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 670 0 1 {name=l53 sig_type=std_logic lab=tailn}
C {lab_pin.sym} 200 700 0 0 {name=l54 sig_type=std_logic lab=biasn}
C {lab_pin.sym} 240 730 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 700 0 1 {name=l56 sig_type=std_logic lab=vss}
T {NMOS tail 30 uA} 180 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 700 0 0 {name=Mnfb l=0.3u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 670 0 1 {name=l57 sig_type=std_logic lab=foldp1}
C {lab_pin.sym} 420 700 0 0 {name=l58 sig_type=std_logic lab=drive}
C {lab_pin.sym} 460 730 0 1 {name=l59 sig_type=std_logic lab=tailn}
C {lab_pin.sym} 460 700 0 1 {name=l60 sig_type=std_logic lab=vss}
T {NMOS pair near weak inversion, top of the range} 400 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 700 0 0 {name=Mnin l=0.3u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 670 0 1 {name=l61 sig_type=std_logic lab=foldp2}
C {lab_pin.sym} 640 700 0 0 {name=l62 sig_type=std_logic lab=in}
C {lab_pin.sym} 680 730 0 1 {name=l63 sig_type=std_logic lab=tailn}
C {lab_pin.sym} 680 700 0 1 {name=l64 sig_type=std_logic lab=vss}
T {NMOS pair near weak inversion, top of the range} 620 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 700 0 0 {name=Mtailp l=1u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 670 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 700 0 0 {name=l66 sig_type=std_logic lab=biasp}
C {lab_pin.sym} 900 730 0 1 {name=l67 sig_type=std_logic lab=tailp}
C {lab_pin.sym} 900 700 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {PMOS tail 30 uA} 840 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 700 0 0 {name=Mpfb l=0.3u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 670 0 1 {name=l69 sig_type=std_logic lab=tailp}
C {lab_pin.sym} 1080 700 0 0 {name=l70 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1120 730 0 1 {name=l71 sig_type=std_logic lab=foldn1}
C {lab_pin.sym} 1120 700 0 1 {name=l72 sig_type=std_logic lab=tailp}
T {PMOS pair in its own well, bottom of the range} 1060 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=Mpin l=0.3u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l73 sig_type=std_logic lab=tailp}
C {lab_pin.sym} -20 960 0 0 {name=l74 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 990 0 1 {name=l75 sig_type=std_logic lab=foldn2}
C {lab_pin.sym} 20 960 0 1 {name=l76 sig_type=std_logic lab=tailp}
T {PMOS pair in its own well, bottom of the range} -40 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 960 0 0 {name=Mtop1 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 930 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 960 0 0 {name=l78 sig_type=std_logic lab=biasp}
C {lab_pin.sym} 240 990 0 1 {name=l79 sig_type=std_logic lab=foldp1}
C {lab_pin.sym} 240 960 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {40 uA, above the NMOS tail} 180 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 960 0 0 {name=Mtop2 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 930 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 960 0 0 {name=l82 sig_type=std_logic lab=biasp}
C {lab_pin.sym} 460 990 0 1 {name=l83 sig_type=std_logic lab=foldp2}
C {lab_pin.sym} 460 960 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {40 uA, above the NMOS tail} 400 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 960 0 0 {name=Mcasp1 l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 930 0 1 {name=l85 sig_type=std_logic lab=foldp1}
C {lab_pin.sym} 640 960 0 0 {name=l86 sig_type=std_logic lab=casp}
C {lab_pin.sym} 680 990 0 1 {name=l87 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 680 960 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {top cascode} 620 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 960 0 0 {name=Mcasp2 l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 930 0 1 {name=l89 sig_type=std_logic lab=foldp2}
C {lab_pin.sym} 860 960 0 0 {name=l90 sig_type=std_logic lab=casp}
C {lab_pin.sym} 900 990 0 1 {name=l91 sig_type=std_logic lab=stage}
C {lab_pin.sym} 900 960 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {top cascode} 840 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 960 0 0 {name=Mcasn1 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 930 0 1 {name=l93 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1080 960 0 0 {name=l94 sig_type=std_logic lab=casn}
C {lab_pin.sym} 1120 990 0 1 {name=l95 sig_type=std_logic lab=foldn1}
C {lab_pin.sym} 1120 960 0 1 {name=l96 sig_type=std_logic lab=vss}
T {bottom cascode} 1060 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1220 0 0 {name=Mcasn2 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1190 0 1 {name=l97 sig_type=std_logic lab=stage}
C {lab_pin.sym} -20 1220 0 0 {name=l98 sig_type=std_logic lab=casn}
C {lab_pin.sym} 20 1250 0 1 {name=l99 sig_type=std_logic lab=foldn2}
C {lab_pin.sym} 20 1220 0 1 {name=l100 sig_type=std_logic lab=vss}
T {bottom cascode} -40 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1220 0 0 {name=Mbottom1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1190 0 1 {name=l101 sig_type=std_logic lab=foldn1}
C {lab_pin.sym} 200 1220 0 0 {name=l102 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 240 1250 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 1220 0 1 {name=l104 sig_type=std_logic lab=vss}
T {summing mirror, 40 to 70 uA} 180 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1220 0 0 {name=Mbottom2 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1190 0 1 {name=l105 sig_type=std_logic lab=foldn2}
C {lab_pin.sym} 420 1220 0 0 {name=l106 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 460 1250 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 1220 0 1 {name=l108 sig_type=std_logic lab=vss}
T {summing mirror, 40 to 70 uA} 400 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1220 0 0 {name=Mdrive l=0.3u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1190 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 1220 0 0 {name=l110 sig_type=std_logic lab=stage}
C {lab_pin.sym} 680 1250 0 1 {name=l111 sig_type=std_logic lab=drive}
C {lab_pin.sym} 680 1220 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {output 100 uA, 1.5 mS} 620 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1220 0 0 {name=Msink l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1190 0 1 {name=l113 sig_type=std_logic lab=drive}
C {lab_pin.sym} 860 1220 0 0 {name=l114 sig_type=std_logic lab=biasn}
C {lab_pin.sym} 900 1250 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 1220 0 1 {name=l116 sig_type=std_logic lab=vss}
T {output sink 100 uA} 840 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 1220 0 0 {name=Rzero w=1u l=9.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 1190 0 0 {name=l117 sig_type=std_logic lab=stage}
C {lab_pin.sym} 1100 1250 0 0 {name=l118 sig_type=std_logic lab=comp}
T {2.5 k, left half plane zero for the 2 k load} 1060 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1480 0 0 {name=Ccomp model=cap_cmim w=9.25u l=9.25u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1450 0 0 {name=l119 sig_type=std_logic lab=comp}
C {lab_pin.sym} 0 1510 0 0 {name=l120 sig_type=std_logic lab=drive}
T {0.13 pF Miller, 150 MHz with one pair at slow} -40 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 1480 0 0 {name=R4 w=1u l=7.52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 1450 0 0 {name=l121 sig_type=std_logic lab=drive}
C {lab_pin.sym} 220 1510 0 0 {name=l122 sig_type=std_logic lab=rc}
T {2 k, the engage gate only feeds the varactors} 180 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 440 1480 0 0 {name=C4 model=cap_cmim w=39.65u l=39.65u m=1 spiceprefix=X}
C {lab_pin.sym} 440 1450 0 0 {name=l123 sig_type=std_logic lab=rc}
C {lab_pin.sym} 440 1510 0 0 {name=l124 sig_type=std_logic lab=vss}
T {2.35 pF, 29.5 MHz with the varactors and gates} 400 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1480 0 0 {name=Mengagen l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1450 0 1 {name=l125 sig_type=std_logic lab=rc}
C {lab_pin.sym} 640 1480 0 0 {name=l126 sig_type=std_logic lab=engage}
C {lab_pin.sym} 680 1510 0 1 {name=l127 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 680 1480 0 1 {name=l128 sig_type=std_logic lab=vss}
T {engage gate, 60 to 270 ohm} 620 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1480 0 0 {name=Mengagep l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1450 0 1 {name=l129 sig_type=std_logic lab=rc}
C {lab_pin.sym} 860 1480 0 0 {name=l130 sig_type=std_logic lab=engageb}
C {lab_pin.sym} 900 1510 0 1 {name=l131 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 900 1480 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {engage gate, 60 to 270 ohm} 840 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1480 0 0 {name=Mbypassn l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1450 0 1 {name=l133 sig_type=std_logic lab=in}
C {lab_pin.sym} 1080 1480 0 0 {name=l134 sig_type=std_logic lab=engageb}
C {lab_pin.sym} 1120 1510 0 1 {name=l135 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1120 1480 0 1 {name=l136 sig_type=std_logic lab=vss}
T {bypass gate, 60 to 270 ohm} 1060 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1740 0 0 {name=Mbypassp l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1710 0 1 {name=l137 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 1740 0 0 {name=l138 sig_type=std_logic lab=engage}
C {lab_pin.sym} 20 1770 0 1 {name=l139 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 20 1740 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {bypass gate, 60 to 270 ohm} -40 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 220 1740 0 0 {name=Cwirein model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 220 1710 0 0 {name=l141 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 1770 0 0 {name=l142 sig_type=std_logic lab=vss}
T {from the loop filter} 180 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 1740 0 0 {name=Cwiredrive model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 440 1710 0 0 {name=l143 sig_type=std_logic lab=drive}
C {lab_pin.sym} 440 1770 0 0 {name=l144 sig_type=std_logic lab=vss}
T {buffer output} 400 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 660 1740 0 0 {name=Cwirerc model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 660 1710 0 0 {name=l145 sig_type=std_logic lab=rc}
C {lab_pin.sym} 660 1770 0 0 {name=l146 sig_type=std_logic lab=vss}
T {C4 plate} 620 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 1740 0 0 {name=Cwirevtune model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 880 1710 0 0 {name=l147 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 880 1770 0 0 {name=l148 sig_type=std_logic lab=vss}
T {route to the varactors} 840 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 1740 0 0 {name=Cwirestage model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 1710 0 0 {name=l149 sig_type=std_logic lab=stage}
C {lab_pin.sym} 1100 1770 0 0 {name=l150 sig_type=std_logic lab=vss}
T {high impedance node} 1060 1790 0 0 0.2 0.2 {}
C {iopin.sym} 1500 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} 1500 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} 1500 -160 0 0 {name=p3 lab=ib}
C {ipin.sym} 1500 -140 0 0 {name=p4 lab=in}
C {ipin.sym} 1500 -120 0 0 {name=p5 lab=engage}
C {ipin.sym} 1500 -100 0 0 {name=p6 lab=engageb}
C {ipin.sym} 1500 -80 0 0 {name=p7 lab=en}
C {opin.sym} 1500 -60 0 0 {name=p8 lab=vtune}
