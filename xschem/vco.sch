v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vco.sch
Complementary LC oscillator, sectioned varactors and MIM bank
------------------------------------------------------------} -800 -760 0 0 0.5 0.5 {}
C {iopin.sym} -800 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -800 -180 0 0 {name=p3 lab=ib}
C {ipin.sym} -800 -140 0 0 {name=p4 lab=en}
C {ipin.sym} -800 -100 0 0 {name=p5 lab=vtune}
C {ipin.sym} -800 -20 0 0 {name=p6 lab=band3}
C {ipin.sym} -800 20 0 0 {name=p7 lab=band2}
C {ipin.sym} -800 60 0 0 {name=p8 lab=band1}
C {ipin.sym} -800 100 0 0 {name=p9 lab=band0}
C {iopin.sym} 5500 -300 0 0 {name=p10 lab=tp}
C {iopin.sym} 5500 -260 0 0 {name=p11 lab=tn}
T {bias and enable} -500 -450 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 200 0 0 {name=MD l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -420 200 -420 140 {lab=ib}
N -420 140 -380 140 {lab=ib}
N -380 140 -380 170 {lab=ib}
N -380 140 -220 140 {lab=ib}
N -220 140 -220 170 {lab=ib}
C {lab_pin.sym} -420 140 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -380 230 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -380 200 0 1 {name=l3 lab=vss}
T {20 uA diode, long for a low tail Vdsat} -560 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 200 0 0 {name=ME l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 200 0 0 {name=l4 lab=en}
C {lab_pin.sym} -220 200 0 1 {name=l5 lab=vss}
T {passes the mirror gate when enabled} -300 100 0 0 0.2 0.2 {}
N -220 230 -220 260 {lab=nbias}
N -220 260 -60 260 {lab=nbias}
N -60 260 -60 290 {lab=nbias}
N -60 260 40 260 {lab=nbias}
N 40 260 40 290 {lab=nbias}
N 40 260 140 260 {lab=nbias}
N 140 260 140 290 {lab=nbias}
C {lab_pin.sym} 140 260 0 1 {name=l6 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 320 0 0 {name=MK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 320 0 0 {name=l7 lab=enb}
C {lab_pin.sym} -60 350 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -60 320 0 1 {name=l9 lab=vss}
T {grounds the tail gate in standby} -160 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 40 320 0 0 {name=CN model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 40 350 0 0 {name=l10 lab=vss}
T {1.3 pF holds the tail gate against the 2f ripple} 0 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 140 320 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 140 350 0 0 {name=l11 lab=vss}
T {mirror gate wire} 100 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 500 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 470 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} -380 500 0 1 {name=l13 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 620 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 650 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -380 620 0 1 {name=l15 lab=vss}
N -380 530 -380 560 {lab=enb}
N -380 560 -380 590 {lab=enb}
N -380 560 -300 560 {lab=enb}
C {lab_pin.sym} -300 560 0 1 {name=l16 lab=enb}
N -420 500 -420 560 {lab=en}
N -420 560 -420 620 {lab=en}
N -420 560 -480 560 {lab=en}
C {lab_pin.sym} -480 560 0 0 {name=l17 lab=en}
T {enable inverter, minimum size} -560 690 0 0 0.2 0.2 {}
T {core and tail} 500 -450 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 1 {name=MP1 l=0.13u w=120u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MP2 l=0.13u w=120u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
N 580 -230 580 -260 {lab=vdd}
N 580 -260 820 -260 {lab=vdd}
N 820 -260 820 -230 {lab=vdd}
C {lab_pin.sym} 820 -260 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 820 -200 0 1 {name=l20 lab=vdd}
T {narrower than the NMOS, so the swing's middle stays near 0.76 V} 880 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 1 {name=MN1 l=0.13u w=192u ng=96 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN2 l=0.13u w=192u ng=96 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l22 lab=vss}
T {wide for a low Vgs, so every code starts at slow and -40 C} 880 20 0 0 0.2 0.2 {}
N 580 -170 580 -60 {lab=tp}
N 580 -60 580 -30 {lab=tp}
N 580 -60 780 -60 {lab=tp}
N 780 -200 780 -60 {lab=tp}
N 780 -60 780 0 {lab=tp}
C {lab_pin.sym} 580 -170 0 0 {name=l23 lab=tp}
N 820 -170 820 -100 {lab=tn}
N 820 -100 820 -30 {lab=tn}
N 620 -100 820 -100 {lab=tn}
N 620 -200 620 -100 {lab=tn}
N 620 -100 620 0 {lab=tn}
C {lab_pin.sym} 820 -170 0 1 {name=l24 lab=tn}
N 580 30 580 60 {lab=tail}
N 580 60 700 60 {lab=tail}
N 700 60 820 60 {lab=tail}
N 820 60 820 30 {lab=tail}
N 700 60 700 90 {lab=tail}
N 820 60 900 60 {lab=tail}
N 900 60 900 90 {lab=tail}
C {lab_pin.sym} 700 60 0 0 {name=l25 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 120 0 0 {name=MT l=0.5u w=238u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 120 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 700 150 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 700 120 0 1 {name=l28 lab=vss}
T {59.5x the diode, 1.19 mA sets about 1.23 V peak-to-peak} 560 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 120 0 0 {name=CW3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 900 150 0 0 {name=l29 lab=vss}
T {tail wire} 920 100 0 0 0.2 0.2 {}
T {tank} 1050 -450 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1050 -100 0 0 {name=CF model=cap_cmim w=14.5u l=14.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1050 -130 0 0 {name=l30 lab=tp}
C {lab_pin.sym} 1050 -70 0 0 {name=l31 lab=tn}
T {sets the band centres with the 0.8 nH coil} 1000 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -100 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 0 {name=l32 lab=tp}
C {lab_pin.sym} 1200 -70 0 0 {name=l33 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 -100 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 0 {name=l34 lab=tn}
C {lab_pin.sym} 1300 -70 0 0 {name=l35 lab=vss}
T {tank wires, wide and long} 1160 -20 0 0 0.2 0.2 {}
T {varactor sections} 1450 -450 0 0 0.4 0.4 {}
T {Each section is biased at its own gate voltage, so the steps of the C-V curves spread over the lock
window. The top section has a small coupling capacitor, so its gates swing little and stay under 1.32 V.} 1450 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1450 -100 0 0 {name=RD0 w=0.5u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1450 -130 0 0 {name=l36 lab=vdd}
N 1450 -70 1450 -50 {lab=bhigh}
N 1450 -50 1450 -30 {lab=bhigh}
N 1450 -50 1500 -50 {lab=bhigh}
C {lab_pin.sym} 1500 -50 0 1 {name=l37 lab=bhigh}
C {sg13g2_pr/rppd.sym} 1450 0 0 0 {name=RD1 w=0.5u l=14u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1450 30 1450 50 {lab=bmid}
N 1450 50 1450 70 {lab=bmid}
N 1450 50 1500 50 {lab=bmid}
C {lab_pin.sym} 1500 50 0 1 {name=l38 lab=bmid}
C {sg13g2_pr/rppd.sym} 1450 100 0 0 {name=RD2 w=0.5u l=32u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1450 130 1450 150 {lab=blow}
N 1450 150 1450 170 {lab=blow}
N 1450 150 1500 150 {lab=blow}
C {lab_pin.sym} 1500 150 0 1 {name=l39 lab=blow}
C {sg13g2_pr/rppd.sym} 1450 200 0 0 {name=RD3 w=0.5u l=42u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1450 230 0 0 {name=l40 lab=vss}
T {taps at 0.88, 0.74 and 0.42 of vdd, 23 uA} 1380 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 -100 0 0 {name=CV0P model=cap_cmim w=8.25u l=8.25u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -130 0 0 {name=l41 lab=tp}
N 1700 -70 1700 -30 {lab=g0p}
N 1700 -30 1700 0 {lab=g0p}
N 1700 -30 1640 -30 {lab=g0p}
N 1640 -30 1640 0 {lab=g0p}
N 1640 -30 1580 -30 {lab=g0p}
N 1580 -30 1580 0 {lab=g0p}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1720 0 0 0 {name=MV0P l=0.25u w=80u ng=80 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 1740 0 0 1 {name=l42 lab=vss}
N 1740 -30 1780 -30 {lab=vtune}
N 1780 -30 1780 30 {lab=vtune}
N 1780 30 1740 30 {lab=vtune}
N 1780 -30 1900 -30 {lab=vtune}
N 1900 -30 2020 -30 {lab=vtune}
C {lab_pin.sym} 1900 -30 1 0 {name=l43 lab=vtune}
C {sg13g2_pr/rppd.sym} 1640 30 0 0 {name=RV0P w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 60 0 0 {name=l44 lab=bhigh}
C {sg13g2_pr/cap_cpara.sym} 1580 30 0 0 {name=CW0P model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1580 60 0 0 {name=l45 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 -100 0 0 {name=CV0N model=cap_cmim w=8.25u l=8.25u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -130 0 0 {name=l46 lab=tn}
N 2100 -70 2100 -30 {lab=g0n}
N 2100 -30 2100 0 {lab=g0n}
N 2100 -30 2160 -30 {lab=g0n}
N 2160 -30 2160 0 {lab=g0n}
N 2160 -30 2220 -30 {lab=g0n}
N 2220 -30 2220 0 {lab=g0n}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2080 0 0 1 {name=MV0N l=0.25u w=80u ng=80 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 2060 0 0 0 {name=l47 lab=vss}
N 2060 -30 2020 -30 {lab=vtune}
N 2020 -30 2020 30 {lab=vtune}
N 2020 30 2060 30 {lab=vtune}
C {sg13g2_pr/rppd.sym} 2160 30 0 0 {name=RV0N w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 60 0 0 {name=l48 lab=bhigh}
C {sg13g2_pr/cap_cpara.sym} 2220 30 0 0 {name=CW0N model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2220 60 0 0 {name=l49 lab=vss}
T {top section, 0.1 pF coupling for 0.15 V of gate swing} 1600 120 0 0 0.2 0.2 {}
T {16 k feed, settles in a few ns} 1600 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 30 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
N 1900 -30 1900 0 {lab=vtune}
C {lab_pin.sym} 1900 60 0 0 {name=l50 lab=vss}
T {vtune wire} 1910 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -100 0 0 {name=CV1P model=cap_cmim w=16.5u l=16.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -130 0 0 {name=l51 lab=tp}
N 2400 -70 2400 -30 {lab=g1p}
N 2400 -30 2400 0 {lab=g1p}
N 2400 -30 2340 -30 {lab=g1p}
N 2340 -30 2340 0 {lab=g1p}
N 2340 -30 2280 -30 {lab=g1p}
N 2280 -30 2280 0 {lab=g1p}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2420 0 0 0 {name=MV1P l=0.25u w=16u ng=16 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 2440 0 0 1 {name=l52 lab=vss}
N 2440 -30 2480 -30 {lab=vtune}
N 2480 -30 2480 30 {lab=vtune}
N 2480 30 2440 30 {lab=vtune}
N 2480 -30 2600 -30 {lab=vtune}
N 2600 -30 2720 -30 {lab=vtune}
C {lab_pin.sym} 2600 -30 1 0 {name=l53 lab=vtune}
C {sg13g2_pr/rppd.sym} 2340 30 0 0 {name=RV1P w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2340 60 0 0 {name=l54 lab=bmid}
C {sg13g2_pr/cap_cpara.sym} 2280 30 0 0 {name=CW1P model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2280 60 0 0 {name=l55 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2800 -100 0 0 {name=CV1N model=cap_cmim w=16.5u l=16.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -130 0 0 {name=l56 lab=tn}
N 2800 -70 2800 -30 {lab=g1n}
N 2800 -30 2800 0 {lab=g1n}
N 2800 -30 2860 -30 {lab=g1n}
N 2860 -30 2860 0 {lab=g1n}
N 2860 -30 2920 -30 {lab=g1n}
N 2920 -30 2920 0 {lab=g1n}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2780 0 0 1 {name=MV1N l=0.25u w=16u ng=16 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 2760 0 0 0 {name=l57 lab=vss}
N 2760 -30 2720 -30 {lab=vtune}
N 2720 -30 2720 30 {lab=vtune}
N 2720 30 2760 30 {lab=vtune}
C {sg13g2_pr/rppd.sym} 2860 30 0 0 {name=RV1N w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2860 60 0 0 {name=l58 lab=bmid}
C {sg13g2_pr/cap_cpara.sym} 2920 30 0 0 {name=CW1N model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2920 60 0 0 {name=l59 lab=vss}
T {middle section, coupling 5x its varactor} 2300 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3100 -100 0 0 {name=CV2P model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 3100 -130 0 0 {name=l60 lab=tp}
N 3100 -70 3100 -30 {lab=g2p}
N 3100 -30 3100 0 {lab=g2p}
N 3100 -30 3040 -30 {lab=g2p}
N 3040 -30 3040 0 {lab=g2p}
N 3040 -30 2980 -30 {lab=g2p}
N 2980 -30 2980 0 {lab=g2p}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3120 0 0 0 {name=MV2P l=0.25u w=10u ng=10 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 3140 0 0 1 {name=l61 lab=vss}
N 3140 -30 3180 -30 {lab=vtune}
N 3180 -30 3180 30 {lab=vtune}
N 3180 30 3140 30 {lab=vtune}
N 3180 -30 3300 -30 {lab=vtune}
N 3300 -30 3420 -30 {lab=vtune}
C {lab_pin.sym} 3300 -30 1 0 {name=l62 lab=vtune}
C {sg13g2_pr/rppd.sym} 3040 30 0 0 {name=RV2P w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3040 60 0 0 {name=l63 lab=blow}
C {sg13g2_pr/cap_cpara.sym} 2980 30 0 0 {name=CW2P model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2980 60 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3500 -100 0 0 {name=CV2N model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -130 0 0 {name=l65 lab=tn}
N 3500 -70 3500 -30 {lab=g2n}
N 3500 -30 3500 0 {lab=g2n}
N 3500 -30 3560 -30 {lab=g2n}
N 3560 -30 3560 0 {lab=g2n}
N 3560 -30 3620 -30 {lab=g2n}
N 3620 -30 3620 0 {lab=g2n}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3480 0 0 1 {name=MV2N l=0.25u w=10u ng=10 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 3460 0 0 0 {name=l66 lab=vss}
N 3460 -30 3420 -30 {lab=vtune}
N 3420 -30 3420 30 {lab=vtune}
N 3420 30 3460 30 {lab=vtune}
C {sg13g2_pr/rppd.sym} 3560 30 0 0 {name=RV2N w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3560 60 0 0 {name=l67 lab=blow}
C {sg13g2_pr/cap_cpara.sym} 3620 30 0 0 {name=CW2N model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3620 60 0 0 {name=l68 lab=vss}
T {bottom section, coupling 5x its varactor} 3000 120 0 0 0.2 0.2 {}
T {band bank} 3800 -450 0 0 0.4 0.4 {}
T {Off plates sit at the middle tap rather than vdd, so their swing stays under 1.32 V from the switch gate.} 3800 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3900 -100 0 0 {name=CB3P model=cap_cmim w=37.6u l=4.7u m=1 spiceprefix=X}
C {lab_pin.sym} 3900 -130 0 0 {name=l69 lab=tp}
C {sg13g2_pr/cap_cmim.sym} 4100 -100 0 0 {name=CB3N model=cap_cmim w=37.6u l=4.7u m=1 spiceprefix=X}
C {lab_pin.sym} 4100 -130 0 0 {name=l70 lab=tn}
N 3900 -70 3900 -30 {lab=b3p}
N 3900 -30 4000 -30 {lab=b3p}
N 4000 -30 4000 0 {lab=b3p}
N 3900 -30 3840 -30 {lab=b3p}
N 3840 -30 3840 0 {lab=b3p}
N 4100 -70 4100 90 {lab=b3n}
N 4100 90 4000 90 {lab=b3n}
N 4000 90 4000 60 {lab=b3n}
N 4100 90 4160 90 {lab=b3n}
N 4160 90 4160 120 {lab=b3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 30 0 0 {name=MB3 l=0.13u w=75.2u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3960 30 0 0 {name=l71 lab=band3}
C {lab_pin.sym} 4000 30 0 1 {name=l72 lab=vss}
C {sg13g2_pr/rppd.sym} 3840 30 0 0 {name=RB3P w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3840 60 0 0 {name=l73 lab=b3b}
C {sg13g2_pr/rppd.sym} 4160 150 0 0 {name=RB3N w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4160 180 0 0 {name=l74 lab=b3b}
C {sg13g2_pr/sg13_lv_pmos.sym} 3980 280 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4000 250 0 1 {name=l75 lab=bmid}
C {lab_pin.sym} 4000 280 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 400 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4000 430 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 4000 400 0 1 {name=l78 lab=vss}
N 4000 310 4000 340 {lab=b3b}
N 4000 340 4000 370 {lab=b3b}
N 4000 340 4060 340 {lab=b3b}
C {lab_pin.sym} 4060 340 0 1 {name=l79 lab=b3b}
N 3960 280 3960 340 {lab=band3}
N 3960 340 3960 400 {lab=band3}
N 3960 340 3900 340 {lab=band3}
C {lab_pin.sym} 3900 340 0 0 {name=l80 lab=band3}
T {bit 3, 8x LSB} 3880 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4300 -100 0 0 {name=CB2P model=cap_cmim w=18.8u l=4.7u m=1 spiceprefix=X}
C {lab_pin.sym} 4300 -130 0 0 {name=l81 lab=tp}
C {sg13g2_pr/cap_cmim.sym} 4500 -100 0 0 {name=CB2N model=cap_cmim w=18.8u l=4.7u m=1 spiceprefix=X}
C {lab_pin.sym} 4500 -130 0 0 {name=l82 lab=tn}
N 4300 -70 4300 -30 {lab=b2p}
N 4300 -30 4400 -30 {lab=b2p}
N 4400 -30 4400 0 {lab=b2p}
N 4300 -30 4240 -30 {lab=b2p}
N 4240 -30 4240 0 {lab=b2p}
N 4500 -70 4500 90 {lab=b2n}
N 4500 90 4400 90 {lab=b2n}
N 4400 90 4400 60 {lab=b2n}
N 4500 90 4560 90 {lab=b2n}
N 4560 90 4560 120 {lab=b2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 4380 30 0 0 {name=MB2 l=0.13u w=37.6u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4360 30 0 0 {name=l83 lab=band2}
C {lab_pin.sym} 4400 30 0 1 {name=l84 lab=vss}
C {sg13g2_pr/rppd.sym} 4240 30 0 0 {name=RB2P w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4240 60 0 0 {name=l85 lab=b2b}
C {sg13g2_pr/rppd.sym} 4560 150 0 0 {name=RB2N w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4560 180 0 0 {name=l86 lab=b2b}
C {sg13g2_pr/sg13_lv_pmos.sym} 4380 280 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4400 250 0 1 {name=l87 lab=bmid}
C {lab_pin.sym} 4400 280 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4380 400 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4400 430 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 4400 400 0 1 {name=l90 lab=vss}
N 4400 310 4400 340 {lab=b2b}
N 4400 340 4400 370 {lab=b2b}
N 4400 340 4460 340 {lab=b2b}
C {lab_pin.sym} 4460 340 0 1 {name=l91 lab=b2b}
N 4360 280 4360 340 {lab=band2}
N 4360 340 4360 400 {lab=band2}
N 4360 340 4300 340 {lab=band2}
C {lab_pin.sym} 4300 340 0 0 {name=l92 lab=band2}
T {bit 2, 4x LSB} 4280 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4700 -100 0 0 {name=CB1P model=cap_cmim w=9.4u l=4.7u m=1 spiceprefix=X}
C {lab_pin.sym} 4700 -130 0 0 {name=l93 lab=tp}
C {sg13g2_pr/cap_cmim.sym} 4900 -100 0 0 {name=CB1N model=cap_cmim w=9.4u l=4.7u m=1 spiceprefix=X}
C {lab_pin.sym} 4900 -130 0 0 {name=l94 lab=tn}
N 4700 -70 4700 -30 {lab=b1p}
N 4700 -30 4800 -30 {lab=b1p}
N 4800 -30 4800 0 {lab=b1p}
N 4700 -30 4640 -30 {lab=b1p}
N 4640 -30 4640 0 {lab=b1p}
N 4900 -70 4900 90 {lab=b1n}
N 4900 90 4800 90 {lab=b1n}
N 4800 90 4800 60 {lab=b1n}
N 4900 90 4960 90 {lab=b1n}
N 4960 90 4960 120 {lab=b1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 30 0 0 {name=MB1 l=0.13u w=18.8u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4760 30 0 0 {name=l95 lab=band1}
C {lab_pin.sym} 4800 30 0 1 {name=l96 lab=vss}
C {sg13g2_pr/rppd.sym} 4640 30 0 0 {name=RB1P w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4640 60 0 0 {name=l97 lab=b1b}
C {sg13g2_pr/rppd.sym} 4960 150 0 0 {name=RB1N w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4960 180 0 0 {name=l98 lab=b1b}
C {sg13g2_pr/sg13_lv_pmos.sym} 4780 280 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4800 250 0 1 {name=l99 lab=bmid}
C {lab_pin.sym} 4800 280 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 400 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4800 430 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 4800 400 0 1 {name=l102 lab=vss}
N 4800 310 4800 340 {lab=b1b}
N 4800 340 4800 370 {lab=b1b}
N 4800 340 4860 340 {lab=b1b}
C {lab_pin.sym} 4860 340 0 1 {name=l103 lab=b1b}
N 4760 280 4760 340 {lab=band1}
N 4760 340 4760 400 {lab=band1}
N 4760 340 4700 340 {lab=band1}
C {lab_pin.sym} 4700 340 0 0 {name=l104 lab=band1}
T {bit 1, 2x LSB} 4680 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5100 -100 0 0 {name=CB0P model=cap_cmim w=4.7u l=4.7u m=1 spiceprefix=X}
C {lab_pin.sym} 5100 -130 0 0 {name=l105 lab=tp}
C {sg13g2_pr/cap_cmim.sym} 5300 -100 0 0 {name=CB0N model=cap_cmim w=4.7u l=4.7u m=1 spiceprefix=X}
C {lab_pin.sym} 5300 -130 0 0 {name=l106 lab=tn}
N 5100 -70 5100 -30 {lab=b0p}
N 5100 -30 5200 -30 {lab=b0p}
N 5200 -30 5200 0 {lab=b0p}
N 5100 -30 5040 -30 {lab=b0p}
N 5040 -30 5040 0 {lab=b0p}
N 5300 -70 5300 90 {lab=b0n}
N 5300 90 5200 90 {lab=b0n}
N 5200 90 5200 60 {lab=b0n}
N 5300 90 5360 90 {lab=b0n}
N 5360 90 5360 120 {lab=b0n}
C {sg13g2_pr/sg13_lv_nmos.sym} 5180 30 0 0 {name=MB0 l=0.13u w=9.4u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5160 30 0 0 {name=l107 lab=band0}
C {lab_pin.sym} 5200 30 0 1 {name=l108 lab=vss}
C {sg13g2_pr/rppd.sym} 5040 30 0 0 {name=RB0P w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 60 0 0 {name=l109 lab=b0b}
C {sg13g2_pr/rppd.sym} 5360 150 0 0 {name=RB0N w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5360 180 0 0 {name=l110 lab=b0b}
C {sg13g2_pr/sg13_lv_pmos.sym} 5180 280 0 0 {name=MI0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5200 250 0 1 {name=l111 lab=bmid}
C {lab_pin.sym} 5200 280 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5180 400 0 0 {name=MI0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5200 430 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 5200 400 0 1 {name=l114 lab=vss}
N 5200 310 5200 340 {lab=b0b}
N 5200 340 5200 370 {lab=b0b}
N 5200 340 5260 340 {lab=b0b}
C {lab_pin.sym} 5260 340 0 1 {name=l115 lab=b0b}
N 5160 280 5160 340 {lab=band0}
N 5160 340 5160 400 {lab=band0}
N 5160 340 5100 340 {lab=band0}
C {lab_pin.sym} 5100 340 0 0 {name=l116 lab=band0}
T {bit 0, 1x LSB} 5080 480 0 0 0.2 0.2 {}
T {Each switch is scaled with its plates for a Q near 17 when on. The plates are fed through 20 k from
the bit's inverse, which drives resistors only.} 3800 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -30 0 0 {name=l117 lab=g0p}
C {lab_pin.sym} 2220 -30 0 1 {name=l118 lab=g0n}
C {lab_pin.sym} 2280 -30 0 0 {name=l119 lab=g1p}
C {lab_pin.sym} 2920 -30 0 1 {name=l120 lab=g1n}
C {lab_pin.sym} 2980 -30 0 0 {name=l121 lab=g2p}
C {lab_pin.sym} 3620 -30 0 1 {name=l122 lab=g2n}
C {lab_pin.sym} 3840 -30 0 0 {name=l123 lab=b3p}
C {lab_pin.sym} 4160 90 0 1 {name=l124 lab=b3n}
C {lab_pin.sym} 4240 -30 0 0 {name=l125 lab=b2p}
C {lab_pin.sym} 4560 90 0 1 {name=l126 lab=b2n}
C {lab_pin.sym} 4640 -30 0 0 {name=l127 lab=b1p}
C {lab_pin.sym} 4960 90 0 1 {name=l128 lab=b1n}
C {lab_pin.sym} 5040 -30 0 0 {name=l129 lab=b0p}
C {lab_pin.sym} 5360 90 0 1 {name=l130 lab=b0n}
