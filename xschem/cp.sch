v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cp.sch
Cascoded current-steering charge pump with trim and gain
------------------------------------------------------------} -300 -1900 0 0 0.5 0.5 {}
C {iopin.sym} -200 -1600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -1570 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -1540 0 0 {name=p3 lab=ib}
C {ipin.sym} -200 -1510 0 0 {name=p4 lab=up}
C {ipin.sym} -200 -1480 0 0 {name=p5 lab=upb}
C {ipin.sym} -200 -1450 0 0 {name=p6 lab=dn}
C {ipin.sym} -200 -1420 0 0 {name=p7 lab=dnb}
C {ipin.sym} -200 -1390 0 0 {name=p8 lab=en}
C {ipin.sym} -200 -1360 0 0 {name=p9 lab=trim3}
C {ipin.sym} -200 -1330 0 0 {name=p10 lab=trim2}
C {ipin.sym} -200 -1300 0 0 {name=p11 lab=trim1}
C {ipin.sym} -200 -1270 0 0 {name=p12 lab=trim0}
C {ipin.sym} -200 -1240 0 0 {name=p13 lab=gain1}
C {ipin.sym} -200 -1210 0 0 {name=p14 lab=gain0}
C {iopin.sym} 4300 -300 0 0 {name=p15 lab=out}
T {switch drivers} 100 -1650 0 0 0.4 0.4 {}
T {The NOR first stages are X2 because an X1 NOR's series pull-up left upoff short of the rail
in a 300 ps pulse at slow once drawn. x5 is X4 for the inv_8 it drives. x4 stays X2, so upoff
is not loaded further.} 100 -1620 0 0 0.25 0.25 {}
T {Each gate is driven through the same three stages. The PFD hands each pair over at once, and the
dump-gate drivers are skewed so that a dump switch opens after its out switch closes and closes before
it opens (make before break on both edges). en low steers both sources to dump, so the bias stays on
and the pump is ready as en rises.} 100 -1800 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 -1550 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 -1550 2 0 {name=l1 sig_type=std_logic lab=en}
C {lab_pin.sym} 340 -1550 0 0 {name=l2 sig_type=std_logic lab=enb}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 300 -1400 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 -1420 2 0 {name=l3 sig_type=std_logic lab=upb}
C {lab_pin.sym} 240 -1380 2 0 {name=l4 sig_type=std_logic lab=enb}
N 360 -1400 460 -1400 {lab=upoff}
C {lab_pin.sym} 410 -1400 0 0 {name=l300 sig_type=std_logic lab=upoff}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 500 -1400 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
N 540 -1400 660 -1400 {lab=upoffb}
C {lab_pin.sym} 600 -1400 0 0 {name=l232 sig_type=std_logic lab=upoffb}
N 660 -1400 680 -1400 {lab=upoffb}
N 680 -1430 680 -1400 {lab=upoffb}
N 680 -1400 680 -1370 {lab=upoffb}
N 680 -1430 700 -1430 {lab=upoffb}
N 680 -1370 700 -1370 {lab=upoffb}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -1430 0 0 {name=M56 l=0.13u w=5.4u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -1460 0 0 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -1430 0 0 {name=l234 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -1370 0 0 {name=M57 l=0.13u w=5.92u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -1370 0 0 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -1340 0 0 {name=l236 sig_type=std_logic lab=vss}
N 740 -1400 780 -1400 {lab=gup}
C {lab_pin.sym} 780 -1400 0 0 {name=l5 sig_type=std_logic lab=gup}
T {UP dump gate. inv_8 pull-down, pull-up cut to 5.4u so the dump switch opens late
and the charge UP loses at its edges balances DN's over the corners. At 6.3u the drawn
pump had both UP switches open for 0.75 ps at fast} 800 -1460 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 300 -1250 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 -1270 2 0 {name=l6 sig_type=std_logic lab=up}
C {lab_pin.sym} 240 -1230 2 0 {name=l7 sig_type=std_logic lab=en}
N 360 -1250 460 -1250 {lab=upon}
C {lab_pin.sym} 410 -1250 0 0 {name=l301 sig_type=std_logic lab=upon}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 500 -1250 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
N 540 -1250 660 -1250 {lab=uponb}
C {lab_pin.sym} 600 -1250 0 0 {name=l242 sig_type=std_logic lab=uponb}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 700 -1250 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 740 -1250 0 0 {name=l8 sig_type=std_logic lab=gupb}
T {UP out gate, low while UP} 760 -1280 0 0 0.25 0.25 {}
T {x3 is X2, so gupb falls about 14 ps sooner and the UP dump switch opens after the out switch
has closed at tt and fast. With an X1 both UP switches were open for 4 to 7 ps at each UP
edge, and the offset at trim code 8 moved 23 to 24 ps over the lock window} 100 -1180 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 300 -1050 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 -1070 2 0 {name=l9 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 240 -1030 2 0 {name=l10 sig_type=std_logic lab=enb}
N 360 -1050 460 -1050 {lab=dnon}
C {lab_pin.sym} 410 -1050 0 0 {name=l302 sig_type=std_logic lab=dnon}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 500 -1050 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_}
N 540 -1050 660 -1050 {lab=dnonb}
C {lab_pin.sym} 600 -1050 0 0 {name=l243 sig_type=std_logic lab=dnonb}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 700 -1050 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 740 -1050 0 0 {name=l11 sig_type=std_logic lab=gdn}
T {DN out gate, high while DN} 760 -1080 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 300 -900 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 -920 2 0 {name=l12 sig_type=std_logic lab=dn}
C {lab_pin.sym} 240 -880 2 0 {name=l13 sig_type=std_logic lab=en}
N 360 -900 460 -900 {lab=dnoff}
C {lab_pin.sym} 410 -900 0 0 {name=l303 sig_type=std_logic lab=dnoff}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 500 -900 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_}
N 540 -900 660 -900 {lab=dnoffb}
C {lab_pin.sym} 600 -900 0 0 {name=l237 sig_type=std_logic lab=dnoffb}
N 660 -900 680 -900 {lab=dnoffb}
N 680 -930 680 -900 {lab=dnoffb}
N 680 -900 680 -870 {lab=dnoffb}
N 680 -930 700 -930 {lab=dnoffb}
N 680 -870 700 -870 {lab=dnoffb}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -930 0 0 {name=M58 l=0.13u w=4.48u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -960 0 0 {name=l238 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -930 0 0 {name=l239 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -870 0 0 {name=M59 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -870 0 0 {name=l240 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -840 0 0 {name=l241 sig_type=std_logic lab=vss}
N 740 -900 780 -900 {lab=gdnb}
C {lab_pin.sym} 780 -900 0 0 {name=l14 sig_type=std_logic lab=gdnb}
T {DN dump gate. inv_4 pull-up, 1.8u pull-down, so the dump switch opens
after the out switch has closed at every corner and gdnb still falls within a pulse once drawn} 800 -960 0 0 0.25 0.25 {}
T {reference and gain} 0 150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=M1 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l15 sig_type=std_logic lab=ib}
C {lab_pin.sym} 80 400 2 0 {name=l16 sig_type=std_logic lab=ib}
C {lab_pin.sym} 120 400 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 430 0 0 {name=l18 sig_type=std_logic lab=vss}
T {input diode, two 10 uA units, long for low DIBL} 0 460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M2 l=2u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l19 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 280 400 2 0 {name=l20 sig_type=std_logic lab=ib}
C {lab_pin.sym} 320 400 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 430 0 0 {name=l22 sig_type=std_logic lab=vss}
T {three units, 300 uA base} 250 460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=M3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 330 520 370 {lab=nga}
C {lab_pin.sym} 480 400 2 0 {name=l23 sig_type=std_logic lab=ib}
C {lab_pin.sym} 520 400 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 430 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l26 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 480 300 2 0 {name=l27 sig_type=std_logic lab=gain0}
C {lab_pin.sym} 520 300 0 0 {name=l28 sig_type=std_logic lab=vss}
T {one unit for gain0} 450 460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=M5 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 330 720 370 {lab=ngb}
C {lab_pin.sym} 680 400 2 0 {name=l29 sig_type=std_logic lab=ib}
C {lab_pin.sym} 720 400 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 430 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l32 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 680 300 2 0 {name=l33 sig_type=std_logic lab=gain1}
C {lab_pin.sym} 720 300 0 0 {name=l34 sig_type=std_logic lab=vss}
T {two units for gain1} 650 460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M7 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 230 920 370 {lab=vcp}
C {lab_pin.sym} 920 300 0 0 {name=l208 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 880 400 2 0 {name=l35 sig_type=std_logic lab=ib}
C {lab_pin.sym} 920 400 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 430 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 200 2 0 {name=l39 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 920 200 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {vcp diode, 10 uA: short, so the UP source keeps 0.16 V at slow} 850 460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=M52 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 230 1120 370 {lab=vcpr}
C {lab_pin.sym} 1120 300 0 0 {name=l212 sig_type=std_logic lab=vcpr}
C {lab_pin.sym} 1080 400 2 0 {name=l213 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1120 400 0 0 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 430 0 0 {name=l215 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=M53 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l216 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 200 2 0 {name=l217 sig_type=std_logic lab=vcpr}
C {lab_pin.sym} 1120 200 0 0 {name=l218 sig_type=std_logic lab=vdd}
T {vcpr repeats vcp for the references alone, so a swing of dump that kicks the output
cascode gate does not reach pbias and nbias} 1050 490 0 0 0.25 0.25 {}
T {bias stacks} 1000 -900 0 0 0.4 0.4 {}
T {Each reference repeats the source and cascode of its output, one unit finger of each,
so its source sits at the same drain voltage (wide-swing cascode).} 1000 -1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -700 0 0 {name=M9 l=1u w=60u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -730 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -700 2 0 {name=l42 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1120 -700 0 0 {name=l43 sig_type=std_logic lab=vdd}
N 1120 -670 1120 -480 {lab=npr}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -450 0 0 {name=M11 l=0.25u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -450 2 0 {name=l46 sig_type=std_logic lab=vcpr}
C {lab_pin.sym} 1120 -450 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -420 0 0 {name=l48 sig_type=std_logic lab=pbias}
T {UP reference, 40 uA} 1000 -800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -700 0 0 {name=M12 l=1u w=60u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -730 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -700 2 0 {name=l50 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1320 -700 0 0 {name=l51 sig_type=std_logic lab=vdd}
N 1320 -670 1320 -480 {lab=npk}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -450 0 0 {name=M14 l=0.25u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -450 2 0 {name=l54 sig_type=std_logic lab=vcpr}
C {lab_pin.sym} 1320 -450 0 0 {name=l55 sig_type=std_logic lab=vdd}
N 1320 -420 1320 -180 {lab=nbias}
C {lab_pin.sym} 1320 -300 0 0 {name=l56 sig_type=std_logic lab=nbias}
T {copy to the DN side} 1250 -800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -150 0 0 {name=M17 l=0.5u w=12.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -150 2 0 {name=l57 sig_type=std_logic lab=vcnr}
C {lab_pin.sym} 1320 -150 0 0 {name=l58 sig_type=std_logic lab=vss}
N 1320 -120 1320 20 {lab=nnr}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 50 0 0 {name=M15 l=1u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 50 2 0 {name=l61 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1320 50 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 80 0 0 {name=l63 sig_type=std_logic lab=vss}
T {DN reference, 40 uA} 1250 120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -700 0 0 {name=M18 l=1u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -730 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -700 2 0 {name=l65 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1520 -700 0 0 {name=l66 sig_type=std_logic lab=vdd}
N 1520 -670 1520 20 {lab=vcn}
C {lab_pin.sym} 1520 -300 0 0 {name=l209 sig_type=std_logic lab=vcn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 50 0 0 {name=M19 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 50 2 0 {name=l67 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1520 50 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 80 0 0 {name=l69 sig_type=std_logic lab=vss}
T {vcn diode, 8 uA: long, so the DN source keeps 0.2 V} 1450 120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -700 0 0 {name=M54 l=1u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -730 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -700 2 0 {name=l220 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1620 -700 0 0 {name=l221 sig_type=std_logic lab=vdd}
N 1620 -670 1620 20 {lab=vcnr}
C {lab_pin.sym} 1620 -250 0 0 {name=l222 sig_type=std_logic lab=vcnr}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 50 0 0 {name=M55 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 50 2 0 {name=l223 sig_type=std_logic lab=vcnr}
C {lab_pin.sym} 1620 50 0 0 {name=l224 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 80 0 0 {name=l225 sig_type=std_logic lab=vss}
T {vcnr, as vcn, for the DN reference} 1550 180 0 0 0.25 0.25 {}
T {UP source and trim} 1650 -1100 0 0 0.4 0.4 {}
T {The fixed part is 43 fingers of 12.56u/1u and each trim finger is 9u/1u (6 uA), so the source
holds 612u at code 8 (51 units of 12u, as the references), 540u at code 0 and 675u at code 15.
One trim finger of 12u moved the loop's offset by 8.4 to 9.7 ps a code at tt and fast, past the 8 ps
that the trim search may leave. The trim bits switch the finger gates, not the drains, so no
switch drop eats the headroom.} 1650 -1200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -700 0 0 {name=M21 l=1u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -730 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 -700 2 0 {name=l71 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 1720 -700 0 0 {name=l72 sig_type=std_logic lab=vdd}
N 1720 -670 1720 -640 {lab=nsu}
T {1.5 %} 1690 -780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -700 0 0 {name=M22 l=1u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -730 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -700 2 0 {name=l74 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 1820 -700 0 0 {name=l75 sig_type=std_logic lab=vdd}
N 1820 -670 1820 -640 {lab=nsu}
T {3 %} 1790 -780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -700 0 0 {name=M23 l=1u w=36u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -730 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -700 2 0 {name=l77 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1920 -700 0 0 {name=l78 sig_type=std_logic lab=vdd}
N 1920 -670 1920 -640 {lab=nsu}
T {6 %} 1890 -780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -700 0 0 {name=M24 l=1u w=72u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -730 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -700 2 0 {name=l80 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 2020 -700 0 0 {name=l81 sig_type=std_logic lab=vdd}
N 2020 -670 2020 -640 {lab=nsu}
T {12 %} 1990 -780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -700 0 0 {name=M20 l=1u w=540u ng=43 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -730 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -700 2 0 {name=l83 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2120 -700 0 0 {name=l84 sig_type=std_logic lab=vdd}
N 2120 -670 2120 -640 {lab=nsu}
T {fixed, 43 fingers of 12.56u} 2090 -780 0 0 0.25 0.25 {}
N 1720 -640 1820 -640 {lab=nsu}
N 1820 -640 1920 -640 {lab=nsu}
N 1920 -640 2020 -640 {lab=nsu}
N 2020 -640 2120 -640 {lab=nsu}
N 2120 -640 2420 -640 {lab=nsu}
C {lab_pin.sym} 2270 -640 0 0 {name=l210 sig_type=std_logic lab=nsu}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -950 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -980 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 -950 2 0 {name=l86 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1720 -950 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -920 0 0 {name=l88 sig_type=std_logic lab=gate0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -850 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -880 0 0 {name=l89 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1680 -850 2 0 {name=l90 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1720 -850 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -820 0 0 {name=l92 sig_type=std_logic lab=gate0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -950 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -980 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -950 2 0 {name=l94 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1820 -950 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -920 0 0 {name=l96 sig_type=std_logic lab=gate1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -850 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -880 0 0 {name=l97 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1780 -850 2 0 {name=l98 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1820 -850 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -820 0 0 {name=l100 sig_type=std_logic lab=gate1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -950 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -980 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -950 2 0 {name=l102 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1920 -950 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 -920 0 0 {name=l104 sig_type=std_logic lab=gate2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -850 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -880 0 0 {name=l105 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1880 -850 2 0 {name=l106 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1920 -850 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 -820 0 0 {name=l108 sig_type=std_logic lab=gate2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -950 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -980 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -950 2 0 {name=l110 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 2020 -950 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -920 0 0 {name=l112 sig_type=std_logic lab=gate3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -850 0 0 {name=M32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -880 0 0 {name=l113 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1980 -850 2 0 {name=l114 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 2020 -850 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -820 0 0 {name=l116 sig_type=std_logic lab=gate3}
T {off: gate to vdd. on: gate to pbias through a wide NMOS, which runs near threshold} 2100 -900 0 0 0.25 0.25 {}
T {steering} 2350 -800 0 0 0.4 0.4 {}
T {One cascode per source holds its drain still, and the switches steer its current to out or dump.
The switch that passes current near its own rail gets its gate drive back as its source node moves.} 2350 -880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -550 0 0 {name=M35 l=0.25u w=200u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 -640 2420 -580 {lab=nsu}
C {lab_pin.sym} 2380 -550 2 0 {name=l119 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2420 -550 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {UP cascode, weak inversion} 2450 -580 0 0 0.25 0.25 {}
N 2420 -520 2420 -500 {lab=ncu}
N 2420 -500 2420 -480 {lab=ncu}
N 2420 -500 2720 -500 {lab=ncu}
C {lab_pin.sym} 2570 -500 0 0 {name=l230 sig_type=std_logic lab=ncu}
N 2720 -500 2720 -480 {lab=ncu}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -450 0 0 {name=M33 l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -450 2 0 {name=l117 sig_type=std_logic lab=gupb}
C {lab_pin.sym} 2420 -450 0 0 {name=l118 sig_type=std_logic lab=vdd}
T {UP to out} 2450 -430 0 0 0.25 0.25 {}
N 2420 -420 2420 -300 {lab=out}
N 2420 -300 2420 -180 {lab=out}
N 2420 -300 2600 -300 {lab=out}
C {lab_pin.sym} 2600 -300 0 0 {name=l121 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -150 0 0 {name=M38 l=0.13u w=16u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -150 2 0 {name=l124 sig_type=std_logic lab=gdn}
C {lab_pin.sym} 2420 -150 0 0 {name=l125 sig_type=std_logic lab=vss}
T {DN to out} 2450 -170 0 0 0.25 0.25 {}
N 2420 -120 2420 -100 {lab=ncd}
N 2420 -100 2420 -80 {lab=ncd}
N 2420 -100 2720 -100 {lab=ncd}
C {lab_pin.sym} 2570 -100 0 0 {name=l231 sig_type=std_logic lab=ncd}
N 2720 -100 2720 -120 {lab=ncd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -50 0 0 {name=M40 l=0.5u w=128u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -50 2 0 {name=l122 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2420 -50 0 0 {name=l123 sig_type=std_logic lab=vss}
T {DN cascode, long against DIBL} 2450 -40 0 0 0.25 0.25 {}
N 2420 -20 2420 0 {lab=nsd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -450 0 0 {name=M34 l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -450 2 0 {name=l126 sig_type=std_logic lab=gup}
C {lab_pin.sym} 2720 -450 0 0 {name=l127 sig_type=std_logic lab=vdd}
T {UP to dump, as M33} 2750 -430 0 0 0.25 0.25 {}
N 2720 -420 2720 -300 {lab=dump}
N 2720 -300 2720 -180 {lab=dump}
N 2720 -300 2900 -300 {lab=dump}
C {lab_pin.sym} 2900 -300 0 0 {name=l130 sig_type=std_logic lab=dump}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -150 0 0 {name=M39 l=0.13u w=16u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 -150 2 0 {name=l133 sig_type=std_logic lab=gdnb}
C {lab_pin.sym} 2720 -150 0 0 {name=l134 sig_type=std_logic lab=vss}
T {DN to dump, as M38} 2750 -170 0 0 0.25 0.25 {}
N 2120 0 2420 0 {lab=nsd}
C {lab_pin.sym} 2270 0 0 0 {name=l211 sig_type=std_logic lab=nsd}
N 2120 0 2120 20 {lab=nsd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 50 0 0 {name=M37 l=1u w=196u ng=49 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 50 2 0 {name=l135 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2120 50 0 0 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 80 0 0 {name=l137 sig_type=std_logic lab=vss}
T {DN source, 49 unit fingers of 4u/1u. UP at code 8 runs 2 % above DN at mid-rail to offset
the charge that UP loses into dump while both its switches are closed at each edge.} 1900 120 0 0 0.25 0.25 {}
T {dump amplifier} 3000 -1100 0 0 0.4 0.4 {}
T {Two unity-gain OTAs of opposite input type drive dump together, so one of them follows out over the lock range.
While exactly one source is steered to out, the boost tails add about 0.3 mA to each OTA so that dump stays
near out, and the idle source keeps its cascode and does not kick the mirror gates.} 3000 -1180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -950 0 0 {name=M47 l=1u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -980 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 -950 2 0 {name=l139 sig_type=std_logic lab=pbota}
C {lab_pin.sym} 3120 -950 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 -920 0 0 {name=l141 sig_type=std_logic lab=ptail}
T {2 UP fingers, 16 uA tail} 3150 -980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -800 0 0 {name=M48 l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -830 0 0 {name=l142 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 3080 -800 2 0 {name=l143 sig_type=std_logic lab=out}
C {lab_pin.sym} 3120 -800 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 -770 0 0 {name=l145 sig_type=std_logic lab=pd1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -800 0 1 {name=M49 l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 -830 2 0 {name=l146 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 3320 -800 0 0 {name=l147 sig_type=std_logic lab=dump}
C {lab_pin.sym} 3280 -800 2 0 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3280 -770 2 0 {name=l149 sig_type=std_logic lab=dump}
T {PMOS pair, lower range. Wide, so the boosted tail still
leaves the tail node headroom} 3350 -830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -650 0 0 {name=M50 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -680 0 0 {name=l150 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 3080 -650 2 0 {name=l151 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 3120 -650 0 0 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 -620 0 0 {name=l153 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -650 0 1 {name=M51 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 -680 2 0 {name=l154 sig_type=std_logic lab=dump}
C {lab_pin.sym} 3320 -650 0 0 {name=l155 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 3280 -650 2 0 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3280 -620 2 0 {name=l157 sig_type=std_logic lab=vss}
T {mirror load, sized for the boosted tail} 3350 -680 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -450 0 0 {name=M45 l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -480 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 -450 2 0 {name=l159 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 3120 -450 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 -420 0 0 {name=l161 sig_type=std_logic lab=nd1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -450 0 1 {name=M46 l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 -480 2 0 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 -450 0 0 {name=l163 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 3280 -450 2 0 {name=l164 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3280 -420 2 0 {name=l165 sig_type=std_logic lab=dump}
T {mirror load, sized for the boosted tail} 3350 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -300 0 0 {name=M43 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -330 0 0 {name=l166 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 3080 -300 2 0 {name=l167 sig_type=std_logic lab=out}
C {lab_pin.sym} 3120 -300 0 0 {name=l168 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 -270 0 0 {name=l169 sig_type=std_logic lab=ntail}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -300 0 1 {name=M44 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 -330 2 0 {name=l170 sig_type=std_logic lab=dump}
C {lab_pin.sym} 3320 -300 0 0 {name=l171 sig_type=std_logic lab=dump}
C {lab_pin.sym} 3280 -300 2 0 {name=l172 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3280 -270 2 0 {name=l173 sig_type=std_logic lab=ntail}
T {NMOS pair, upper range. Wide for the boosted tail, as above} 3350 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -150 0 0 {name=M42 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -180 0 0 {name=l174 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 3080 -150 2 0 {name=l175 sig_type=std_logic lab=nbota}
C {lab_pin.sym} 3120 -150 0 0 {name=l176 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 -120 0 0 {name=l177 sig_type=std_logic lab=vss}
T {2 DN fingers, 16 uA tail} 3150 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3400 -150 0 0 {name=C1 model=cap_cmim w=37e-6 l=37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3400 -180 0 0 {name=l178 sig_type=std_logic lab=dump}
C {lab_pin.sym} 3400 -120 0 0 {name=l179 sig_type=std_logic lab=vss}
T {2 pF holds dump through UP-only or DN-only pulses} 3300 -60 0 0 0.25 0.25 {}
T {dump boost} 3600 -1680 0 0 0.4 0.4 {}
T {The select is taken from the dump gates, which are off the PFD-to-out path. Taken two stages
earlier it moved the charge at coincident edges from -5 to -10 fC at slow} 3600 -1720 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3700 -1600 0 0 {name=x15 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3660 -1600 2 0 {name=l246 sig_type=std_logic lab=gup}
N 3740 -1600 3820 -1600 {lab=bupb}
C {lab_pin.sym} 3780 -1600 0 0 {name=l247 sig_type=std_logic lab=bupb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3860 -1600 0 0 {name=x14 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3900 -1600 0 0 {name=l245 sig_type=std_logic lab=bup}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3700 -1480 0 0 {name=x16 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3660 -1480 2 0 {name=l248 sig_type=std_logic lab=gdnb}
N 3740 -1480 3820 -1480 {lab=bdn}
C {lab_pin.sym} 3780 -1480 0 0 {name=l249 sig_type=std_logic lab=bdn}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3860 -1480 0 0 {name=x17 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3900 -1480 0 0 {name=l251 sig_type=std_logic lab=bdnb}
C {sg13g2_pr/rhigh.sym} 3600 -1200 0 0 {name=R1 w=0.5e-6 l=31e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 -1230 0 0 {name=l252 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3600 -1170 0 0 {name=l253 sig_type=std_logic lab=pbota}
C {sg13g2_pr/rhigh.sym} 3800 -1200 0 0 {name=R2 w=0.5e-6 l=31e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 -1230 0 0 {name=l254 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 3800 -1170 0 0 {name=l255 sig_type=std_logic lab=nbota}
T {100 k each. The tails hang on these filtered copies of pbias and nbias, so the swing of
ptail and ntail does not reach the mirror gates of the sources} 3850 -1230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -950 0 0 {name=M60 l=0.5u w=256u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -980 0 0 {name=l256 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3680 -950 2 0 {name=l257 sig_type=std_logic lab=pbota}
C {lab_pin.sym} 3720 -950 0 0 {name=l258 sig_type=std_logic lab=vdd}
T {UP boost tail, about 0.3 mA. Short, as its accuracy does not matter} 3750 -990 0 0 0.25 0.25 {}
N 3720 -920 3720 -900 {lab=pgate}
N 3720 -900 3720 -880 {lab=pgate}
N 3720 -900 3870 -900 {lab=pgate}
N 3870 -900 3870 -880 {lab=pgate}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -850 0 0 {name=M61 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 -850 2 0 {name=l259 sig_type=std_logic lab=bdn}
C {lab_pin.sym} 3720 -850 0 0 {name=l260 sig_type=std_logic lab=vdd}
N 3720 -820 3720 -780 {lab=pxa}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -750 0 0 {name=M62 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 -750 2 0 {name=l261 sig_type=std_logic lab=bupb}
C {lab_pin.sym} 3720 -750 0 0 {name=l262 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3720 -720 0 0 {name=l263 sig_type=std_logic lab=ptail}
C {sg13g2_pr/sg13_lv_pmos.sym} 3850 -850 0 0 {name=M63 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3830 -850 2 0 {name=l264 sig_type=std_logic lab=bup}
C {lab_pin.sym} 3870 -850 0 0 {name=l265 sig_type=std_logic lab=vdd}
N 3870 -820 3870 -780 {lab=pxb}
C {sg13g2_pr/sg13_lv_pmos.sym} 3850 -750 0 0 {name=M64 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3830 -750 2 0 {name=l266 sig_type=std_logic lab=bdnb}
C {lab_pin.sym} 3870 -750 0 0 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3870 -720 0 0 {name=l268 sig_type=std_logic lab=ptail}
T {on while UP alone (left) or DN alone (right) is on} 3900 -790 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -350 0 0 {name=M66 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -380 0 0 {name=l269 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 3680 -350 2 0 {name=l270 sig_type=std_logic lab=bup}
C {lab_pin.sym} 3720 -350 0 0 {name=l271 sig_type=std_logic lab=vss}
N 3720 -320 3720 -280 {lab=nxa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -250 0 0 {name=M67 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 -250 2 0 {name=l272 sig_type=std_logic lab=bdnb}
C {lab_pin.sym} 3720 -250 0 0 {name=l273 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3850 -350 0 0 {name=M68 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3870 -380 0 0 {name=l274 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 3830 -350 2 0 {name=l275 sig_type=std_logic lab=bdn}
C {lab_pin.sym} 3870 -350 0 0 {name=l276 sig_type=std_logic lab=vss}
N 3870 -320 3870 -280 {lab=nxb}
C {sg13g2_pr/sg13_lv_nmos.sym} 3850 -250 0 0 {name=M69 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3830 -250 2 0 {name=l277 sig_type=std_logic lab=bupb}
C {lab_pin.sym} 3870 -250 0 0 {name=l278 sig_type=std_logic lab=vss}
N 3720 -220 3720 -200 {lab=ngate}
N 3720 -200 3720 -180 {lab=ngate}
N 3720 -200 3870 -200 {lab=ngate}
N 3870 -200 3870 -220 {lab=ngate}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -150 0 0 {name=M65 l=0.5u w=128u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 -150 2 0 {name=l279 sig_type=std_logic lab=nbota}
C {lab_pin.sym} 3720 -150 0 0 {name=l280 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3720 -120 0 0 {name=l281 sig_type=std_logic lab=vss}
T {DN boost tail, about 0.3 mA} 3750 -110 0 0 0.25 0.25 {}
T {bias decoupling} 1000 550 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1100 700 0 0 {name=C8 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 670 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 730 0 0 {name=l181 sig_type=std_logic lab=pbias}
C {sg13g2_pr/cap_cmim.sym} 1300 700 0 0 {name=C9 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 670 0 0 {name=l182 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1300 730 0 0 {name=l183 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 700 0 0 {name=C10 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 670 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 730 0 0 {name=l185 sig_type=std_logic lab=vcp}
C {sg13g2_pr/cap_cmim.sym} 1700 700 0 0 {name=C11 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 670 0 0 {name=l186 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1700 730 0 0 {name=l187 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 900 0 0 {name=C16 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 870 0 0 {name=l226 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 930 0 0 {name=l227 sig_type=std_logic lab=vcpr}
C {sg13g2_pr/cap_cmim.sym} 1300 900 0 0 {name=C17 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 870 0 0 {name=l228 sig_type=std_logic lab=vcnr}
C {lab_pin.sym} 1300 930 0 0 {name=l229 sig_type=std_logic lab=vss}
T {1 pF each keeps switch kickback off the mirror and cascode gates} 1000 980 0 0 0.25 0.25 {}
