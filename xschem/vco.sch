v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -420 -280 1900 -280 {}
T {vco.sch  complementary LC oscillator, varactors and MIM bank} -420 -260 0 0 0.5 0.5 {}
L 4 -420 -210 1900 -210 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ib}
C {ipin.sym} -400 120 0 0 {name=p4 lab=en}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vtune}
C {ipin.sym} -400 200 0 0 {name=p6 lab=band3}
C {ipin.sym} -400 240 0 0 {name=p7 lab=band2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=band1}
C {ipin.sym} -400 320 0 0 {name=p9 lab=band0}
C {iopin.sym} -400 360 0 0 {name=p10 lab=tp}
C {iopin.sym} -400 400 0 0 {name=p11 lab=tn}
L 4 -420 -120 1900 -120 {}
T {core and tail} -420 -115 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1D lab=tp}
C {lab_pin.sym} -20 0 0 0 {name=l1G lab=tn}
C {lab_pin.sym} 20 30 0 1 {name=l1S lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l1B lab=vss}
T {wide so 1.8 mA flows at 0.5 V gate drive, 1.2 V stack} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MN2 l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l2D lab=tn}
C {lab_pin.sym} 300 0 0 0 {name=l2G lab=tp}
C {lab_pin.sym} 340 30 0 1 {name=l2S lab=tail}
C {lab_pin.sym} 340 0 0 1 {name=l2B lab=vss}
T {matches MN1} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MP1 l=0.13u w=120u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l3D lab=tp}
C {lab_pin.sym} 620 0 0 0 {name=l3G lab=tn}
C {lab_pin.sym} 660 -30 0 1 {name=l3S lab=vdd}
C {lab_pin.sym} 660 0 0 1 {name=l3B lab=vdd}
T {2.5x NMOS width for equal gm and a mid-rail tank} 580 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP2 l=0.13u w=120u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l4D lab=tn}
C {lab_pin.sym} 940 0 0 0 {name=l4G lab=tp}
C {lab_pin.sym} 980 -30 0 1 {name=l4S lab=vdd}
C {lab_pin.sym} 980 0 0 1 {name=l4B lab=vdd}
T {matches MP1} 900 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MT l=0.5u w=760u ng=76 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l5D lab=tail}
C {lab_pin.sym} 1260 0 0 0 {name=l5G lab=nbias}
C {lab_pin.sym} 1300 30 0 1 {name=l5S lab=vss}
C {lab_pin.sym} 1300 0 0 1 {name=l5B lab=vss}
T {tail 190x the 20 uA diode, 3.6 mA, long for low Vdsat} 1220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MD l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l6D lab=ib}
C {lab_pin.sym} 1580 0 0 0 {name=l6G lab=ib}
C {lab_pin.sym} 1620 30 0 1 {name=l6S lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l6B lab=vss}
T {diode 4u/0.5u keeps the tail Vdsat near 0.1 V} 1540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=ME l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l7D lab=ib}
C {lab_pin.sym} -20 220 0 0 {name=l7G lab=en}
C {lab_pin.sym} 20 250 0 1 {name=l7S lab=nbias}
C {lab_pin.sym} 20 220 0 1 {name=l7B lab=vss}
T {passes the mirror gate when enabled} -60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 220 0 0 {name=MK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 190 0 1 {name=l8D lab=nbias}
C {lab_pin.sym} 300 220 0 0 {name=l8G lab=enb}
C {lab_pin.sym} 340 250 0 1 {name=l8S lab=vss}
C {lab_pin.sym} 340 220 0 1 {name=l8B lab=vss}
T {grounds the tail gate in standby} 260 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 220 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 250 0 1 {name=l9D lab=enb}
C {lab_pin.sym} 620 220 0 0 {name=l9G lab=en}
C {lab_pin.sym} 660 190 0 1 {name=l9S lab=vdd}
C {lab_pin.sym} 660 220 0 1 {name=l9B lab=vdd}
T {enable inverter, minimum size} 580 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 220 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 190 0 1 {name=l10D lab=enb}
C {lab_pin.sym} 940 220 0 0 {name=l10G lab=en}
C {lab_pin.sym} 980 250 0 1 {name=l10S lab=vss}
C {lab_pin.sym} 980 220 0 1 {name=l10B lab=vss}
T {enable inverter, minimum size} 900 280 0 0 0.2 0.2 {}
L 4 -420 320 1900 320 {}
T {varactors} -420 325 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 440 0 0 {name=MV1 l=0.25u w=36u ng=36 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l13D lab=vtune}
C {lab_pin.sym} -20 440 0 0 {name=l13G lab=gp}
C {lab_pin.sym} 20 470 0 1 {name=l13S lab=vtune}
C {lab_pin.sym} 20 440 0 1 {name=l13B lab=vss}
T {sized for about 105 MHz over the buffer swing} -60 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 320 440 0 0 {name=MV2 l=0.25u w=36u ng=36 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 340 410 0 1 {name=l14D lab=vtune}
C {lab_pin.sym} 300 440 0 0 {name=l14G lab=gn}
C {lab_pin.sym} 340 470 0 1 {name=l14S lab=vtune}
C {lab_pin.sym} 340 440 0 1 {name=l14B lab=vss}
T {matches MV1} 260 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 440 0 0 {name=CV1 model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {lab_pin.sym} 640 410 0 0 {name=l15A lab=tp}
C {lab_pin.sym} 640 470 0 0 {name=l15Z lab=gp}
T {coupling 5x varactor maximum, keeps the span} 580 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 440 0 0 {name=CV2 model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {lab_pin.sym} 960 410 0 0 {name=l16A lab=tn}
C {lab_pin.sym} 960 470 0 0 {name=l16Z lab=gn}
T {matches CV1} 900 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 440 0 0 {name=RV1 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 410 0 0 {name=l17A lab=gp}
C {lab_pin.sym} 1280 470 0 0 {name=l17Z lab=vbias}
T {10 k gate feed, settles in ns, light tank load} 1220 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 440 0 0 {name=RV2 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 410 0 0 {name=l18A lab=gn}
C {lab_pin.sym} 1600 470 0 0 {name=l18Z lab=vbias}
T {matches RV1} 1540 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 660 0 0 {name=RB1 w=0.5u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 630 0 0 {name=l19A lab=vdd}
C {lab_pin.sym} 0 690 0 0 {name=l19Z lab=vbias}
T {gates at 1.08 V centre the C-V step on mid-swing} -60 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 660 0 0 {name=RB2 w=0.5u l=72u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 630 0 0 {name=l20A lab=vbias}
C {lab_pin.sym} 320 690 0 0 {name=l20Z lab=vss}
T {divider draws 29 uA from vdd} 260 720 0 0 0.2 0.2 {}
L 4 -420 760 1900 760 {}
T {fixed capacitance and band bank} -420 765 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 880 0 0 {name=CF model=cap_cmim w=17.5u l=17.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 850 0 0 {name=l25A lab=tp}
C {lab_pin.sym} 0 910 0 0 {name=l25Z lab=tn}
T {puts band 0 at 6.25 GHz with 0.8 nH} -60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 880 0 0 {name=CB0P model=cap_cmim w=4.70u l=4.70u m=1 spiceprefix=X}
C {lab_pin.sym} 320 850 0 0 {name=l26A lab=tp}
C {lab_pin.sym} 320 910 0 0 {name=l26Z lab=b0p}
T {bit 0 plate, 1x LSB} 260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 880 0 0 {name=CB0N model=cap_cmim w=4.70u l=4.70u m=1 spiceprefix=X}
C {lab_pin.sym} 640 850 0 0 {name=l27A lab=tn}
C {lab_pin.sym} 640 910 0 0 {name=l27Z lab=b0n}
T {bit 0 plate, 1x LSB} 580 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 880 0 0 {name=MB0 l=0.13u w=9.4u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 850 0 1 {name=l28D lab=b0p}
C {lab_pin.sym} 940 880 0 0 {name=l28G lab=band0}
C {lab_pin.sym} 980 910 0 1 {name=l28S lab=b0n}
C {lab_pin.sym} 980 880 0 1 {name=l28B lab=vss}
T {bit 0 switch, Q near 17 on, scaled with its plates} 900 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 880 0 0 {name=RB0P w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 850 0 0 {name=l29A lab=b0p}
C {lab_pin.sym} 1280 910 0 0 {name=l29Z lab=b0b}
T {31 k plate bias to the inverse bit, light tank load} 1220 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 880 0 0 {name=RB0N w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 850 0 0 {name=l30A lab=b0n}
C {lab_pin.sym} 1600 910 0 0 {name=l30Z lab=b0b}
T {31 k plate bias to the inverse bit, light tank load} 1540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MI0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l31D lab=b0b}
C {lab_pin.sym} -20 1100 0 0 {name=l31G lab=band0}
C {lab_pin.sym} 20 1070 0 1 {name=l31S lab=vdd}
C {lab_pin.sym} 20 1100 0 1 {name=l31B lab=vdd}
T {bit inverter, drives resistors only} -60 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1100 0 0 {name=MI0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1070 0 1 {name=l32D lab=b0b}
C {lab_pin.sym} 300 1100 0 0 {name=l32G lab=band0}
C {lab_pin.sym} 340 1130 0 1 {name=l32S lab=vss}
C {lab_pin.sym} 340 1100 0 1 {name=l32B lab=vss}
T {bit inverter, drives resistors only} 260 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 1100 0 0 {name=CB1P model=cap_cmim w=9.40u l=4.70u m=1 spiceprefix=X}
C {lab_pin.sym} 640 1070 0 0 {name=l33A lab=tp}
C {lab_pin.sym} 640 1130 0 0 {name=l33Z lab=b1p}
T {bit 1 plate, 2x LSB} 580 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1100 0 0 {name=CB1N model=cap_cmim w=9.40u l=4.70u m=1 spiceprefix=X}
C {lab_pin.sym} 960 1070 0 0 {name=l34A lab=tn}
C {lab_pin.sym} 960 1130 0 0 {name=l34Z lab=b1n}
T {bit 1 plate, 2x LSB} 900 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1100 0 0 {name=MB1 l=0.13u w=18.8u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 1 {name=l35D lab=b1p}
C {lab_pin.sym} 1260 1100 0 0 {name=l35G lab=band1}
C {lab_pin.sym} 1300 1130 0 1 {name=l35S lab=b1n}
C {lab_pin.sym} 1300 1100 0 1 {name=l35B lab=vss}
T {bit 1 switch, Q near 17 on, scaled with its plates} 1220 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1100 0 0 {name=RB1P w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1070 0 0 {name=l36A lab=b1p}
C {lab_pin.sym} 1600 1130 0 0 {name=l36Z lab=b1b}
T {31 k plate bias to the inverse bit, light tank load} 1540 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1320 0 0 {name=RB1N w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1290 0 0 {name=l37A lab=b1n}
C {lab_pin.sym} 0 1350 0 0 {name=l37Z lab=b1b}
T {31 k plate bias to the inverse bit, light tank load} -60 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1320 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1350 0 1 {name=l38D lab=b1b}
C {lab_pin.sym} 300 1320 0 0 {name=l38G lab=band1}
C {lab_pin.sym} 340 1290 0 1 {name=l38S lab=vdd}
C {lab_pin.sym} 340 1320 0 1 {name=l38B lab=vdd}
T {bit inverter, drives resistors only} 260 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1320 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1290 0 1 {name=l39D lab=b1b}
C {lab_pin.sym} 620 1320 0 0 {name=l39G lab=band1}
C {lab_pin.sym} 660 1350 0 1 {name=l39S lab=vss}
C {lab_pin.sym} 660 1320 0 1 {name=l39B lab=vss}
T {bit inverter, drives resistors only} 580 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1320 0 0 {name=CB2P model=cap_cmim w=18.80u l=4.70u m=1 spiceprefix=X}
C {lab_pin.sym} 960 1290 0 0 {name=l40A lab=tp}
C {lab_pin.sym} 960 1350 0 0 {name=l40Z lab=b2p}
T {bit 2 plate, 4x LSB} 900 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 1320 0 0 {name=CB2N model=cap_cmim w=18.80u l=4.70u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1290 0 0 {name=l41A lab=tn}
C {lab_pin.sym} 1280 1350 0 0 {name=l41Z lab=b2n}
T {bit 2 plate, 4x LSB} 1220 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1320 0 0 {name=MB2 l=0.13u w=37.6u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1290 0 1 {name=l42D lab=b2p}
C {lab_pin.sym} 1580 1320 0 0 {name=l42G lab=band2}
C {lab_pin.sym} 1620 1350 0 1 {name=l42S lab=b2n}
C {lab_pin.sym} 1620 1320 0 1 {name=l42B lab=vss}
T {bit 2 switch, Q near 17 on, scaled with its plates} 1540 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1540 0 0 {name=RB2P w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1510 0 0 {name=l43A lab=b2p}
C {lab_pin.sym} 0 1570 0 0 {name=l43Z lab=b2b}
T {31 k plate bias to the inverse bit, light tank load} -60 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1540 0 0 {name=RB2N w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1510 0 0 {name=l44A lab=b2n}
C {lab_pin.sym} 320 1570 0 0 {name=l44Z lab=b2b}
T {31 k plate bias to the inverse bit, light tank load} 260 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1540 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1570 0 1 {name=l45D lab=b2b}
C {lab_pin.sym} 620 1540 0 0 {name=l45G lab=band2}
C {lab_pin.sym} 660 1510 0 1 {name=l45S lab=vdd}
C {lab_pin.sym} 660 1540 0 1 {name=l45B lab=vdd}
T {bit inverter, drives resistors only} 580 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1540 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1510 0 1 {name=l46D lab=b2b}
C {lab_pin.sym} 940 1540 0 0 {name=l46G lab=band2}
C {lab_pin.sym} 980 1570 0 1 {name=l46S lab=vss}
C {lab_pin.sym} 980 1540 0 1 {name=l46B lab=vss}
T {bit inverter, drives resistors only} 900 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 1540 0 0 {name=CB3P model=cap_cmim w=37.60u l=4.70u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1510 0 0 {name=l47A lab=tp}
C {lab_pin.sym} 1280 1570 0 0 {name=l47Z lab=b3p}
T {bit 3 plate, 8x LSB} 1220 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1540 0 0 {name=CB3N model=cap_cmim w=37.60u l=4.70u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1510 0 0 {name=l48A lab=tn}
C {lab_pin.sym} 1600 1570 0 0 {name=l48Z lab=b3n}
T {bit 3 plate, 8x LSB} 1540 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=MB3 l=0.13u w=75.2u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l49D lab=b3p}
C {lab_pin.sym} -20 1760 0 0 {name=l49G lab=band3}
C {lab_pin.sym} 20 1790 0 1 {name=l49S lab=b3n}
C {lab_pin.sym} 20 1760 0 1 {name=l49B lab=vss}
T {bit 3 switch, Q near 17 on, scaled with its plates} -60 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1760 0 0 {name=RB3P w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1730 0 0 {name=l50A lab=b3p}
C {lab_pin.sym} 320 1790 0 0 {name=l50Z lab=b3b}
T {31 k plate bias to the inverse bit, light tank load} 260 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1760 0 0 {name=RB3N w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1730 0 0 {name=l51A lab=b3n}
C {lab_pin.sym} 640 1790 0 0 {name=l51Z lab=b3b}
T {31 k plate bias to the inverse bit, light tank load} 580 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1760 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1790 0 1 {name=l52D lab=b3b}
C {lab_pin.sym} 940 1760 0 0 {name=l52G lab=band3}
C {lab_pin.sym} 980 1730 0 1 {name=l52S lab=vdd}
C {lab_pin.sym} 980 1760 0 1 {name=l52B lab=vdd}
T {bit inverter, drives resistors only} 900 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1760 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1730 0 1 {name=l53D lab=b3b}
C {lab_pin.sym} 1260 1760 0 0 {name=l53G lab=band3}
C {lab_pin.sym} 1300 1790 0 1 {name=l53S lab=vss}
C {lab_pin.sym} 1300 1760 0 1 {name=l53B lab=vss}
T {bit inverter, drives resistors only} 1220 1820 0 0 0.2 0.2 {}
L 4 -420 1860 1900 1860 {}
T {wire loads} -420 1865 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1980 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1950 0 0 {name=l55A lab=tp}
C {lab_pin.sym} 0 2010 0 0 {name=l55Z lab=vss}
T {tank wire, wide and long} -60 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 1980 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 320 1950 0 0 {name=l56A lab=tn}
C {lab_pin.sym} 320 2010 0 0 {name=l56Z lab=vss}
T {tank wire, wide and long} 260 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 1980 0 0 {name=CW3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 640 1950 0 0 {name=l57A lab=tail}
C {lab_pin.sym} 640 2010 0 0 {name=l57Z lab=vss}
T {tail wire} 580 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 1980 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 960 1950 0 0 {name=l58A lab=vtune}
C {lab_pin.sym} 960 2010 0 0 {name=l58Z lab=vss}
T {vtune wire across the varactors} 900 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 1980 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1280 1950 0 0 {name=l59A lab=gp}
C {lab_pin.sym} 1280 2010 0 0 {name=l59Z lab=vss}
T {varactor gate wire} 1220 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1980 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 1950 0 0 {name=l60A lab=gn}
C {lab_pin.sym} 1600 2010 0 0 {name=l60Z lab=vss}
T {varactor gate wire} 1540 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2200 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2170 0 0 {name=l61A lab=nbias}
C {lab_pin.sym} 0 2230 0 0 {name=l61Z lab=vss}
T {mirror gate wire} -60 2260 0 0 0.2 0.2 {}
