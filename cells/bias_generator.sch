v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_generator} 0 -160 0 0 0.4 0.4 {}
T {iref = Vgs(N1) / Ra. N1 sits in weak inversion, so Vgs falls with temperature and the reference} 300 -280 0 0 0.2 0.2 {}
T {falls about 23 % from 25 to 125 C at tt, against the ring and DAC, which rise at a fixed reference.} 300 -250 0 0 0.2 0.2 {}
T {The loop N1, N5, N4 and N2 holds a at Vgs(N1); Cb sets its dominant pole.} 300 -220 0 0 0.2 0.2 {}
T {Every PMOS mirror drops 50 mV across its source resistor, which steadies its ratio and leaves iref its headroom.} 300 -190 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=enable}
C {opin.sym} -160 40 0 0 {name=p2 lab=iref}
C {opin.sym} -160 80 0 0 {name=p3 lab=bias}
C {iopin.sym} -180 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -180 160 0 0 {name=p5 lab=vss}
C {nmos_lvt.sym} 100 100 0 0 {name=N1 model=nmos_lvt l=40n nfin=128 spiceprefix=}
C {lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=b}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} 120 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {reference device, 0.25 uA a fin: weak inversion for a falling Vgs} 130 140 0 0 0.15 0.15 {}
C {res.sym} 500 100 0 0 {name=Ra m=1 value="\{3619*res_scale\}"}
C {lab_pin.sym} 500 70 0 1 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 500 130 0 1 {name=l6 sig_type=std_logic lab=vss}
T {sets 63 uA at tt from Vgs(N1)} 530 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 100 0 0 {name=N5 model=nmos_lvt l=40n nfin=32 spiceprefix=}
C {lab_pin.sym} 920 70 0 1 {name=l7 sig_type=std_logic lab=pg}
C {lab_pin.sym} 880 100 0 0 {name=l8 sig_type=std_logic lab=b}
C {lab_pin.sym} 920 130 0 1 {name=l9 sig_type=std_logic lab=se}
C {lab_pin.sym} 920 100 0 1 {name=l10 sig_type=std_logic lab=vss}
T {second inverting stage, drives the mirror diode} 930 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1300 100 0 0 {name=N4 model=pmos_lvt l=40n nfin=512 spiceprefix=}
C {lab_pin.sym} 1320 70 0 1 {name=l11 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1280 100 0 0 {name=l12 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1320 130 0 1 {name=l13 sig_type=std_logic lab=sp4}
C {lab_pin.sym} 1320 100 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {mirror diode, 0.12 uA a fin, wide for matching at the small source drop} 1330 140 0 0 0.15 0.15 {}
C {res.sym} 1700 100 0 0 {name=Rp4 m=1 value="\{793.7*res_scale\}"}
C {lab_pin.sym} 1700 70 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 130 0 1 {name=l16 sig_type=std_logic lab=sp4}
T {50 mV at 63 uA} 1730 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 100 300 0 0 {name=N2 model=pmos_lvt l=40n nfin=512 spiceprefix=}
C {lab_pin.sym} 120 270 0 1 {name=l17 sig_type=std_logic lab=a}
C {lab_pin.sym} 80 300 0 0 {name=l18 sig_type=std_logic lab=pg}
C {lab_pin.sym} 120 330 0 1 {name=l19 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 120 300 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {feeds Ra, matches N4} 130 340 0 0 0.15 0.15 {}
C {res.sym} 500 300 0 0 {name=Rp2 m=1 value="\{793.7*res_scale\}"}
C {lab_pin.sym} 500 270 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 330 0 1 {name=l22 sig_type=std_logic lab=sp2}
T {matches Rp4} 530 340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 900 300 0 0 {name=N3 model=pmos_lvt l=40n nfin=256 spiceprefix=}
C {lab_pin.sym} 920 270 0 1 {name=l23 sig_type=std_logic lab=b}
C {lab_pin.sym} 880 300 0 0 {name=l24 sig_type=std_logic lab=pg}
C {lab_pin.sym} 920 330 0 1 {name=l25 sig_type=std_logic lab=sp3}
C {lab_pin.sym} 920 300 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {half the reference into N1} 930 340 0 0 0.15 0.15 {}
C {res.sym} 1300 300 0 0 {name=Rp3 m=1 value="\{1587*res_scale\}"}
C {lab_pin.sym} 1300 270 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 330 0 1 {name=l28 sig_type=std_logic lab=sp3}
T {Rp4 x 512/256} 1330 340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1700 300 0 0 {name=N6 model=pmos_lvt l=40n nfin=512 spiceprefix=}
C {lab_pin.sym} 1720 270 0 1 {name=l29 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1680 300 0 0 {name=l30 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1720 330 0 1 {name=l31 sig_type=std_logic lab=sp6}
C {lab_pin.sym} 1720 300 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {iref, 63 uA into the DAC reference diode and its 2.5 kohm, which leave it about 160 mV at ss and -40 C} 1730 340 0 0 0.15 0.15 {}
C {res.sym} 100 500 0 0 {name=Rp6 m=1 value="\{793.7*res_scale\}"}
C {lab_pin.sym} 100 470 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 530 0 1 {name=l34 sig_type=std_logic lab=sp6}
T {matches Rp4} 130 540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 500 500 0 0 {name=N7 model=pmos_lvt l=40n nfin=813 spiceprefix=}
C {lab_pin.sym} 520 470 0 1 {name=l35 sig_type=std_logic lab=bias}
C {lab_pin.sym} 480 500 0 0 {name=l36 sig_type=std_logic lab=pg}
C {lab_pin.sym} 520 530 0 1 {name=l37 sig_type=std_logic lab=sp7}
C {lab_pin.sym} 520 500 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {bias branch, 100 uA} 530 540 0 0 0.15 0.15 {}
C {res.sym} 900 500 0 0 {name=Rp7 m=1 value="\{500*res_scale\}"}
C {lab_pin.sym} 900 470 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 530 0 1 {name=l40 sig_type=std_logic lab=sp7}
T {50 mV at 100 uA} 930 540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1300 500 0 0 {name=N8 model=nmos_lvt l=80n nfin=1024 spiceprefix=}
C {lab_pin.sym} 1320 470 0 1 {name=l41 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1280 500 0 0 {name=l42 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1320 530 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 500 0 1 {name=l44 sig_type=std_logic lab=vss}
T {bias diode, matches the doubler mirror N1, low Vgs so N7 keeps its headroom} 1330 540 0 0 0.15 0.15 {}
C {capa.sym} 1700 500 0 0 {name=Cb m=1 value="\{0.5p*cap_scale\}"}
C {lab_pin.sym} 1700 470 0 1 {name=l45 sig_type=std_logic lab=b}
C {lab_pin.sym} 1700 530 0 1 {name=l46 sig_type=std_logic lab=vss}
T {dominant pole of the reference loop} 1730 540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 900 700 0 0 {name=N11 model=pmos_lvt l=20n nfin=8 spiceprefix=}
C {lab_pin.sym} 920 670 0 1 {name=l55 sig_type=std_logic lab=pg}
C {lab_pin.sym} 880 700 0 0 {name=l56 sig_type=std_logic lab=enable}
C {lab_pin.sym} 920 730 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 700 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {disable: mirror gates to vdd} 930 740 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1700 700 0 0 {name=N13 model=pmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 1720 670 0 1 {name=l63 sig_type=std_logic lab=start}
C {lab_pin.sym} 1680 700 0 0 {name=l64 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1720 730 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 700 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {start sense: lifts start once the mirror gates fall; 4 fins because pg sits 50 mV below a mirror diode, and more leak enough at 125 C to slow the start} 1730 740 0 0 0.15 0.15 {}
C {res.sym} 100 900 0 0 {name=R1 m=1 value="\{500k*res_scale\}"}
C {lab_pin.sym} 100 870 0 1 {name=l67 sig_type=std_logic lab=start}
C {lab_pin.sym} 100 930 0 1 {name=l68 sig_type=std_logic lab=vss}
T {weak pull-down: start is low while the core is off} 130 940 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 500 900 0 0 {name=N14 model=pmos_lvt l=20n nfin=6 spiceprefix=}
C {lab_pin.sym} 520 870 0 1 {name=l69 sig_type=std_logic lab=b}
C {lab_pin.sym} 480 900 0 0 {name=l70 sig_type=std_logic lab=start}
C {lab_pin.sym} 520 930 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 900 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {start-up: lifts b while start is low, 6 fins to charge the wide mirror gates within 3 ns} 530 940 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2100 700 0 0 {name=N12 model=nmos_lvt l=20n nfin=16 spiceprefix=}
C {lab_pin.sym} 2120 670 0 1 {name=l200 sig_type=std_logic lab=se}
C {lab_pin.sym} 2080 700 0 0 {name=l201 sig_type=std_logic lab=enable}
C {lab_pin.sym} 2120 730 0 1 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 700 0 1 {name=l203 sig_type=std_logic lab=vss}
T {disable: opens the loop, so no current flows against N11} 2130 740 0 0 0.15 0.15 {}
