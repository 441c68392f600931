v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pfd.sch
Tri-state phase-frequency detector
------------------------------------------------------------} -300 -800 0 0 0.5 0.5 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=ref}
C {ipin.sym} -300 -290 0 0 {name=p4 lab=div}
C {opin.sym} -300 -240 0 0 {name=p5 lab=up}
C {opin.sym} -300 -210 0 0 {name=p6 lab=upb}
C {opin.sym} -300 -180 0 0 {name=p7 lab=dn}
C {opin.sym} -300 -150 0 0 {name=p8 lab=dnb}
T {state flops} 0 -420 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 100 -300 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 10 -320 2 0 {name=l9 sig_type=std_logic lab=ref}
C {lab_pin.sym} 10 -300 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 10 -280 2 0 {name=l11 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 190 -320 0 0 {name=l12 sig_type=std_logic lab=qup}
C {lab_pin.sym} 190 -300 0 0 {name=l13 sig_type=std_logic lab=qupb}
T {D tied high, clocked by ref} 150 -350 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 100 -50 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 10 -70 2 0 {name=l14 sig_type=std_logic lab=div}
C {lab_pin.sym} 10 -50 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 10 -30 2 0 {name=l16 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 190 -70 0 0 {name=l17 sig_type=std_logic lab=qdn}
C {lab_pin.sym} 190 -50 0 0 {name=l18 sig_type=std_logic lab=qdnb}
T {D tied high, clocked by div} 150 -100 0 0 0.25 0.25 {}
T {reset path} 500 -420 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 600 -300 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 -320 2 0 {name=l19 sig_type=std_logic lab=qup}
C {lab_pin.sym} 540 -280 2 0 {name=l20 sig_type=std_logic lab=qdn}
C {lab_pin.sym} 660 -300 0 0 {name=l21 sig_type=std_logic lab=rstb}
T {low while both flops are set} 650 -350 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 900 -300 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 -300 2 0 {name=l22 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 940 -300 0 0 {name=l23 sig_type=std_logic lab=rstd}
T {sets the overlap near 200 ps} 950 -350 0 0 0.25 0.25 {}
T {The outputs are gated by rstd, so the overlap ends a set delay after reset starts and not
after the slow reset to Q of the kit flop, which alone holds it near 370 ps.} 900 -380 0 0 0.25 0.25 {}
T {output drivers} 0 200 0 0 0.4 0.4 {}
T {Each to-out switch closes before its dump switch opens. upb therefore leads up, while dn leads dnb,
so the source never sees an open path that would dump its stored charge into out.} 1000 250 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 100 300 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 40 280 2 0 {name=l24 sig_type=std_logic lab=qup}
C {lab_pin.sym} 40 320 2 0 {name=l25 sig_type=std_logic lab=rstd}
C {lab_pin.sym} 160 300 0 0 {name=l26 sig_type=std_logic lab=upn}
T {qup gated by the delayed reset} 150 250 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 400 300 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 300 2 0 {name=l27 sig_type=std_logic lab=upn}
C {lab_pin.sym} 440 300 0 0 {name=l28 sig_type=std_logic lab=upb}
T {drives the UP to out switch first} 450 250 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 700 300 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 300 2 0 {name=l29 sig_type=std_logic lab=upb}
C {lab_pin.sym} 740 300 0 0 {name=l30 sig_type=std_logic lab=up}
T {drives the UP dump switch} 750 250 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 100 500 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 40 480 2 0 {name=l31 sig_type=std_logic lab=qdn}
C {lab_pin.sym} 40 520 2 0 {name=l32 sig_type=std_logic lab=rstd}
C {lab_pin.sym} 160 500 0 0 {name=l33 sig_type=std_logic lab=dnn}
T {qdn gated by the delayed reset} 150 450 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 400 500 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 500 2 0 {name=l34 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 440 500 0 0 {name=l35 sig_type=std_logic lab=dn}
T {drives the DN to out switch first} 450 450 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 700 500 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 500 2 0 {name=l36 sig_type=std_logic lab=dn}
C {lab_pin.sym} 740 500 0 0 {name=l37 sig_type=std_logic lab=dnb}
T {drives the DN dump switch} 750 450 0 0 0.25 0.25 {}
T {wire loads} 0 750 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 100 900 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 100 870 0 0 {name=l38 sig_type=std_logic lab=qup}
C {lab_pin.sym} 100 930 0 0 {name=l39 sig_type=std_logic lab=vss}
T {wire estimate} 150 850 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 250 900 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 250 870 0 0 {name=l40 sig_type=std_logic lab=qdn}
C {lab_pin.sym} 250 930 0 0 {name=l41 sig_type=std_logic lab=vss}
T {wire estimate} 300 850 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 400 900 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l42 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 400 930 0 0 {name=l43 sig_type=std_logic lab=vss}
T {wire estimate} 450 850 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 550 900 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 550 870 0 0 {name=l44 sig_type=std_logic lab=up}
C {lab_pin.sym} 550 930 0 0 {name=l45 sig_type=std_logic lab=vss}
T {to the pump switches} 600 850 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 700 900 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 870 0 0 {name=l46 sig_type=std_logic lab=upb}
C {lab_pin.sym} 700 930 0 0 {name=l47 sig_type=std_logic lab=vss}
T {to the pump switches} 750 850 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 850 900 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 850 870 0 0 {name=l48 sig_type=std_logic lab=dn}
C {lab_pin.sym} 850 930 0 0 {name=l49 sig_type=std_logic lab=vss}
T {to the pump switches} 900 850 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 900 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=l50 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1000 930 0 0 {name=l51 sig_type=std_logic lab=vss}
T {to the pump switches} 1050 850 0 0 0.25 0.25 {}
