v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_stage} 0 -160 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {opin.sym} -160 80 0 0 {name=p3 lab=outp}
C {opin.sym} -160 120 0 0 {name=p4 lab=outn}
C {opin.sym} -160 160 0 0 {name=p5 lab=cs}
C {ipin.sym} -200 200 0 0 {name=p6 lab=tail}
C {iopin.sym} -180 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -180 280 0 0 {name=p8 lab=vss}
C {nmos_lvt.sym} 100 100 0 0 {name=N1 model=nmos_lvt l=40n nfin=1024 spiceprefix=}
C {lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=outn}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 120 130 0 1 {name=l3 sig_type=std_logic lab=cs}
C {lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {pair: offset, and cs above 0.2 V at top band} 130 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 500 100 0 0 {name=N2 model=nmos_lvt l=40n nfin=1024 spiceprefix=}
C {lab_pin.sym} 520 70 0 1 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 100 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 520 130 0 1 {name=l7 sig_type=std_logic lab=cs}
C {lab_pin.sym} 520 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {pair: offset, and cs above 0.2 V at top band} 530 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 900 100 0 0 {name=N3 model=pmos_lvt l=40n nfin=480 spiceprefix=}
C {lab_pin.sym} 920 70 0 1 {name=l9 sig_type=std_logic lab=outn}
C {lab_pin.sym} 880 100 0 0 {name=l10 sig_type=std_logic lab=outn}
C {lab_pin.sym} 920 130 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {diode load, 480 fins: swing and delay track the tail; the swing puts 2.38 mA at 8.0 GHz at ss for the jitter row, and 464 fins took the doubler tail below 50 mV at ss cold} 930 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1300 100 0 0 {name=N4 model=pmos_lvt l=40n nfin=480 spiceprefix=}
C {lab_pin.sym} 1320 70 0 1 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1280 100 0 0 {name=l14 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1320 130 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 100 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {diode load, matches N3} 1330 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 100 300 0 0 {name=N5 model=pmos_lvt l=40n nfin=768 spiceprefix=}
C {lab_pin.sym} 120 270 0 1 {name=l17 sig_type=std_logic lab=outn}
C {lab_pin.sym} 80 300 0 0 {name=l18 sig_type=std_logic lab=outp}
C {lab_pin.sym} 120 330 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 300 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {cross pair above the load: hysteresis for two stages} 130 340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 500 300 0 0 {name=N6 model=pmos_lvt l=40n nfin=768 spiceprefix=}
C {lab_pin.sym} 520 270 0 1 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 300 0 0 {name=l22 sig_type=std_logic lab=outn}
C {lab_pin.sym} 520 330 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 300 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {cross pair above the load: hysteresis for two stages} 530 340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 300 0 0 {name=N7 model=nmos_lvt l=40n nfin=1024 spiceprefix=}
C {lab_pin.sym} 920 270 0 1 {name=l25 sig_type=std_logic lab=cs}
C {lab_pin.sym} 880 300 0 0 {name=l26 sig_type=std_logic lab=tail}
C {lab_pin.sym} 920 330 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l28 sig_type=std_logic lab=vss}
T {tail: 8x the DAC diode, long for flicker} 930 340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1300 300 0 0 {name=N8 model=nmos_lvt l=40n nfin=14336 spiceprefix=}
C {lab_pin.sym} 1320 270 0 1 {name=l29 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1280 300 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 330 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 300 0 1 {name=l32 sig_type=std_logic lab=vss}
T {stage capacitor: drain of an off device, 0.011 fF a fin within 6 % at every corner, free of the passive spread} 1330 340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1700 300 0 0 {name=N9 model=nmos_lvt l=40n nfin=14336 spiceprefix=}
C {lab_pin.sym} 1720 270 0 1 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1680 300 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 330 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 300 0 1 {name=l36 sig_type=std_logic lab=vss}
T {stage capacitor, matches N8} 1730 340 0 0 0.15 0.15 {}
