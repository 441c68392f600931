v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pfd.sch
Tri-state phase-frequency detector with standby reset
------------------------------------------------------------} -300 -800 0 0 0.5 0.5 {}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -470 0 0 {name=p2 lab=vss}
C {ipin.sym} -100 -300 0 0 {name=p3 lab=ref}
C {ipin.sym} -100 0 0 0 {name=p4 lab=div}
C {ipin.sym} -100 300 0 0 {name=p9 lab=rstb}
C {opin.sym} 1300 -320 0 0 {name=p5 lab=up}
C {opin.sym} 1300 -200 0 0 {name=p6 lab=upb}
C {opin.sym} 1300 -20 0 0 {name=p7 lab=dn}
C {opin.sym} 1300 100 0 0 {name=p8 lab=dnb}
T {state flops} 100 -450 0 0 0.4 0.4 {}
N -100 -300 110 -300 {lab=ref}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 -280 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 110 -280 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 110 -260 2 0 {name=l2 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 290 -300 0 0 {name=l3 sig_type=std_logic lab=qup}
C {lab_pin.sym} 290 -280 0 0 {name=l4 sig_type=std_logic lab=qupb}
T {D tied high, clocked by ref} 150 -360 0 0 0.25 0.25 {}
N -100 0 110 0 {lab=div}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 20 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 110 20 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 110 40 2 0 {name=l6 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 290 0 0 0 {name=l7 sig_type=std_logic lab=qdn}
C {lab_pin.sym} 290 20 0 0 {name=l8 sig_type=std_logic lab=qdnb}
T {D tied high, clocked by div} 150 -60 0 0 0.25 0.25 {}
T {reset path} 100 220 0 0 0.4 0.4 {}
N -100 300 60 300 {lab=rstb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 300 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_}
N 140 300 260 300 {lab=rst}
C {lab_pin.sym} 260 220 2 0 {name=l9 sig_type=std_logic lab=qup}
C {lab_pin.sym} 260 260 2 0 {name=l10 sig_type=std_logic lab=qdn}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 340 260 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
N 420 260 510 260 {lab=resetb}
C {lab_pin.sym} 470 260 1 0 {name=l11 sig_type=std_logic lab=resetb}
T {low while both flops are set, or while rstb holds both flops in standby} 250 330 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 550 260 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
T {inv_2 trims the overlap to the drawn wiring} 480 300 0 0 0.2 0.2 {}
N 590 260 660 260 {lab=resetm}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 700 260 0 0 {name=x14 VDD=vdd VSS=vss prefix=sg13g2_}
N 740 260 820 260 {lab=resetd}
C {lab_pin.sym} 820 260 0 0 {name=l12 sig_type=std_logic lab=resetd}
T {two inverters set the overlap} 500 200 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 400 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 400 2 0 {name=l13 sig_type=std_logic lab=resetd}
C {lab_pin.sym} 740 400 0 0 {name=l14 sig_type=std_logic lab=clear}
T {The outputs are gated by resetd, so the overlap ends a set delay after the reset starts and not
after the slow reset to Q of the kit flop.} 500 470 0 0 0.25 0.25 {}
T {output gates} 700 -450 0 0 0.4 0.4 {}
T {Each pair is handed over in the order that lets the pump make before it breaks. up follows Q_N and
clear, upb follows Q and resetd, so up rises one stage before upb falls and upb rises one stage before
up falls. The DN pair gets one more inverter each, which swaps that order for the NMOS switches.} 700 -600 0 0 0.25 0.25 {}
C {lab_pin.sym} 840 -340 2 0 {name=l15 sig_type=std_logic lab=qupb}
C {lab_pin.sym} 840 -300 2 0 {name=l16 sig_type=std_logic lab=clear}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 -320 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
N 960 -320 1300 -320 {lab=up}
C {lab_pin.sym} 840 -220 2 0 {name=l17 sig_type=std_logic lab=qup}
C {lab_pin.sym} 840 -180 2 0 {name=l18 sig_type=std_logic lab=resetd}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 900 -200 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
N 960 -200 1300 -200 {lab=upb}
C {lab_pin.sym} 840 -40 2 0 {name=l19 sig_type=std_logic lab=resetd}
C {lab_pin.sym} 840 0 2 0 {name=l20 sig_type=std_logic lab=qdn}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 900 -20 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
T {qdn on the input next to vss: dn rises later, after dnb falls, which trims the overlap} 760 20 0 0 0.2 0.2 {}
N 960 -20 1060 -20 {lab=dnbx}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 -20 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_}
N 1140 -20 1300 -20 {lab=dn}
C {lab_pin.sym} 840 80 2 0 {name=l21 sig_type=std_logic lab=clear}
C {lab_pin.sym} 840 120 2 0 {name=l22 sig_type=std_logic lab=qdnb}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 100 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
N 960 100 1060 100 {lab=dnx}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 100 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_}
T {qdnb on B, the PMOS at the output, and a light inv_1 load: dnb falls before dn rises, so the DN out switch closes before its dump switch opens} 900 150 0 0 0.2 0.2 {}
N 1140 100 1300 100 {lab=dnb}
