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
CML output buffer with rppd loads} -700 -420 0 0 0.5 0.5 {}
C {iopin.sym} -680 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -680 -270 0 1 {name=p2 lab=vss}
C {ipin.sym} -680 -220 0 0 {name=p3 lab=ib}
C {ipin.sym} -640 0 0 0 {name=p4 lab=inp}
C {ipin.sym} -640 200 0 0 {name=p5 lab=inn}
C {ipin.sym} -680 -190 0 0 {name=p6 lab=en}
C {opin.sym} 140 -45 0 0 {name=p7 lab=outp}
C {opin.sym} 140 -150 0 0 {name=p8 lab=outn}
T {-------------------------------------------------------- input coupling and pair} -640 -220 0 0 0.3 0.3 {}
T {The inputs are AC coupled and biased from a replica of the pair. The replica
raises the gates where the pair is slow and lowers them at fast, so the tail keeps
its headroom at slow while no gate rises above 1.32 V at fast.} -460 -300 0 0 0.2 0.2 {}
N -640 0 -530 0 {lab=inp}
C {sg13g2_pr/cap_cmim.sym} -500 0 3 0 {name=Ccouplep model=cap_cmim w=5.1u l=5.1u m=1 spiceprefix=X}
T {40 fF, 21 fF seen by the tank,
0.55 of its swing at the gate} -600 30 0 0 0.2 0.2 {}
N -470 0 -420 0 {lab=gatep}
N -420 0 -360 0 {lab=gatep}
N -420 0 -420 20 {lab=gatep}
C {lab_pin.sym} -420 0 0 1 {name=l1 sig_type=std_logic lab=gatep}
C {sg13g2_pr/rppd.sym} -420 50 2 0 {name=Rgatep w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
N -420 80 -420 100 {lab=gatebias}
N -420 100 -420 120 {lab=gatebias}
C {lab_pin.sym} -420 100 0 0 {name=l2 sig_type=std_logic lab=gatebias}
T {10 k, corner 0.2 GHz} -520 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -420 150 0 0 {name=Rgaten w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
N -420 180 -420 200 {lab=gaten}
N -640 200 -530 200 {lab=inn}
C {sg13g2_pr/cap_cmim.sym} -500 200 3 0 {name=Ccouplen model=cap_cmim w=5.1u l=5.1u m=1 spiceprefix=X}
N -470 200 -420 200 {lab=gaten}
N -420 200 -80 200 {lab=gaten}
N -80 200 -80 100 {lab=gaten}
N -80 100 -80 0 {lab=gaten}
N -80 0 -120 0 {lab=gaten}
C {lab_pin.sym} -80 100 0 1 {name=l3 sig_type=std_logic lab=gaten}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 0 0 0 {name=Mplus l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 0 0 1 {name=Mminus l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -160 0 0 0 {name=l5 sig_type=std_logic lab=vss}
T {16u, so 2 mA a side
leaves the tail its
headroom} -260 -20 0 0 0.2 0.2 {}
N -320 30 -240 30 {lab=tail}
N -240 30 -160 30 {lab=tail}
N -240 30 -240 50 {lab=tail}
N -240 50 -240 70 {lab=tail}
C {lab_pin.sym} -240 50 0 1 {name=l6 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 100 0 0 {name=Mtail l=0.5u w=460u ng=46 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 100 0 0 {name=l7 sig_type=std_logic lab=bias}
C {lab_pin.sym} -240 130 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} -240 100 0 1 {name=l9 sig_type=std_logic lab=vss}
T {4 mA, 23 times the 10u fingers of
Mdiode2; the extra 3 fingers make up
for the tail's lower drain voltage} -220 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -320 -90 0 0 {name=Rloadn w=4u l=2.04u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -160 -90 0 0 {name=Rloadp w=4u l=2.04u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -320 -120 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 -120 0 0 {name=l11 sig_type=std_logic lab=vdd}
T {150 ohm, 15 GHz
pole at 70 fF} -120 -110 0 0 0.2 0.2 {}
N -320 -60 -320 -45 {lab=outn}
N -320 -45 -320 -30 {lab=outn}
N -320 -45 -280 -45 {lab=outn}
N -280 -45 -280 -150 {lab=outn}
N -280 -150 140 -150 {lab=outn}
N -160 -60 -160 -45 {lab=outp}
N -160 -45 -160 -30 {lab=outp}
N -160 -45 140 -45 {lab=outp}
T {-------------------------------------------------------- tail bias and enable} -640 300 0 0 0.3 0.3 {}
T {Two mirror stages of 10 and 20 from large devices, so that mismatch moves the tail
by about 1%. Mpass and Mclamp gate the first stage, which takes the whole chain,
the tail and the gate bias down when en is low.} -640 640 0 0 0.2 0.2 {}
C {lab_pin.sym} -580 400 0 0 {name=l12 sig_type=std_logic lab=ib}
N -580 400 -580 430 {lab=ib}
N -580 430 -580 450 {lab=ib}
N -580 430 -520 430 {lab=ib}
N -520 430 -520 480 {lab=ib}
N -540 480 -520 480 {lab=ib}
N -520 480 -490 480 {lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 480 0 1 {name=Mdiode l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 510 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 480 0 0 {name=l14 sig_type=std_logic lab=vss}
T {20 uA in} -640 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 500 3 0 {name=Mpass l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 520 0 0 {name=l15 sig_type=std_logic lab=en}
C {lab_pin.sym} -460 480 0 1 {name=l16 sig_type=std_logic lab=vss}
N -430 480 -380 480 {lab=ref}
N -380 480 -340 480 {lab=ref}
N -380 480 -380 505 {lab=ref}
N -380 505 -380 530 {lab=ref}
C {lab_pin.sym} -380 505 0 0 {name=l17 sig_type=std_logic lab=ref}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 560 0 0 {name=Mclamp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 560 0 0 {name=l18 sig_type=std_logic lab=enb}
C {lab_pin.sym} -380 590 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 560 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 480 0 0 {name=Mscale l=4u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 510 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 480 0 1 {name=l22 sig_type=std_logic lab=vss}
T {10 times Mdiode} -280 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 380 0 1 {name=Mpdiode l=1u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 350 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 380 0 0 {name=l24 sig_type=std_logic lab=vdd}
N -300 410 -300 430 {lab=pmirror}
N -300 430 -300 450 {lab=pmirror}
N -300 430 -240 430 {lab=pmirror}
N -240 430 -240 380 {lab=pmirror}
N -260 380 -240 380 {lab=pmirror}
N -240 380 -180 380 {lab=pmirror}
C {lab_pin.sym} -240 430 0 1 {name=l25 sig_type=std_logic lab=pmirror}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 380 0 0 {name=Mpcopy l=1u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 350 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -140 380 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {wide, so the first stage keeps
its drain voltage at slow} -320 310 0 0 0.2 0.2 {}
N -140 410 -140 430 {lab=bias}
N -140 430 -140 450 {lab=bias}
N -140 430 -80 430 {lab=bias}
N -80 430 -80 480 {lab=bias}
N -100 480 -80 480 {lab=bias}
N -80 480 -60 480 {lab=bias}
C {lab_pin.sym} -60 480 0 1 {name=l28 sig_type=std_logic lab=bias}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 480 0 1 {name=Mdiode2 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 510 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 480 0 0 {name=l30 sig_type=std_logic lab=vss}
T {200 uA, tail fingers} -200 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 380 0 0 {name=Mrepsrc l=1u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 380 0 0 {name=l31 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 20 350 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 380 0 1 {name=l33 sig_type=std_logic lab=vdd}
N 20 410 20 430 {lab=gatebias}
N 20 430 20 450 {lab=gatebias}
N 20 430 80 430 {lab=gatebias}
N 80 430 80 480 {lab=gatebias}
N 60 480 80 480 {lab=gatebias}
C {lab_pin.sym} 80 430 0 1 {name=l34 sig_type=std_logic lab=gatebias}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 480 0 1 {name=Mrep l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 480 0 0 {name=l35 sig_type=std_logic lab=vss}
T {replica of a pair half at 1/32
of its width and 1/40 of its current} 100 460 0 0 0.2 0.2 {}
N 20 510 20 525 {lab=replicafoot}
N 20 525 20 540 {lab=replicafoot}
C {lab_pin.sym} 20 525 0 0 {name=l36 sig_type=std_logic lab=replicafoot}
C {sg13g2_pr/rppd.sym} 20 570 0 0 {name=Rrep w=0.5u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 600 0 0 {name=l37 sig_type=std_logic lab=vss}
T {3 k, leaves the tail about 0.15 V} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 400 0 0 {name=Minvp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 370 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 400 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 500 0 0 {name=Minvn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 530 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 500 0 1 {name=l41 sig_type=std_logic lab=vss}
N 360 430 360 450 {lab=enb}
N 360 450 360 470 {lab=enb}
N 360 450 400 450 {lab=enb}
C {lab_pin.sym} 400 450 0 1 {name=l42 sig_type=std_logic lab=enb}
N 320 400 300 400 {lab=en}
N 300 400 300 450 {lab=en}
N 300 450 300 500 {lab=en}
N 300 500 320 500 {lab=en}
N 300 450 260 450 {lab=en}
C {lab_pin.sym} 260 450 0 0 {name=l43 sig_type=std_logic lab=en}
T {enable inverter} 300 550 0 0 0.2 0.2 {}
T {-------------------------------------------------------- wire loads} 300 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 300 100 0 0 {name=Cwireoutp model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 300 70 0 0 {name=l44 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 130 0 0 {name=l45 sig_type=std_logic lab=vss}
T {output route} 270 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 100 0 0 {name=Cwireoutn model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l46 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 130 0 0 {name=l47 sig_type=std_logic lab=vss}
T {output route} 370 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 100 0 0 {name=Cwiregatep model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 70 0 0 {name=l48 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 500 130 0 0 {name=l49 sig_type=std_logic lab=vss}
T {MIM plate, route} 470 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 100 0 0 {name=Cwiregaten model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l50 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 600 130 0 0 {name=l51 sig_type=std_logic lab=vss}
T {MIM plate, route} 570 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 100 0 0 {name=Cwireinp model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 700 70 0 0 {name=l52 sig_type=std_logic lab=inp}
C {lab_pin.sym} 700 130 0 0 {name=l53 sig_type=std_logic lab=vss}
T {tank tap} 670 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 100 0 0 {name=Cwireinn model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=l54 sig_type=std_logic lab=inn}
C {lab_pin.sym} 800 130 0 0 {name=l55 sig_type=std_logic lab=vss}
T {tank tap} 770 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 100 0 0 {name=Cwiretail model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l56 sig_type=std_logic lab=tail}
C {lab_pin.sym} 900 130 0 0 {name=l57 sig_type=std_logic lab=vss}
T {tail node} 870 150 0 0 0.2 0.2 {}
