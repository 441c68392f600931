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
C {lab_pin.sym} 110 -260 2 0 {name=l2 sig_type=std_logic lab=resetd}
C {lab_pin.sym} 290 -300 0 0 {name=l3 sig_type=std_logic lab=qup}
C {lab_pin.sym} 290 -280 0 0 {name=l4 sig_type=std_logic lab=qupb}
T {D tied high, clocked by ref} 150 -360 0 0 0.25 0.25 {}
N -100 0 110 0 {lab=div}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 20 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 110 20 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 110 40 2 0 {name=l6 sig_type=std_logic lab=resetd}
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
T {low while both flops are set, or while rstb holds both flops in standby} 250 330 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 550 260 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
T {inv_2 keeps its own resistance a small part of R1} 480 190 0 0 0.2 0.2 {}
N 590 260 640 260 {lab=resetm}
C {sg13g2_pr/rppd.sym} 670 260 3 0 {name=R1 w=0.5u l=4.9u model=rppd body=vss spiceprefix=X b=0 m=1}
N 700 260 720 260 {lab=rmid}
C {sg13g2_pr/rppd.sym} 750 260 3 0 {name=R2 w=0.5u l=4.9u model=rppd body=vss spiceprefix=X b=0 m=1}
T {R1 and R2 stand side by side in the cell height, 5.3 k in all} 600 140 0 0 0.2 0.2 {}
N 780 260 840 260 {lab=rc}
C {sg13g2_pr/cap_cmim.sym} 810 290 0 0 {name=C1 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 810 320 0 0 {name=l23 sig_type=std_logic lab=vss}
T {6 fF, the sense gate adds about 20 fF} 830 310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 880 260 0 0 {name=x14 VDD=vdd VSS=vss prefix=sg13g2_}
T {inv_8: its gate capacitance falls at slow where
the MIM and rppd rise, which narrows the corner
spread, and it drives resetd with its long wiring} 840 170 0 0 0.2 0.2 {}
N 920 260 1000 260 {lab=resetd}
C {lab_pin.sym} 1000 260 0 0 {name=l12 sig_type=std_logic lab=resetd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 400 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 400 2 0 {name=l13 sig_type=std_logic lab=resetd}
C {lab_pin.sym} 940 400 0 0 {name=l14 sig_type=std_logic lab=clear}
T {The flops are reset by resetd and the outputs are gated by it, so the overlap ends one RC
delay after both flops are set and not after the slow reset to Q of the kit flop. resetd rises
again only after rc has fallen through the sense threshold, which holds the flops for about
0.5 ns after the overlap.} 300 470 0 0 0.25 0.25 {}
T {set path delay} 250 -780 0 0 0.4 0.4 {}
T {Five inverters from Q_N to each output gate. They match the kit gates of the reset path (a21oi, driver,
sense and the gating stage), so the overlap follows the RC and not the corner of the gates.} 250 -770 0 0 0.2 0.2 {}
C {lab_pin.sym} 290 -700 2 0 {name=l30 sig_type=std_logic lab=qupb}
N 290 -700 310 -700 {lab=qupb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 350 -700 0 0 {name=xcup1 VDD=vdd VSS=vss prefix=sg13g2_}
N 390 -700 410 -700 {lab=upd1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 450 -700 0 0 {name=xcup2 VDD=vdd VSS=vss prefix=sg13g2_}
N 490 -700 510 -700 {lab=upd2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 550 -700 0 0 {name=xcup3 VDD=vdd VSS=vss prefix=sg13g2_}
N 590 -700 610 -700 {lab=upd3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 650 -700 0 0 {name=xcup4 VDD=vdd VSS=vss prefix=sg13g2_}
N 690 -700 710 -700 {lab=upd4}
C {lab_pin.sym} 710 -700 0 0 {name=l34 sig_type=std_logic lab=upd4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 750 -700 0 0 {name=xcup5 VDD=vdd VSS=vss prefix=sg13g2_}
N 790 -700 830 -700 {lab=upd5}
C {lab_pin.sym} 830 -700 0 0 {name=l35 sig_type=std_logic lab=upd5}
C {lab_pin.sym} 290 -150 2 0 {name=l40 sig_type=std_logic lab=qdnb}
N 290 -150 310 -150 {lab=qdnb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 350 -150 0 0 {name=xcdn1 VDD=vdd VSS=vss prefix=sg13g2_}
N 390 -150 410 -150 {lab=dnd1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 450 -150 0 0 {name=xcdn2 VDD=vdd VSS=vss prefix=sg13g2_}
N 490 -150 510 -150 {lab=dnd2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 550 -150 0 0 {name=xcdn3 VDD=vdd VSS=vss prefix=sg13g2_}
N 590 -150 610 -150 {lab=dnd3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 650 -150 0 0 {name=xcdn4 VDD=vdd VSS=vss prefix=sg13g2_}
N 690 -150 710 -150 {lab=dnd4}
C {lab_pin.sym} 710 -150 0 0 {name=l44 sig_type=std_logic lab=dnd4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 750 -150 0 0 {name=xcdn5 VDD=vdd VSS=vss prefix=sg13g2_}
N 790 -150 830 -150 {lab=dnd5}
C {lab_pin.sym} 830 -150 0 0 {name=l45 sig_type=std_logic lab=dnd5}
T {output gates} 700 -450 0 0 0.4 0.4 {}
T {Each pair is handed over in the order that lets the pump make before it breaks. up follows Q_N and
clear, upb follows Q and resetd, so up rises one stage before upb falls and upb rises one stage before
up falls. The DN pair gets one more inverter each, which swaps that order for the NMOS switches.} 700 -600 0 0 0.25 0.25 {}
C {lab_pin.sym} 840 -340 2 0 {name=l15 sig_type=std_logic lab=upd4}
C {lab_pin.sym} 840 -300 2 0 {name=l16 sig_type=std_logic lab=clear}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 -320 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
N 960 -320 1300 -320 {lab=up}
C {lab_pin.sym} 840 -220 2 0 {name=l17 sig_type=std_logic lab=upd5}
C {lab_pin.sym} 840 -180 2 0 {name=l18 sig_type=std_logic lab=resetd}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 900 -200 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
N 960 -200 1300 -200 {lab=upb}
C {lab_pin.sym} 840 -40 2 0 {name=l19 sig_type=std_logic lab=resetd}
C {lab_pin.sym} 840 0 2 0 {name=l20 sig_type=std_logic lab=dnd5}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 900 -20 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
T {qdn on the input next to vss: dn rises later, after dnb falls, which trims the overlap} 760 20 0 0 0.2 0.2 {}
N 960 -20 1060 -20 {lab=dnbx}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 -20 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_}
N 1140 -20 1300 -20 {lab=dn}
C {lab_pin.sym} 840 80 2 0 {name=l21 sig_type=std_logic lab=clear}
C {lab_pin.sym} 840 120 2 0 {name=l22 sig_type=std_logic lab=dnd4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 100 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
N 960 100 1060 100 {lab=dnx}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 100 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_}
T {qdnb on B, the PMOS at the output, and a light inv_1 load: dnb falls before dn rises, so the DN out switch closes before its dump switch opens} 900 150 0 0 0.2 0.2 {}
N 1140 100 1300 100 {lab=dnb}
