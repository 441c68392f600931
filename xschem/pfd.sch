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
T {inv_2 keeps its own resistance a small part of R1 to R3} 480 190 0 0 0.2 0.2 {}
N 590 260 640 260 {lab=resetm}
C {sg13g2_pr/rppd.sym} 670 260 3 0 {name=R1 w=0.5u l=4.0u model=rppd body=vss spiceprefix=X b=0 m=1}
N 700 260 720 260 {lab=rbottom}
C {sg13g2_pr/rppd.sym} 750 260 3 0 {name=R2 w=0.5u l=4.0u model=rppd body=vss spiceprefix=X b=0 m=1}
N 780 260 800 260 {lab=rtop}
C {sg13g2_pr/rppd.sym} 830 260 3 0 {name=R3 w=0.5u l=4.0u model=rppd body=vss spiceprefix=X b=0 m=1}
T {R1 to R3 stand side by side in the cell height, 6.6 k in all} 600 140 0 0 0.2 0.2 {}
N 860 260 920 260 {lab=rc}
C {sg13g2_pr/cap_cmim.sym} 890 290 0 0 {name=C1 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 890 320 0 0 {name=l23 sig_type=std_logic lab=vss}
T {6 fF, the sense gate adds about 20 fF} 910 310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 960 260 0 0 {name=x14 VDD=vdd VSS=vss prefix=sg13g2_}
T {inv_8: its gate capacitance falls at slow where
the MIM and rppd rise, which narrows the corner
spread, and it drives resetd with its long wiring} 920 170 0 0 0.2 0.2 {}
N 1000 260 1080 260 {lab=resetd}
C {lab_pin.sym} 1080 260 0 0 {name=l12 sig_type=std_logic lab=resetd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 400 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 400 2 0 {name=l13 sig_type=std_logic lab=resetd}
C {lab_pin.sym} 940 400 0 0 {name=l14 sig_type=std_logic lab=clear}
T {The flops are reset by resetd and the outputs are gated by it, so the overlap ends one RC
delay after both flops are set and not after the slow reset to Q of the kit flop. resetd rises
again only after rc has fallen through the sense threshold, which holds the flops for about
0.5 ns after the overlap.} 300 470 0 0 0.25 0.25 {}
T {set path delay} 250 -780 0 0 0.4 0.4 {}
T {Seven inverters from Q_N to each output gate. Five match the kit gates of the reset path, and two more
make the set path outrun the gates of the reset path at slow, because the RC alone spreads 1.5 to 1 over the corners.} 250 -770 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 -700 2 0 {name=l30 sig_type=std_logic lab=qupb}
N 240 -700 260 -700 {lab=qupb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 -700 0 0 {name=xcup1 VDD=vdd VSS=vss prefix=sg13g2_}
N 340 -700 350 -700 {lab=upd1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 390 -700 0 0 {name=xcup2 VDD=vdd VSS=vss prefix=sg13g2_}
N 430 -700 440 -700 {lab=upd2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 480 -700 0 0 {name=xcup3 VDD=vdd VSS=vss prefix=sg13g2_}
N 520 -700 530 -700 {lab=upd3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 570 -700 0 0 {name=xcup4 VDD=vdd VSS=vss prefix=sg13g2_}
N 610 -700 620 -700 {lab=upd4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 660 -700 0 0 {name=xcup5 VDD=vdd VSS=vss prefix=sg13g2_}
N 700 -700 710 -700 {lab=upd5}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 750 -700 0 0 {name=xcup6 VDD=vdd VSS=vss prefix=sg13g2_}
N 790 -700 800 -700 {lab=upd6}
C {lab_pin.sym} 800 -700 0 0 {name=l36 sig_type=std_logic lab=upd6}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 840 -700 0 0 {name=xcup7 VDD=vdd VSS=vss prefix=sg13g2_}
N 880 -700 900 -700 {lab=upd7}
C {lab_pin.sym} 900 -700 0 0 {name=l37 sig_type=std_logic lab=upd7}
C {lab_pin.sym} 240 -150 2 0 {name=l40 sig_type=std_logic lab=qdnb}
N 240 -150 260 -150 {lab=qdnb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 -150 0 0 {name=xcdn1 VDD=vdd VSS=vss prefix=sg13g2_}
N 340 -150 350 -150 {lab=dnd1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 390 -150 0 0 {name=xcdn2 VDD=vdd VSS=vss prefix=sg13g2_}
N 430 -150 440 -150 {lab=dnd2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 480 -150 0 0 {name=xcdn3 VDD=vdd VSS=vss prefix=sg13g2_}
N 520 -150 530 -150 {lab=dnd3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 570 -150 0 0 {name=xcdn4 VDD=vdd VSS=vss prefix=sg13g2_}
N 610 -150 620 -150 {lab=dnd4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 660 -150 0 0 {name=xcdn5 VDD=vdd VSS=vss prefix=sg13g2_}
N 700 -150 710 -150 {lab=dnd5}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 750 -150 0 0 {name=xcdn6 VDD=vdd VSS=vss prefix=sg13g2_}
N 790 -150 800 -150 {lab=dnd6}
C {lab_pin.sym} 800 -150 0 0 {name=l46 sig_type=std_logic lab=dnd6}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 840 -150 0 0 {name=xcdn7 VDD=vdd VSS=vss prefix=sg13g2_}
N 880 -150 900 -150 {lab=dnd7}
C {lab_pin.sym} 900 -150 0 0 {name=l47 sig_type=std_logic lab=dnd7}
T {output gates} 700 -450 0 0 0.4 0.4 {}
T {Each pair is handed over in the order that lets the pump make before it breaks. up follows the Q_N copy
(upd6) and clear, upb follows the Q copy (upd7) and resetd, so up rises one stage before upb falls and upb rises one stage before
up falls. The DN pair gets one more inverter each, which swaps that order for the NMOS switches.} 700 -600 0 0 0.25 0.25 {}
C {lab_pin.sym} 840 -340 2 0 {name=l15 sig_type=std_logic lab=upd6}
C {lab_pin.sym} 840 -300 2 0 {name=l16 sig_type=std_logic lab=clear}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 -320 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
N 960 -320 1300 -320 {lab=up}
C {lab_pin.sym} 840 -220 2 0 {name=l17 sig_type=std_logic lab=upd7}
C {lab_pin.sym} 840 -180 2 0 {name=l18 sig_type=std_logic lab=resetd}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 900 -200 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
N 960 -200 1300 -200 {lab=upb}
C {lab_pin.sym} 840 -40 2 0 {name=l19 sig_type=std_logic lab=resetd}
C {lab_pin.sym} 840 0 2 0 {name=l20 sig_type=std_logic lab=dnd7}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 900 -20 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
T {dnd7 on the input next to vss: dn rises later, after dnb falls, which trims the overlap} 760 20 0 0 0.2 0.2 {}
N 960 -20 1060 -20 {lab=dnbx}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 -20 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_}
N 1140 -20 1300 -20 {lab=dn}
C {lab_pin.sym} 840 80 2 0 {name=l21 sig_type=std_logic lab=clear}
C {lab_pin.sym} 840 120 2 0 {name=l22 sig_type=std_logic lab=dnd6}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 100 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
N 960 100 1060 100 {lab=dnx}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 100 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_}
T {dnd6 on B, the PMOS at the output, and a light inv_1 load: dnb falls before dn rises, so the DN out switch closes before its dump switch opens} 900 150 0 0 0.2 0.2 {}
N 1140 100 1300 100 {lab=dnb}
