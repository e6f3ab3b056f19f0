v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_generator} 0 -160 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=enable}
C {opin.sym} -160 40 0 0 {name=p2 lab=iref}
C {opin.sym} -160 80 0 0 {name=p3 lab=bias}
C {iopin.sym} -180 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -180 160 0 0 {name=p5 lab=vss}
C {nmos_lvt.sym} 100 100 0 0 {name=N1 model=nmos_lvt l=40n nfin=32 spiceprefix=}
C {lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=ng}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=ng}
C {lab_pin.sym} 120 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {core diode, 2 uA a fin} 130 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 500 100 0 0 {name=N2 model=nmos_lvt l=40n nfin=256 spiceprefix=}
C {lab_pin.sym} 520 70 0 1 {name=l5 sig_type=std_logic lab=pg}
C {lab_pin.sym} 480 100 0 0 {name=l6 sig_type=std_logic lab=ng}
C {lab_pin.sym} 520 130 0 1 {name=l7 sig_type=std_logic lab=source}
C {lab_pin.sym} 520 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {8x core: ln 8 across the resistor} 530 140 0 0 0.15 0.15 {}
C {res.sym} 900 100 0 0 {name=R1 m=1 value="\{1236*res_scale\}"}
C {lab_pin.sym} 900 70 0 1 {name=l9 sig_type=std_logic lab=source}
C {lab_pin.sym} 900 130 0 1 {name=l10 sig_type=std_logic lab=vss}
T {sets 63 uA at tt, rising with temperature} 930 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1300 100 0 0 {name=N3 model=pmos_lvt l=40n nfin=128 spiceprefix=}
C {lab_pin.sym} 1320 70 0 1 {name=l11 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1280 100 0 0 {name=l12 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1320 130 0 1 {name=l13 sig_type=std_logic lab=sp3}
C {lab_pin.sym} 1320 100 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {core mirror, 0.5 uA a fin over 150 mV of degeneration} 1330 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1700 100 0 0 {name=N4 model=pmos_lvt l=40n nfin=128 spiceprefix=}
C {lab_pin.sym} 1720 70 0 1 {name=l15 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1680 100 0 0 {name=l16 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1720 130 0 1 {name=l17 sig_type=std_logic lab=sp4}
C {lab_pin.sym} 1720 100 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {core mirror diode, matches N3} 1730 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 100 300 0 0 {name=N5 model=pmos_lvt l=40n nfin=128 spiceprefix=}
C {lab_pin.sym} 120 270 0 1 {name=l19 sig_type=std_logic lab=iref}
C {lab_pin.sym} 80 300 0 0 {name=l20 sig_type=std_logic lab=pg}
C {lab_pin.sym} 120 330 0 1 {name=l21 sig_type=std_logic lab=sp5}
C {lab_pin.sym} 120 300 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {iref, 1x core, 63 uA into the DAC reference diode} 130 340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 500 300 0 0 {name=N6 model=pmos_lvt l=40n nfin=200 spiceprefix=}
C {lab_pin.sym} 520 270 0 1 {name=l23 sig_type=std_logic lab=bias}
C {lab_pin.sym} 480 300 0 0 {name=l24 sig_type=std_logic lab=pg}
C {lab_pin.sym} 520 330 0 1 {name=l25 sig_type=std_logic lab=sp6}
C {lab_pin.sym} 520 300 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {bias branch, 200/128 of the core} 530 340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 300 0 0 {name=N7 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 920 270 0 1 {name=l27 sig_type=std_logic lab=bias}
C {lab_pin.sym} 880 300 0 0 {name=l28 sig_type=std_logic lab=bias}
C {lab_pin.sym} 920 330 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l30 sig_type=std_logic lab=vss}
T {bias diode: 100 uA at typical} 930 340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1300 300 0 0 {name=N8 model=pmos_lvt l=20n nfin=8 spiceprefix=}
C {lab_pin.sym} 1320 270 0 1 {name=l31 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1280 300 0 0 {name=l32 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1320 330 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 300 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {disable: mirror gates to vdd} 1330 340 0 0 0.15 0.15 {}
C {res.sym} 1700 300 0 0 {name=R2 m=1 value="\{500k*res_scale\}"}
C {lab_pin.sym} 1700 270 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 330 0 1 {name=l36 sig_type=std_logic lab=start}
T {weak pull-up, 1.4 uA at most} 1730 340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 100 500 0 0 {name=N9 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 120 470 0 1 {name=l37 sig_type=std_logic lab=start}
C {lab_pin.sym} 80 500 0 0 {name=l38 sig_type=std_logic lab=ng}
C {lab_pin.sym} 120 530 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 500 0 1 {name=l40 sig_type=std_logic lab=vss}
T {clears start once the core runs} 130 540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 500 500 0 0 {name=N10 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 520 470 0 1 {name=l41 sig_type=std_logic lab=pg}
C {lab_pin.sym} 480 500 0 0 {name=l42 sig_type=std_logic lab=start}
C {lab_pin.sym} 520 530 0 1 {name=l43 sig_type=std_logic lab=kick}
C {lab_pin.sym} 520 500 0 1 {name=l44 sig_type=std_logic lab=vss}
T {start-up injection, 4 fins with N11, at which every corner's operating point converges} 530 540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 500 0 0 {name=N11 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 920 470 0 1 {name=l45 sig_type=std_logic lab=kick}
C {lab_pin.sym} 880 500 0 0 {name=l46 sig_type=std_logic lab=enable}
C {lab_pin.sym} 920 530 0 1 {name=l47 sig_type=std_logic lab=ng}
C {lab_pin.sym} 920 500 0 1 {name=l48 sig_type=std_logic lab=vss}
T {no injection while disabled} 930 540 0 0 0.15 0.15 {}
C {res.sym} 100 700 0 0 {name=Rp3 m=1 value="\{2.4k*res_scale\}"}
C {lab_pin.sym} 100 670 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 730 0 1 {name=l61 sig_type=std_logic lab=sp3}
T {150 mV at 63 uA, so a threshold offset moves the mirror little} 130 740 0 0 0.15 0.15 {}
C {res.sym} 500 700 0 0 {name=Rp4 m=1 value="\{2.4k*res_scale\}"}
C {lab_pin.sym} 500 670 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 730 0 1 {name=l63 sig_type=std_logic lab=sp4}
T {matches Rp3} 530 740 0 0 0.15 0.15 {}
C {res.sym} 900 700 0 0 {name=Rp5 m=1 value="\{2.4k*res_scale\}"}
C {lab_pin.sym} 900 670 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 730 0 1 {name=l65 sig_type=std_logic lab=sp5}
T {matches Rp4} 930 740 0 0 0.15 0.15 {}
C {res.sym} 1300 700 0 0 {name=Rp6 m=1 value="\{1536*res_scale\}"}
C {lab_pin.sym} 1300 670 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 730 0 1 {name=l67 sig_type=std_logic lab=sp6}
T {Rp4 x 128/200} 1330 740 0 0 0.15 0.15 {}
