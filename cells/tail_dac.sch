v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail_dac} 0 -160 0 0 0.4 0.4 {}
T {Levels step 11.7 % in fins but about 11 % in current, because pband falls 50 mV} 300 -100 0 0 0.2 0.2 {}
T {from band 0 to band 15 and the subthreshold units lose current to drain-induced} 300 -70 0 0 0.2 0.2 {}
T {barrier lowering. Levels and the main copy were set from the oscillator bench.} 300 -40 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=band3}
C {ipin.sym} -200 40 0 0 {name=p2 lab=band2}
C {ipin.sym} -200 80 0 0 {name=p3 lab=band1}
C {ipin.sym} -200 120 0 0 {name=p4 lab=band0}
C {ipin.sym} -200 160 0 0 {name=p5 lab=fine6}
C {ipin.sym} -200 200 0 0 {name=p6 lab=fine5}
C {ipin.sym} -200 240 0 0 {name=p7 lab=fine4}
C {ipin.sym} -200 280 0 0 {name=p8 lab=fine3}
C {ipin.sym} -200 320 0 0 {name=p9 lab=fine2}
C {ipin.sym} -200 360 0 0 {name=p10 lab=fine1}
C {ipin.sym} -200 400 0 0 {name=p11 lab=fine0}
C {ipin.sym} -200 440 0 0 {name=p12 lab=iref}
C {opin.sym} -160 480 0 0 {name=p13 lab=tail}
C {iopin.sym} -180 520 0 0 {name=p14 lab=vdd}
C {iopin.sym} -180 560 0 0 {name=p15 lab=vss}
C {nmos_lvt.sym} 100 100 0 0 {name=Nref model=nmos_lvt l=40n nfin=164 spiceprefix=}
C {lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 120 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {reference diode: band 0 at 1.6 GHz ring, typical} 130 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 500 100 0 0 {name=Nbase model=nmos_lvt l=40n nfin=128 spiceprefix=}
C {lab_pin.sym} 520 70 0 1 {name=l5 sig_type=std_logic lab=pband}
C {lab_pin.sym} 480 100 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 520 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {band 0 level} 530 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 100 0 0 {name=Nunit1 model=nmos_lvt l=40n nfin=15 spiceprefix=}
C {lab_pin.sym} 920 70 0 1 {name=l9 sig_type=std_logic lab=u1}
C {lab_pin.sym} 880 100 0 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} 920 130 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {unit 1: 128 x 1.117^1 less the level below} 930 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1300 100 0 0 {name=Nunit2 model=nmos_lvt l=40n nfin=17 spiceprefix=}
C {lab_pin.sym} 1320 70 0 1 {name=l13 sig_type=std_logic lab=u2}
C {lab_pin.sym} 1280 100 0 0 {name=l14 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1320 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {unit 2: 128 x 1.117^2 less the level below} 1330 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1700 100 0 0 {name=Nunit3 model=nmos_lvt l=40n nfin=18 spiceprefix=}
C {lab_pin.sym} 1720 70 0 1 {name=l17 sig_type=std_logic lab=u3}
C {lab_pin.sym} 1680 100 0 0 {name=l18 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1720 130 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {unit 3: 128 x 1.117^3 less the level below} 1730 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2100 100 0 0 {name=Nunit4 model=nmos_lvt l=40n nfin=21 spiceprefix=}
C {lab_pin.sym} 2120 70 0 1 {name=l21 sig_type=std_logic lab=u4}
C {lab_pin.sym} 2080 100 0 0 {name=l22 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2120 130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {unit 4: 128 x 1.117^4 less the level below} 2130 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2500 100 0 0 {name=Nunit5 model=nmos_lvt l=40n nfin=24 spiceprefix=}
C {lab_pin.sym} 2520 70 0 1 {name=l25 sig_type=std_logic lab=u5}
C {lab_pin.sym} 2480 100 0 0 {name=l26 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2520 130 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 100 0 1 {name=l28 sig_type=std_logic lab=vss}
T {unit 5: 128 x 1.117^5 less the level below} 2530 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2900 100 0 0 {name=Nunit6 model=nmos_lvt l=40n nfin=26 spiceprefix=}
C {lab_pin.sym} 2920 70 0 1 {name=l29 sig_type=std_logic lab=u6}
C {lab_pin.sym} 2880 100 0 0 {name=l30 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2920 130 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 100 0 1 {name=l32 sig_type=std_logic lab=vss}
T {unit 6: 128 x 1.117^6 less the level below} 2930 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 100 300 0 0 {name=Nunit7 model=nmos_lvt l=40n nfin=29 spiceprefix=}
C {lab_pin.sym} 120 270 0 1 {name=l33 sig_type=std_logic lab=u7}
C {lab_pin.sym} 80 300 0 0 {name=l34 sig_type=std_logic lab=iref}
C {lab_pin.sym} 120 330 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 300 0 1 {name=l36 sig_type=std_logic lab=vss}
T {unit 7: 128 x 1.117^7 less the level below} 130 340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 500 300 0 0 {name=Nunit8 model=nmos_lvt l=40n nfin=32 spiceprefix=}
C {lab_pin.sym} 520 270 0 1 {name=l37 sig_type=std_logic lab=c3}
C {lab_pin.sym} 480 300 0 0 {name=l38 sig_type=std_logic lab=iref}
C {lab_pin.sym} 520 330 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 300 0 1 {name=l40 sig_type=std_logic lab=vss}
T {unit 8: 128 x 1.117^8 less the level below} 530 340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 300 0 0 {name=Nunit9 model=nmos_lvt l=40n nfin=36 spiceprefix=}
C {lab_pin.sym} 920 270 0 1 {name=l41 sig_type=std_logic lab=u9}
C {lab_pin.sym} 880 300 0 0 {name=l42 sig_type=std_logic lab=iref}
C {lab_pin.sym} 920 330 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l44 sig_type=std_logic lab=vss}
T {unit 9: 128 x 1.117^9 less the level below} 930 340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1300 300 0 0 {name=Nunit10 model=nmos_lvt l=40n nfin=41 spiceprefix=}
C {lab_pin.sym} 1320 270 0 1 {name=l45 sig_type=std_logic lab=u10}
C {lab_pin.sym} 1280 300 0 0 {name=l46 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1320 330 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 300 0 1 {name=l48 sig_type=std_logic lab=vss}
T {unit 10: 128 x 1.117^10 less the level below} 1330 340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1700 300 0 0 {name=Nunit11 model=nmos_lvt l=40n nfin=45 spiceprefix=}
C {lab_pin.sym} 1720 270 0 1 {name=l49 sig_type=std_logic lab=u11}
C {lab_pin.sym} 1680 300 0 0 {name=l50 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1720 330 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 300 0 1 {name=l52 sig_type=std_logic lab=vss}
T {unit 11: 128 x 1.117^11 less the level below} 1730 340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2100 300 0 0 {name=Nunit12 model=nmos_lvt l=40n nfin=51 spiceprefix=}
C {lab_pin.sym} 2120 270 0 1 {name=l53 sig_type=std_logic lab=c32}
C {lab_pin.sym} 2080 300 0 0 {name=l54 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2120 330 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 300 0 1 {name=l56 sig_type=std_logic lab=vss}
T {unit 12: 128 x 1.117^12 less the level below} 2130 340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2500 300 0 0 {name=Nunit13 model=nmos_lvt l=40n nfin=56 spiceprefix=}
C {lab_pin.sym} 2520 270 0 1 {name=l57 sig_type=std_logic lab=u13}
C {lab_pin.sym} 2480 300 0 0 {name=l58 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2520 330 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 300 0 1 {name=l60 sig_type=std_logic lab=vss}
T {unit 13: 128 x 1.117^13 less the level below} 2530 340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2900 300 0 0 {name=Nunit14 model=nmos_lvt l=40n nfin=63 spiceprefix=}
C {lab_pin.sym} 2920 270 0 1 {name=l61 sig_type=std_logic lab=c321}
C {lab_pin.sym} 2880 300 0 0 {name=l62 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2920 330 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 300 0 1 {name=l64 sig_type=std_logic lab=vss}
T {unit 14: 128 x 1.117^14 less the level below} 2930 340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 100 500 0 0 {name=Nunit15 model=nmos_lvt l=40n nfin=71 spiceprefix=}
C {lab_pin.sym} 120 470 0 1 {name=l65 sig_type=std_logic lab=u15}
C {lab_pin.sym} 80 500 0 0 {name=l66 sig_type=std_logic lab=iref}
C {lab_pin.sym} 120 530 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 500 0 1 {name=l68 sig_type=std_logic lab=vss}
T {unit 15: 128 x 1.117^15 less the level below} 130 540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 500 500 0 0 {name=Nswitch1 model=nmos_lvt l=20n nfin=8 spiceprefix=}
C {lab_pin.sym} 520 470 0 1 {name=l69 sig_type=std_logic lab=pband}
C {lab_pin.sym} 480 500 0 0 {name=l70 sig_type=std_logic lab=band3}
C {lab_pin.sym} 520 530 0 1 {name=l71 sig_type=std_logic lab=c3}
C {lab_pin.sym} 520 500 0 1 {name=l72 sig_type=std_logic lab=vss}
T {switch on the shared path of units 8 to 15} 530 540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 500 0 0 {name=Nswitch2 model=nmos_lvt l=20n nfin=8 spiceprefix=}
C {lab_pin.sym} 920 470 0 1 {name=l73 sig_type=std_logic lab=c3}
C {lab_pin.sym} 880 500 0 0 {name=l74 sig_type=std_logic lab=band2}
C {lab_pin.sym} 920 530 0 1 {name=l75 sig_type=std_logic lab=c32}
C {lab_pin.sym} 920 500 0 1 {name=l76 sig_type=std_logic lab=vss}
T {switch on the shared path of units 8 to 15} 930 540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1300 500 0 0 {name=Nswitch3 model=nmos_lvt l=20n nfin=8 spiceprefix=}
C {lab_pin.sym} 1320 470 0 1 {name=l77 sig_type=std_logic lab=c32}
C {lab_pin.sym} 1280 500 0 0 {name=l78 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1320 530 0 1 {name=l79 sig_type=std_logic lab=c321}
C {lab_pin.sym} 1320 500 0 1 {name=l80 sig_type=std_logic lab=vss}
T {switch on the shared path of units 8 to 15} 1330 540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1700 500 0 0 {name=Nswitch4 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 1720 470 0 1 {name=l81 sig_type=std_logic lab=c321}
C {lab_pin.sym} 1680 500 0 0 {name=l82 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1720 530 0 1 {name=l83 sig_type=std_logic lab=u15}
C {lab_pin.sym} 1720 500 0 1 {name=l84 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 1730 540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2100 500 0 0 {name=Nswitch5 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 2120 470 0 1 {name=l85 sig_type=std_logic lab=c32}
C {lab_pin.sym} 2080 500 0 0 {name=l86 sig_type=std_logic lab=band1}
C {lab_pin.sym} 2120 530 0 1 {name=l87 sig_type=std_logic lab=u13}
C {lab_pin.sym} 2120 500 0 1 {name=l88 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 2130 540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2500 500 0 0 {name=Nswitch6 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 2520 470 0 1 {name=l89 sig_type=std_logic lab=c32}
C {lab_pin.sym} 2480 500 0 0 {name=l90 sig_type=std_logic lab=band0}
C {lab_pin.sym} 2520 530 0 1 {name=l91 sig_type=std_logic lab=u13}
C {lab_pin.sym} 2520 500 0 1 {name=l92 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 2530 540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2900 500 0 0 {name=Nswitch7 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 2920 470 0 1 {name=l93 sig_type=std_logic lab=c3}
C {lab_pin.sym} 2880 500 0 0 {name=l94 sig_type=std_logic lab=band2}
C {lab_pin.sym} 2920 530 0 1 {name=l95 sig_type=std_logic lab=u11}
C {lab_pin.sym} 2920 500 0 1 {name=l96 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 2930 540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 100 700 0 0 {name=Nswitch8 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 120 670 0 1 {name=l97 sig_type=std_logic lab=c3}
C {lab_pin.sym} 80 700 0 0 {name=l98 sig_type=std_logic lab=band0}
C {lab_pin.sym} 120 730 0 1 {name=l99 sig_type=std_logic lab=m11}
C {lab_pin.sym} 120 700 0 1 {name=l100 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 130 740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 500 700 0 0 {name=Nswitch9 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 520 670 0 1 {name=l101 sig_type=std_logic lab=m11}
C {lab_pin.sym} 480 700 0 0 {name=l102 sig_type=std_logic lab=band1}
C {lab_pin.sym} 520 730 0 1 {name=l103 sig_type=std_logic lab=u11}
C {lab_pin.sym} 520 700 0 1 {name=l104 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 530 740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 700 0 0 {name=Nswitch10 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 920 670 0 1 {name=l105 sig_type=std_logic lab=c3}
C {lab_pin.sym} 880 700 0 0 {name=l106 sig_type=std_logic lab=band2}
C {lab_pin.sym} 920 730 0 1 {name=l107 sig_type=std_logic lab=u10}
C {lab_pin.sym} 920 700 0 1 {name=l108 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 930 740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1300 700 0 0 {name=Nswitch11 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 1320 670 0 1 {name=l109 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1280 700 0 0 {name=l110 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1320 730 0 1 {name=l111 sig_type=std_logic lab=u10}
C {lab_pin.sym} 1320 700 0 1 {name=l112 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 1330 740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1700 700 0 0 {name=Nswitch12 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 1720 670 0 1 {name=l113 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1680 700 0 0 {name=l114 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1720 730 0 1 {name=l115 sig_type=std_logic lab=u9}
C {lab_pin.sym} 1720 700 0 1 {name=l116 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 1730 740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2100 700 0 0 {name=Nswitch13 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 2120 670 0 1 {name=l117 sig_type=std_logic lab=c3}
C {lab_pin.sym} 2080 700 0 0 {name=l118 sig_type=std_logic lab=band1}
C {lab_pin.sym} 2120 730 0 1 {name=l119 sig_type=std_logic lab=u9}
C {lab_pin.sym} 2120 700 0 1 {name=l120 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 2130 740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2500 700 0 0 {name=Nswitch14 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 2520 670 0 1 {name=l121 sig_type=std_logic lab=c3}
C {lab_pin.sym} 2480 700 0 0 {name=l122 sig_type=std_logic lab=band0}
C {lab_pin.sym} 2520 730 0 1 {name=l123 sig_type=std_logic lab=u9}
C {lab_pin.sym} 2520 700 0 1 {name=l124 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 2530 740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2900 700 0 0 {name=Nswitch15 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 2920 670 0 1 {name=l125 sig_type=std_logic lab=pband}
C {lab_pin.sym} 2880 700 0 0 {name=l126 sig_type=std_logic lab=band3}
C {lab_pin.sym} 2920 730 0 1 {name=l127 sig_type=std_logic lab=u7}
C {lab_pin.sym} 2920 700 0 1 {name=l128 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 2930 740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 100 900 0 0 {name=Nswitch16 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 120 870 0 1 {name=l129 sig_type=std_logic lab=pband}
C {lab_pin.sym} 80 900 0 0 {name=l130 sig_type=std_logic lab=band0}
C {lab_pin.sym} 120 930 0 1 {name=l131 sig_type=std_logic lab=m7b}
C {lab_pin.sym} 120 900 0 1 {name=l132 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 130 940 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 500 900 0 0 {name=Nswitch17 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 520 870 0 1 {name=l133 sig_type=std_logic lab=m7b}
C {lab_pin.sym} 480 900 0 0 {name=l134 sig_type=std_logic lab=band1}
C {lab_pin.sym} 520 930 0 1 {name=l135 sig_type=std_logic lab=m7a}
C {lab_pin.sym} 520 900 0 1 {name=l136 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 530 940 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 900 0 0 {name=Nswitch18 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 920 870 0 1 {name=l137 sig_type=std_logic lab=m7a}
C {lab_pin.sym} 880 900 0 0 {name=l138 sig_type=std_logic lab=band2}
C {lab_pin.sym} 920 930 0 1 {name=l139 sig_type=std_logic lab=u7}
C {lab_pin.sym} 920 900 0 1 {name=l140 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 930 940 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1300 900 0 0 {name=Nswitch19 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 1320 870 0 1 {name=l141 sig_type=std_logic lab=pband}
C {lab_pin.sym} 1280 900 0 0 {name=l142 sig_type=std_logic lab=band3}
C {lab_pin.sym} 1320 930 0 1 {name=l143 sig_type=std_logic lab=u6}
C {lab_pin.sym} 1320 900 0 1 {name=l144 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 1330 940 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1700 900 0 0 {name=Nswitch20 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 1720 870 0 1 {name=l145 sig_type=std_logic lab=pband}
C {lab_pin.sym} 1680 900 0 0 {name=l146 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1720 930 0 1 {name=l147 sig_type=std_logic lab=m6}
C {lab_pin.sym} 1720 900 0 1 {name=l148 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 1730 940 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2100 900 0 0 {name=Nswitch21 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 2120 870 0 1 {name=l149 sig_type=std_logic lab=m6}
C {lab_pin.sym} 2080 900 0 0 {name=l150 sig_type=std_logic lab=band2}
C {lab_pin.sym} 2120 930 0 1 {name=l151 sig_type=std_logic lab=u6}
C {lab_pin.sym} 2120 900 0 1 {name=l152 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 2130 940 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2500 900 0 0 {name=Nswitch22 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 2520 870 0 1 {name=l153 sig_type=std_logic lab=pband}
C {lab_pin.sym} 2480 900 0 0 {name=l154 sig_type=std_logic lab=band3}
C {lab_pin.sym} 2520 930 0 1 {name=l155 sig_type=std_logic lab=u5}
C {lab_pin.sym} 2520 900 0 1 {name=l156 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 2530 940 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2900 900 0 0 {name=Nswitch23 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 2920 870 0 1 {name=l157 sig_type=std_logic lab=pband}
C {lab_pin.sym} 2880 900 0 0 {name=l158 sig_type=std_logic lab=band1}
C {lab_pin.sym} 2920 930 0 1 {name=l159 sig_type=std_logic lab=m5}
C {lab_pin.sym} 2920 900 0 1 {name=l160 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 2930 940 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 100 1100 0 0 {name=Nswitch24 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 120 1070 0 1 {name=l161 sig_type=std_logic lab=pband}
C {lab_pin.sym} 80 1100 0 0 {name=l162 sig_type=std_logic lab=band0}
C {lab_pin.sym} 120 1130 0 1 {name=l163 sig_type=std_logic lab=m5}
C {lab_pin.sym} 120 1100 0 1 {name=l164 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 130 1140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 500 1100 0 0 {name=Nswitch25 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 520 1070 0 1 {name=l165 sig_type=std_logic lab=m5}
C {lab_pin.sym} 480 1100 0 0 {name=l166 sig_type=std_logic lab=band2}
C {lab_pin.sym} 520 1130 0 1 {name=l167 sig_type=std_logic lab=u5}
C {lab_pin.sym} 520 1100 0 1 {name=l168 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 530 1140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 1100 0 0 {name=Nswitch26 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 920 1070 0 1 {name=l169 sig_type=std_logic lab=pband}
C {lab_pin.sym} 880 1100 0 0 {name=l170 sig_type=std_logic lab=band3}
C {lab_pin.sym} 920 1130 0 1 {name=l171 sig_type=std_logic lab=u4}
C {lab_pin.sym} 920 1100 0 1 {name=l172 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 930 1140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1300 1100 0 0 {name=Nswitch27 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 1320 1070 0 1 {name=l173 sig_type=std_logic lab=pband}
C {lab_pin.sym} 1280 1100 0 0 {name=l174 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1320 1130 0 1 {name=l175 sig_type=std_logic lab=u4}
C {lab_pin.sym} 1320 1100 0 1 {name=l176 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 1330 1140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1700 1100 0 0 {name=Nswitch28 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 1720 1070 0 1 {name=l177 sig_type=std_logic lab=pband}
C {lab_pin.sym} 1680 1100 0 0 {name=l178 sig_type=std_logic lab=band3}
C {lab_pin.sym} 1720 1130 0 1 {name=l179 sig_type=std_logic lab=u3}
C {lab_pin.sym} 1720 1100 0 1 {name=l180 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 1730 1140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2100 1100 0 0 {name=Nswitch29 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 2120 1070 0 1 {name=l181 sig_type=std_logic lab=pband}
C {lab_pin.sym} 2080 1100 0 0 {name=l182 sig_type=std_logic lab=band2}
C {lab_pin.sym} 2120 1130 0 1 {name=l183 sig_type=std_logic lab=u3}
C {lab_pin.sym} 2120 1100 0 1 {name=l184 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 2130 1140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2500 1100 0 0 {name=Nswitch30 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 2520 1070 0 1 {name=l185 sig_type=std_logic lab=pband}
C {lab_pin.sym} 2480 1100 0 0 {name=l186 sig_type=std_logic lab=band0}
C {lab_pin.sym} 2520 1130 0 1 {name=l187 sig_type=std_logic lab=m3}
C {lab_pin.sym} 2520 1100 0 1 {name=l188 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 2530 1140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2900 1100 0 0 {name=Nswitch31 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 2920 1070 0 1 {name=l189 sig_type=std_logic lab=m3}
C {lab_pin.sym} 2880 1100 0 0 {name=l190 sig_type=std_logic lab=band1}
C {lab_pin.sym} 2920 1130 0 1 {name=l191 sig_type=std_logic lab=u3}
C {lab_pin.sym} 2920 1100 0 1 {name=l192 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 2930 1140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 100 1300 0 0 {name=Nswitch32 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 120 1270 0 1 {name=l193 sig_type=std_logic lab=pband}
C {lab_pin.sym} 80 1300 0 0 {name=l194 sig_type=std_logic lab=band3}
C {lab_pin.sym} 120 1330 0 1 {name=l195 sig_type=std_logic lab=u2}
C {lab_pin.sym} 120 1300 0 1 {name=l196 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 130 1340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 500 1300 0 0 {name=Nswitch33 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 520 1270 0 1 {name=l197 sig_type=std_logic lab=pband}
C {lab_pin.sym} 480 1300 0 0 {name=l198 sig_type=std_logic lab=band2}
C {lab_pin.sym} 520 1330 0 1 {name=l199 sig_type=std_logic lab=u2}
C {lab_pin.sym} 520 1300 0 1 {name=l200 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 530 1340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 1300 0 0 {name=Nswitch34 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 920 1270 0 1 {name=l201 sig_type=std_logic lab=pband}
C {lab_pin.sym} 880 1300 0 0 {name=l202 sig_type=std_logic lab=band1}
C {lab_pin.sym} 920 1330 0 1 {name=l203 sig_type=std_logic lab=u2}
C {lab_pin.sym} 920 1300 0 1 {name=l204 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 930 1340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1300 1300 0 0 {name=Nswitch35 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 1320 1270 0 1 {name=l205 sig_type=std_logic lab=pband}
C {lab_pin.sym} 1280 1300 0 0 {name=l206 sig_type=std_logic lab=band3}
C {lab_pin.sym} 1320 1330 0 1 {name=l207 sig_type=std_logic lab=u1}
C {lab_pin.sym} 1320 1300 0 1 {name=l208 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 1330 1340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1700 1300 0 0 {name=Nswitch36 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 1720 1270 0 1 {name=l209 sig_type=std_logic lab=pband}
C {lab_pin.sym} 1680 1300 0 0 {name=l210 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1720 1330 0 1 {name=l211 sig_type=std_logic lab=u1}
C {lab_pin.sym} 1720 1300 0 1 {name=l212 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 1730 1340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2100 1300 0 0 {name=Nswitch37 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 2120 1270 0 1 {name=l213 sig_type=std_logic lab=pband}
C {lab_pin.sym} 2080 1300 0 0 {name=l214 sig_type=std_logic lab=band1}
C {lab_pin.sym} 2120 1330 0 1 {name=l215 sig_type=std_logic lab=u1}
C {lab_pin.sym} 2120 1300 0 1 {name=l216 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 2130 1340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2500 1300 0 0 {name=Nswitch38 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 2520 1270 0 1 {name=l217 sig_type=std_logic lab=pband}
C {lab_pin.sym} 2480 1300 0 0 {name=l218 sig_type=std_logic lab=band0}
C {lab_pin.sym} 2520 1330 0 1 {name=l219 sig_type=std_logic lab=u1}
C {lab_pin.sym} 2520 1300 0 1 {name=l220 sig_type=std_logic lab=vss}
T {switch of one thermometer unit} 2530 1340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2900 1300 0 0 {name=Nband model=pmos_lvt l=40n nfin=128 spiceprefix=}
C {lab_pin.sym} 2920 1270 0 1 {name=l221 sig_type=std_logic lab=pband}
C {lab_pin.sym} 2880 1300 0 0 {name=l222 sig_type=std_logic lab=pband}
C {lab_pin.sym} 2920 1330 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 1300 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {band diode} 2930 1340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 100 1500 0 0 {name=Nmain model=pmos_lvt l=40n nfin=743 spiceprefix=}
C {lab_pin.sym} 120 1470 0 1 {name=l225 sig_type=std_logic lab=sum}
C {lab_pin.sym} 80 1500 0 0 {name=l226 sig_type=std_logic lab=pband}
C {lab_pin.sym} 120 1530 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1500 0 1 {name=l228 sig_type=std_logic lab=vdd}
T {main copy: 127 / 743 gives 1.5 band spacings} 130 1540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 500 1500 0 0 {name=Nfine0 model=pmos_lvt l=40n nfin=1 spiceprefix=}
C {lab_pin.sym} 520 1470 0 1 {name=l229 sig_type=std_logic lab=f0}
C {lab_pin.sym} 480 1500 0 0 {name=l230 sig_type=std_logic lab=pband}
C {lab_pin.sym} 520 1530 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1500 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {fine bit 0: 1 / 743 of the band} 530 1540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 1500 0 0 {name=Nfineswitch0 model=nmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 920 1470 0 1 {name=l233 sig_type=std_logic lab=f0}
C {lab_pin.sym} 880 1500 0 0 {name=l234 sig_type=std_logic lab=fine0}
C {lab_pin.sym} 920 1530 0 1 {name=l235 sig_type=std_logic lab=sum}
C {lab_pin.sym} 920 1500 0 1 {name=l236 sig_type=std_logic lab=vss}
T {fine bit 0 switch} 930 1540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1300 1500 0 0 {name=Nfine1 model=pmos_lvt l=40n nfin=2 spiceprefix=}
C {lab_pin.sym} 1320 1470 0 1 {name=l237 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1280 1500 0 0 {name=l238 sig_type=std_logic lab=pband}
C {lab_pin.sym} 1320 1530 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 1500 0 1 {name=l240 sig_type=std_logic lab=vdd}
T {fine bit 1: 2 / 743 of the band} 1330 1540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1700 1500 0 0 {name=Nfineswitch1 model=nmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 1720 1470 0 1 {name=l241 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1680 1500 0 0 {name=l242 sig_type=std_logic lab=fine1}
C {lab_pin.sym} 1720 1530 0 1 {name=l243 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1720 1500 0 1 {name=l244 sig_type=std_logic lab=vss}
T {fine bit 1 switch} 1730 1540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2100 1500 0 0 {name=Nfine2 model=pmos_lvt l=40n nfin=4 spiceprefix=}
C {lab_pin.sym} 2120 1470 0 1 {name=l245 sig_type=std_logic lab=f2}
C {lab_pin.sym} 2080 1500 0 0 {name=l246 sig_type=std_logic lab=pband}
C {lab_pin.sym} 2120 1530 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1500 0 1 {name=l248 sig_type=std_logic lab=vdd}
T {fine bit 2: 4 / 743 of the band} 2130 1540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2500 1500 0 0 {name=Nfineswitch2 model=nmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 2520 1470 0 1 {name=l249 sig_type=std_logic lab=f2}
C {lab_pin.sym} 2480 1500 0 0 {name=l250 sig_type=std_logic lab=fine2}
C {lab_pin.sym} 2520 1530 0 1 {name=l251 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2520 1500 0 1 {name=l252 sig_type=std_logic lab=vss}
T {fine bit 2 switch} 2530 1540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2900 1500 0 0 {name=Nfine3 model=pmos_lvt l=40n nfin=8 spiceprefix=}
C {lab_pin.sym} 2920 1470 0 1 {name=l253 sig_type=std_logic lab=f3}
C {lab_pin.sym} 2880 1500 0 0 {name=l254 sig_type=std_logic lab=pband}
C {lab_pin.sym} 2920 1530 0 1 {name=l255 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 1500 0 1 {name=l256 sig_type=std_logic lab=vdd}
T {fine bit 3: 8 / 743 of the band} 2930 1540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 100 1700 0 0 {name=Nfineswitch3 model=nmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 120 1670 0 1 {name=l257 sig_type=std_logic lab=f3}
C {lab_pin.sym} 80 1700 0 0 {name=l258 sig_type=std_logic lab=fine3}
C {lab_pin.sym} 120 1730 0 1 {name=l259 sig_type=std_logic lab=sum}
C {lab_pin.sym} 120 1700 0 1 {name=l260 sig_type=std_logic lab=vss}
T {fine bit 3 switch} 130 1740 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 500 1700 0 0 {name=Nfine4 model=pmos_lvt l=40n nfin=16 spiceprefix=}
C {lab_pin.sym} 520 1670 0 1 {name=l261 sig_type=std_logic lab=f4}
C {lab_pin.sym} 480 1700 0 0 {name=l262 sig_type=std_logic lab=pband}
C {lab_pin.sym} 520 1730 0 1 {name=l263 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1700 0 1 {name=l264 sig_type=std_logic lab=vdd}
T {fine bit 4: 16 / 743 of the band} 530 1740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 1700 0 0 {name=Nfineswitch4 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 920 1670 0 1 {name=l265 sig_type=std_logic lab=f4}
C {lab_pin.sym} 880 1700 0 0 {name=l266 sig_type=std_logic lab=fine4}
C {lab_pin.sym} 920 1730 0 1 {name=l267 sig_type=std_logic lab=sum}
C {lab_pin.sym} 920 1700 0 1 {name=l268 sig_type=std_logic lab=vss}
T {fine bit 4 switch} 930 1740 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1300 1700 0 0 {name=Nfine5 model=pmos_lvt l=40n nfin=32 spiceprefix=}
C {lab_pin.sym} 1320 1670 0 1 {name=l269 sig_type=std_logic lab=f5}
C {lab_pin.sym} 1280 1700 0 0 {name=l270 sig_type=std_logic lab=pband}
C {lab_pin.sym} 1320 1730 0 1 {name=l271 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 1700 0 1 {name=l272 sig_type=std_logic lab=vdd}
T {fine bit 5: 32 / 743 of the band} 1330 1740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1700 1700 0 0 {name=Nfineswitch5 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 1720 1670 0 1 {name=l273 sig_type=std_logic lab=f5}
C {lab_pin.sym} 1680 1700 0 0 {name=l274 sig_type=std_logic lab=fine5}
C {lab_pin.sym} 1720 1730 0 1 {name=l275 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1720 1700 0 1 {name=l276 sig_type=std_logic lab=vss}
T {fine bit 5 switch} 1730 1740 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2100 1700 0 0 {name=Nfine6 model=pmos_lvt l=40n nfin=64 spiceprefix=}
C {lab_pin.sym} 2120 1670 0 1 {name=l277 sig_type=std_logic lab=f6}
C {lab_pin.sym} 2080 1700 0 0 {name=l278 sig_type=std_logic lab=pband}
C {lab_pin.sym} 2120 1730 0 1 {name=l279 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1700 0 1 {name=l280 sig_type=std_logic lab=vdd}
T {fine bit 6: 64 / 743 of the band} 2130 1740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2500 1700 0 0 {name=Nfineswitch6 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 2520 1670 0 1 {name=l281 sig_type=std_logic lab=f6}
C {lab_pin.sym} 2480 1700 0 0 {name=l282 sig_type=std_logic lab=fine6}
C {lab_pin.sym} 2520 1730 0 1 {name=l283 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2520 1700 0 1 {name=l284 sig_type=std_logic lab=vss}
T {fine bit 6 switch} 2530 1740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2900 1700 0 0 {name=Ndiode model=nmos_lvt l=40n nfin=128 spiceprefix=}
C {lab_pin.sym} 2920 1670 0 1 {name=l285 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2880 1700 0 0 {name=l286 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2920 1730 0 1 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 1700 0 1 {name=l288 sig_type=std_logic lab=vss}
T {tail diode: each ring tail is 8x} 2930 1740 0 0 0.15 0.15 {}
C {res.sym} 100 1900 0 0 {name=R1 m=1 value="\{300*res_scale\}"}
C {lab_pin.sym} 100 1870 0 1 {name=l289 sig_type=std_logic lab=sum}
C {lab_pin.sym} 100 1930 0 1 {name=l290 sig_type=std_logic lab=tail}
T {code-step filter, settles within 1 ns} 130 1940 0 0 0.15 0.15 {}
C {capa.sym} 500 1900 0 0 {name=C1 m=1 value="\{100f*cap_scale\}"}
C {lab_pin.sym} 500 1870 0 1 {name=l291 sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 1930 0 1 {name=l292 sig_type=std_logic lab=vss}
T {code-step filter, also shunts cs coupling} 530 1940 0 0 0.15 0.15 {}
