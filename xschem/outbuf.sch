v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {-------------------------------------------------------------- outbuf.sch
CML output buffer with rppd loads} -40 -260 0 0 0.5 0.5 {}
T {Inputs are AC coupled and biased at vdd, because a pair sitting at the tank
common mode of 0.6 V cannot carry 4 mA with the tail still in saturation.} -40 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=Mdiode l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 150 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 180 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l4 sig_type=std_logic lab=vss}
T {mirror input, 20 uA at 20 uA/um} -40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 150 0 0 {name=Mtail l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 120 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 200 150 0 0 {name=l6 sig_type=std_logic lab=bias}
C {lab_pin.sym} 240 180 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 150 0 1 {name=l8 sig_type=std_logic lab=vss}
T {tail 4 mA, 200 times the diode} 180 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 150 0 0 {name=Mpass l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 120 0 1 {name=l9 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 150 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 460 180 0 1 {name=l11 sig_type=std_logic lab=bias}
C {lab_pin.sym} 460 150 0 1 {name=l12 sig_type=std_logic lab=vss}
T {bias pass, carries no DC} 400 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 150 0 0 {name=Mclamp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 120 0 1 {name=l13 sig_type=std_logic lab=bias}
C {lab_pin.sym} 640 150 0 0 {name=l14 sig_type=std_logic lab=enb}
C {lab_pin.sym} 680 180 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 150 0 1 {name=l16 sig_type=std_logic lab=vss}
T {holds tail off when disabled} 620 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 150 0 0 {name=Minvn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 120 0 1 {name=l17 sig_type=std_logic lab=enb}
C {lab_pin.sym} 860 150 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 900 180 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 150 0 1 {name=l20 sig_type=std_logic lab=vss}
T {enable inverter, static} 840 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 150 0 0 {name=Minvp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 120 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 150 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 1120 180 0 1 {name=l23 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1120 150 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {enable inverter, static} 1060 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 410 0 0 {name=Mplus l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 380 0 1 {name=l25 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 410 0 0 {name=l26 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 20 440 0 1 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 410 0 1 {name=l28 sig_type=std_logic lab=vss}
T {20 fF gate, switches 4 mA at 0.4 V input} -40 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 410 0 0 {name=Mminus l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 380 0 1 {name=l29 sig_type=std_logic lab=outp}
C {lab_pin.sym} 200 410 0 0 {name=l30 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 240 440 0 1 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 240 410 0 1 {name=l32 sig_type=std_logic lab=vss}
T {20 fF gate, switches 4 mA at 0.4 V input} 180 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 410 0 0 {name=Rloadp w=4u l=2.04u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 380 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 440 0 0 {name=l34 sig_type=std_logic lab=outp}
T {150 ohm, 0.6 V swing, 15 GHz pole at 70 fF} 400 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 410 0 0 {name=Rloadn w=4u l=2.04u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 380 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 440 0 0 {name=l36 sig_type=std_logic lab=outn}
T {150 ohm, 0.6 V swing, 15 GHz pole at 70 fF} 620 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 880 410 0 0 {name=Ccouplep model=cap_cmim w=6.27u l=6.27u m=1 spiceprefix=X}
C {lab_pin.sym} 880 380 0 0 {name=l37 sig_type=std_logic lab=inp}
C {lab_pin.sym} 880 440 0 0 {name=l38 sig_type=std_logic lab=gatep}
T {60 fF, 3 times the gate, 19 fF seen by the tank} 840 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 410 0 0 {name=Ccouplen model=cap_cmim w=6.27u l=6.27u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 380 0 0 {name=l39 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1100 440 0 0 {name=l40 sig_type=std_logic lab=gaten}
T {60 fF, 3 times the gate, 19 fF seen by the tank} 1060 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 670 0 0 {name=Rgatep w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 640 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 700 0 0 {name=l42 sig_type=std_logic lab=gatep}
T {10 k, corner 0.2 GHz, far below the carrier} -40 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 670 0 0 {name=Rgaten w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 640 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 700 0 0 {name=l44 sig_type=std_logic lab=gaten}
T {10 k, corner 0.2 GHz, far below the carrier} 180 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 670 0 0 {name=Cwireoutp model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 440 640 0 0 {name=l45 sig_type=std_logic lab=outp}
C {lab_pin.sym} 440 700 0 0 {name=l46 sig_type=std_logic lab=vss}
T {output route} 400 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 660 670 0 0 {name=Cwireoutn model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 660 640 0 0 {name=l47 sig_type=std_logic lab=outn}
C {lab_pin.sym} 660 700 0 0 {name=l48 sig_type=std_logic lab=vss}
T {output route} 620 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 670 0 0 {name=Cwiregatep model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 880 640 0 0 {name=l49 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 880 700 0 0 {name=l50 sig_type=std_logic lab=vss}
T {MIM bottom plate and route} 840 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 670 0 0 {name=Cwiregaten model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100 640 0 0 {name=l51 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 1100 700 0 0 {name=l52 sig_type=std_logic lab=vss}
T {MIM bottom plate and route} 1060 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 930 0 0 {name=Cwireinp model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 900 0 0 {name=l53 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 960 0 0 {name=l54 sig_type=std_logic lab=vss}
T {tank tap} -40 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 220 930 0 0 {name=Cwireinn model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 220 900 0 0 {name=l55 sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 960 0 0 {name=l56 sig_type=std_logic lab=vss}
T {tank tap} 180 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 930 0 0 {name=Cwiretail model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 440 900 0 0 {name=l57 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 960 0 0 {name=l58 sig_type=std_logic lab=vss}
T {tail node} 400 980 0 0 0.2 0.2 {}
C {iopin.sym} 1500 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} 1500 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} 1500 -160 0 0 {name=p3 lab=ib}
C {ipin.sym} 1500 -140 0 0 {name=p4 lab=inp}
C {ipin.sym} 1500 -120 0 0 {name=p5 lab=inn}
C {ipin.sym} 1500 -100 0 0 {name=p6 lab=en}
C {opin.sym} 1500 -80 0 0 {name=p7 lab=outp}
C {opin.sym} 1500 -60 0 0 {name=p8 lab=outn}
