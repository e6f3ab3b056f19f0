v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail_dac} 0 -160 0 0 0.4 0.4 {}
T {Coarse levels: each band bit switches one extra device into its own mirror, so the band current} 300 -280 0 0 0.2 0.2 {}
T {is the band 0 level times r, r^2, r^4 and r^8 (r = 1.1125) for the bits that are set.} 300 -250 0 0 0.2 0.2 {}
T {Every mirror device has a source resistor of K / nfin, which lowers its gm/Id, so a threshold offset} 300 -220 0 0 0.2 0.2 {}
T {moves a band step less. The extra devices are trimmed at tt for the Vds shifts along the chain.} 300 -190 0 0 0.2 0.2 {}
T {Fine cells have 48 fins an LSB, each with an ideal source resistor of 1.3 Mohm x fin,} 300 -130 0 0 0.2 0.2 {}
T {which lowers their effective gm/Id from about 28 to 9 /V. The upper three fine bits are unary.} 300 -100 0 0 0.2 0.2 {}
T {A 40-seed DC Monte Carlo at tt, band 11 gave a largest major-step sigma of 0.12 LSB.} 300 -70 0 0 0.2 0.2 {}
T {The decoder is built of own two-fin devices, because kit gates here stopped the transient} 300 -40 0 0 0.2 0.2 {}
T {operating point of the oscillator bench at ff.} 300 -10 0 0 0.2 0.2 {}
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
C {nmos_lvt.sym} 100 100 0 0 {name=Nref model=nmos_lvt l=40n nfin=240 spiceprefix=}
C {lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 120 130 0 1 {name=l3 sig_type=std_logic lab=sref}
C {lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {reference diode, 60 uA at 0.25 uA a fin} 130 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 500 100 0 0 {name=Ngain model=nmos_lvt l=40n nfin=240 spiceprefix=}
C {lab_pin.sym} 520 70 0 1 {name=l5 sig_type=std_logic lab=pgain}
C {lab_pin.sym} 480 100 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 520 130 0 1 {name=l7 sig_type=std_logic lab=sgain}
C {lab_pin.sym} 520 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {1:1 into the gain diode, keeping the coarse gates off iref} 530 140 0 0 0.15 0.15 {}
C {res.sym} 900 100 0 0 {name=Rgaindiode m=1 value="\{781.3*res_scale\}"}
C {lab_pin.sym} 900 70 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 130 0 1 {name=l10 sig_type=std_logic lab=sgaindiode}
T {200 kohm x fin} 930 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1300 100 0 0 {name=Ngaindiode model=pmos_lvt l=40n nfin=256 spiceprefix=}
C {lab_pin.sym} 1320 70 0 1 {name=l11 sig_type=std_logic lab=pgain}
C {lab_pin.sym} 1280 100 0 0 {name=l12 sig_type=std_logic lab=pgain}
C {lab_pin.sym} 1320 130 0 1 {name=l13 sig_type=std_logic lab=sgaindiode}
C {lab_pin.sym} 1320 100 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {gain diode, 250 nA a fin as in the coarse mirrors} 1330 140 0 0 0.15 0.15 {}
C {res.sym} 1700 100 0 0 {name=Rfixed0 m=1 value="\{52.09*res_scale\}"}
C {lab_pin.sym} 1700 70 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 130 0 1 {name=l16 sig_type=std_logic lab=sfixed0}
T {200 kohm x fin} 1730 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2100 100 0 0 {name=Nfixed0 model=pmos_lvt l=40n nfin=3840 spiceprefix=}
C {lab_pin.sym} 2120 70 0 1 {name=l17 sig_type=std_logic lab=ncoarse0}
C {lab_pin.sym} 2080 100 0 0 {name=l18 sig_type=std_logic lab=pfilter}
C {lab_pin.sym} 2120 130 0 1 {name=l19 sig_type=std_logic lab=sfixed0}
C {lab_pin.sym} 2120 100 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {band0 mirror, fixed part, x1.875, 8x wide for low noise} 2130 140 0 0 0.15 0.15 {}
C {res.sym} 2500 100 0 0 {name=Rextra0 m=1 value="\{416.6*res_scale\}"}
C {lab_pin.sym} 2500 70 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2500 130 0 1 {name=l22 sig_type=std_logic lab=sextra0}
T {200 kohm x fin} 2530 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2900 100 0 0 {name=Nextra0 model=pmos_lvt l=40n nfin=480 spiceprefix=}
C {lab_pin.sym} 2920 70 0 1 {name=l23 sig_type=std_logic lab=x0}
C {lab_pin.sym} 2880 100 0 0 {name=l24 sig_type=std_logic lab=pfilter}
C {lab_pin.sym} 2920 130 0 1 {name=l25 sig_type=std_logic lab=sextra0}
C {lab_pin.sym} 2920 100 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {band0 extra: 1 + 480/3840, trimmed at tt to r = 1.1125} 2930 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 100 300 0 0 {name=Nswitch0 model=nmos_lvt l=20n nfin=128 spiceprefix=}
C {lab_pin.sym} 120 270 0 1 {name=l27 sig_type=std_logic lab=x0}
C {lab_pin.sym} 80 300 0 0 {name=l28 sig_type=std_logic lab=band0}
C {lab_pin.sym} 120 330 0 1 {name=l29 sig_type=std_logic lab=ncoarse0}
C {lab_pin.sym} 120 300 0 1 {name=l30 sig_type=std_logic lab=vss}
T {band0 switch, 20 mV at ss} 130 340 0 0 0.15 0.15 {}
C {res.sym} 500 300 0 0 {name=Rdiode0 m=1 value="\{52.09*res_scale\}"}
C {lab_pin.sym} 500 270 0 1 {name=l31 sig_type=std_logic lab=sdiode0}
C {lab_pin.sym} 500 330 0 1 {name=l32 sig_type=std_logic lab=vss}
T {200 kohm x fin} 530 340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 300 0 0 {name=Ndiode0 model=nmos_lvt l=40n nfin=3840 spiceprefix=}
C {lab_pin.sym} 920 270 0 1 {name=l33 sig_type=std_logic lab=ncoarse0}
C {lab_pin.sym} 880 300 0 0 {name=l34 sig_type=std_logic lab=ncoarse0}
C {lab_pin.sym} 920 330 0 1 {name=l35 sig_type=std_logic lab=sdiode0}
C {lab_pin.sym} 920 300 0 1 {name=l36 sig_type=std_logic lab=vss}
T {band1 mirror diode} 930 340 0 0 0.15 0.15 {}
C {res.sym} 1300 300 0 0 {name=Rfixed1 m=1 value="\{65.10*res_scale\}"}
C {lab_pin.sym} 1300 270 0 1 {name=l37 sig_type=std_logic lab=sfixed1}
C {lab_pin.sym} 1300 330 0 1 {name=l38 sig_type=std_logic lab=vss}
T {200 kohm x fin} 1330 340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1700 300 0 0 {name=Nfixed1 model=nmos_lvt l=40n nfin=3072 spiceprefix=}
C {lab_pin.sym} 1720 270 0 1 {name=l39 sig_type=std_logic lab=pcoarse1}
C {lab_pin.sym} 1680 300 0 0 {name=l40 sig_type=std_logic lab=ncoarse0}
C {lab_pin.sym} 1720 330 0 1 {name=l41 sig_type=std_logic lab=sfixed1}
C {lab_pin.sym} 1720 300 0 1 {name=l42 sig_type=std_logic lab=vss}
T {band1 mirror, fixed part, x1.6, 4x wide for low noise} 1730 340 0 0 0.15 0.15 {}
C {res.sym} 2100 300 0 0 {name=Rextra1 m=1 value="\{252.5*res_scale\}"}
C {lab_pin.sym} 2100 270 0 1 {name=l43 sig_type=std_logic lab=sextra1}
C {lab_pin.sym} 2100 330 0 1 {name=l44 sig_type=std_logic lab=vss}
T {200 kohm x fin} 2130 340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2500 300 0 0 {name=Nextra1 model=nmos_lvt l=40n nfin=792 spiceprefix=}
C {lab_pin.sym} 2520 270 0 1 {name=l45 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2480 300 0 0 {name=l46 sig_type=std_logic lab=ncoarse0}
C {lab_pin.sym} 2520 330 0 1 {name=l47 sig_type=std_logic lab=sextra1}
C {lab_pin.sym} 2520 300 0 1 {name=l48 sig_type=std_logic lab=vss}
T {band1 extra: 1 + 792/3072, trimmed at tt to r^2} 2530 340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2900 300 0 0 {name=Nswitch1 model=nmos_lvt l=20n nfin=256 spiceprefix=}
C {lab_pin.sym} 2920 270 0 1 {name=l49 sig_type=std_logic lab=pcoarse1}
C {lab_pin.sym} 2880 300 0 0 {name=l50 sig_type=std_logic lab=band1}
C {lab_pin.sym} 2920 330 0 1 {name=l51 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2920 300 0 1 {name=l52 sig_type=std_logic lab=vss}
T {band1 switch, 20 mV at ss} 2930 340 0 0 0.15 0.15 {}
C {res.sym} 100 500 0 0 {name=Rdiode1 m=1 value="\{65.10*res_scale\}"}
C {lab_pin.sym} 100 470 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 530 0 1 {name=l54 sig_type=std_logic lab=sdiode1}
T {200 kohm x fin} 130 540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 500 500 0 0 {name=Ndiode1 model=pmos_lvt l=40n nfin=3072 spiceprefix=}
C {lab_pin.sym} 520 470 0 1 {name=l55 sig_type=std_logic lab=pcoarse1}
C {lab_pin.sym} 480 500 0 0 {name=l56 sig_type=std_logic lab=pcoarse1}
C {lab_pin.sym} 520 530 0 1 {name=l57 sig_type=std_logic lab=sdiode1}
C {lab_pin.sym} 520 500 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {band2 mirror diode} 530 540 0 0 0.15 0.15 {}
C {res.sym} 900 500 0 0 {name=Rfixed2 m=1 value="\{52.10*res_scale\}"}
C {lab_pin.sym} 900 470 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 530 0 1 {name=l60 sig_type=std_logic lab=sfixed2}
T {200 kohm x fin} 930 540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1300 500 0 0 {name=Nfixed2 model=pmos_lvt l=40n nfin=3840 spiceprefix=}
C {lab_pin.sym} 1320 470 0 1 {name=l61 sig_type=std_logic lab=ncoarse2}
C {lab_pin.sym} 1280 500 0 0 {name=l62 sig_type=std_logic lab=pcoarse1}
C {lab_pin.sym} 1320 530 0 1 {name=l63 sig_type=std_logic lab=sfixed2}
C {lab_pin.sym} 1320 500 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {band2 mirror, fixed part, x1.67, 3x wide for low noise} 1330 540 0 0 0.15 0.15 {}
C {res.sym} 1700 500 0 0 {name=Rextra2 m=1 value="\{93.23*res_scale\}"}
C {lab_pin.sym} 1700 470 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 530 0 1 {name=l66 sig_type=std_logic lab=sextra2}
T {200 kohm x fin} 1730 540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2100 500 0 0 {name=Nextra2 model=pmos_lvt l=40n nfin=2145 spiceprefix=}
C {lab_pin.sym} 2120 470 0 1 {name=l67 sig_type=std_logic lab=x2}
C {lab_pin.sym} 2080 500 0 0 {name=l68 sig_type=std_logic lab=pcoarse1}
C {lab_pin.sym} 2120 530 0 1 {name=l69 sig_type=std_logic lab=sextra2}
C {lab_pin.sym} 2120 500 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {band2 extra: 1 + 2145/3840, trimmed at tt to r^4} 2130 540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2500 500 0 0 {name=Nswitch2 model=nmos_lvt l=20n nfin=768 spiceprefix=}
C {lab_pin.sym} 2520 470 0 1 {name=l71 sig_type=std_logic lab=x2}
C {lab_pin.sym} 2480 500 0 0 {name=l72 sig_type=std_logic lab=band2}
C {lab_pin.sym} 2520 530 0 1 {name=l73 sig_type=std_logic lab=ncoarse2}
C {lab_pin.sym} 2520 500 0 1 {name=l74 sig_type=std_logic lab=vss}
T {band2 switch, 25 mV at ss} 2530 540 0 0 0.15 0.15 {}
C {res.sym} 2900 500 0 0 {name=Rdiode2 m=1 value="\{26.04*res_scale\}"}
C {lab_pin.sym} 2900 470 0 1 {name=l75 sig_type=std_logic lab=sdiode2}
C {lab_pin.sym} 2900 530 0 1 {name=l76 sig_type=std_logic lab=vss}
T {100 kohm x fin, as the band3 mirror} 2930 540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 100 700 0 0 {name=Ndiode2 model=nmos_lvt l=40n nfin=3840 spiceprefix=}
C {lab_pin.sym} 120 670 0 1 {name=l77 sig_type=std_logic lab=ncoarse2}
C {lab_pin.sym} 80 700 0 0 {name=l78 sig_type=std_logic lab=ncoarse2}
C {lab_pin.sym} 120 730 0 1 {name=l79 sig_type=std_logic lab=sdiode2}
C {lab_pin.sym} 120 700 0 1 {name=l80 sig_type=std_logic lab=vss}
T {band3 mirror diode} 130 740 0 0 0.15 0.15 {}
C {res.sym} 500 700 0 0 {name=Rbase m=1 value="\{58.17*res_scale\}"}
C {lab_pin.sym} 500 670 0 1 {name=l81 sig_type=std_logic lab=sbase}
C {lab_pin.sym} 500 730 0 1 {name=l82 sig_type=std_logic lab=vss}
T {100 kohm x fin, less drop for pband headroom at ss} 530 740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 700 0 0 {name=Nbase model=nmos_lvt l=40n nfin=1719 spiceprefix=}
C {lab_pin.sym} 920 670 0 1 {name=l83 sig_type=std_logic lab=pband}
C {lab_pin.sym} 880 700 0 0 {name=l84 sig_type=std_logic lab=ncoarse2}
C {lab_pin.sym} 920 730 0 1 {name=l85 sig_type=std_logic lab=sbase}
C {lab_pin.sym} 920 700 0 1 {name=l86 sig_type=std_logic lab=vss}
T {band 0 level, 0.47 mA at tt} 930 740 0 0 0.15 0.15 {}
C {res.sym} 1300 700 0 0 {name=Rextra3 m=1 value="\{42.37*res_scale\}"}
C {lab_pin.sym} 1300 670 0 1 {name=l87 sig_type=std_logic lab=sextra3}
C {lab_pin.sym} 1300 730 0 1 {name=l88 sig_type=std_logic lab=vss}
T {100 kohm x fin} 1330 740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1700 700 0 0 {name=Nextra3 model=nmos_lvt l=40n nfin=2360 spiceprefix=}
C {lab_pin.sym} 1720 670 0 1 {name=l89 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1680 700 0 0 {name=l90 sig_type=std_logic lab=ncoarse2}
C {lab_pin.sym} 1720 730 0 1 {name=l91 sig_type=std_logic lab=sextra3}
C {lab_pin.sym} 1720 700 0 1 {name=l92 sig_type=std_logic lab=vss}
T {band3 extra: 1 + 2360/1719, trimmed at tt to r^8} 1730 740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2100 700 0 0 {name=Nswitch3 model=nmos_lvt l=20n nfin=864 spiceprefix=}
C {lab_pin.sym} 2120 670 0 1 {name=l93 sig_type=std_logic lab=pband}
C {lab_pin.sym} 2080 700 0 0 {name=l94 sig_type=std_logic lab=band3}
C {lab_pin.sym} 2120 730 0 1 {name=l95 sig_type=std_logic lab=x3}
C {lab_pin.sym} 2120 700 0 1 {name=l96 sig_type=std_logic lab=vss}
T {band3 switch, wide for 1.5 mA, 30 mV at ss} 2130 740 0 0 0.15 0.15 {}
C {res.sym} 1300 1500 0 0 {name=Rband m=1 value="\{62.26*res_scale\}"}
C {lab_pin.sym} 1300 1470 0 1 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1530 0 1 {name=l238 sig_type=std_logic lab=sband}
T {1.3 Mohm x fin, 90 mV at band 11} 1330 1540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1700 1500 0 0 {name=Nband model=pmos_lvt l=40n nfin=20880 spiceprefix=}
C {lab_pin.sym} 1720 1470 0 1 {name=l239 sig_type=std_logic lab=pband}
C {lab_pin.sym} 1680 1500 0 0 {name=l240 sig_type=std_logic lab=pband}
C {lab_pin.sym} 1720 1530 0 1 {name=l241 sig_type=std_logic lab=sband}
C {lab_pin.sym} 1720 1500 0 1 {name=l242 sig_type=std_logic lab=vdd}
T {band diode, carries 0.7 x the main copy so pband settles fast} 1730 1540 0 0 0.15 0.15 {}
C {res.sym} 2100 1500 0 0 {name=Rmain m=1 value="\{36.45*res_scale\}"}
C {lab_pin.sym} 2100 1470 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 1530 0 1 {name=l244 sig_type=std_logic lab=smain}
T {1.3 Mohm x fin, 90 mV at band 11} 2130 1540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2500 1500 0 0 {name=Nmain model=pmos_lvt l=40n nfin=35664 spiceprefix=}
C {lab_pin.sym} 2520 1470 0 1 {name=l245 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2480 1500 0 0 {name=l246 sig_type=std_logic lab=pband}
C {lab_pin.sym} 2520 1530 0 1 {name=l247 sig_type=std_logic lab=smain}
C {lab_pin.sym} 2520 1500 0 1 {name=l248 sig_type=std_logic lab=vdd}
T {main copy: 743 LSBs give 1.5 band spacings} 2530 1540 0 0 0.15 0.15 {}
C {res.sym} 2900 1500 0 0 {name=Rfine0 m=1 value="\{27.08k*res_scale\}"}
C {lab_pin.sym} 2900 1470 0 1 {name=l249 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2900 1530 0 1 {name=l250 sig_type=std_logic lab=sfine0}
T {1.3 Mohm x fin, 90 mV at band 11} 2930 1540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 100 1700 0 0 {name=Nfine0 model=pmos_lvt l=40n nfin=48 spiceprefix=}
C {lab_pin.sym} 120 1670 0 1 {name=l251 sig_type=std_logic lab=f0}
C {lab_pin.sym} 80 1700 0 0 {name=l252 sig_type=std_logic lab=pband}
C {lab_pin.sym} 120 1730 0 1 {name=l253 sig_type=std_logic lab=sfine0}
C {lab_pin.sym} 120 1700 0 1 {name=l254 sig_type=std_logic lab=vdd}
T {fine bit 0: 48 fins an LSB} 130 1740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 500 1700 0 0 {name=Nswitch_fine0 model=nmos_lvt l=20n nfin=8 spiceprefix=}
C {lab_pin.sym} 520 1670 0 1 {name=l255 sig_type=std_logic lab=f0}
C {lab_pin.sym} 480 1700 0 0 {name=l256 sig_type=std_logic lab=fine0}
C {lab_pin.sym} 520 1730 0 1 {name=l257 sig_type=std_logic lab=sum}
C {lab_pin.sym} 520 1700 0 1 {name=l258 sig_type=std_logic lab=vss}
T {fine bit 0 switch} 530 1740 0 0 0.15 0.15 {}
C {res.sym} 900 1700 0 0 {name=Rfine1 m=1 value="\{13.54k*res_scale\}"}
C {lab_pin.sym} 900 1670 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1730 0 1 {name=l260 sig_type=std_logic lab=sfine1}
T {1.3 Mohm x fin, 90 mV at band 11} 930 1740 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1300 1700 0 0 {name=Nfine1 model=pmos_lvt l=40n nfin=96 spiceprefix=}
C {lab_pin.sym} 1320 1670 0 1 {name=l261 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1280 1700 0 0 {name=l262 sig_type=std_logic lab=pband}
C {lab_pin.sym} 1320 1730 0 1 {name=l263 sig_type=std_logic lab=sfine1}
C {lab_pin.sym} 1320 1700 0 1 {name=l264 sig_type=std_logic lab=vdd}
T {fine bit 1: 48 fins an LSB} 1330 1740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1700 1700 0 0 {name=Nswitch_fine1 model=nmos_lvt l=20n nfin=8 spiceprefix=}
C {lab_pin.sym} 1720 1670 0 1 {name=l265 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1680 1700 0 0 {name=l266 sig_type=std_logic lab=fine1}
C {lab_pin.sym} 1720 1730 0 1 {name=l267 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1720 1700 0 1 {name=l268 sig_type=std_logic lab=vss}
T {fine bit 1 switch} 1730 1740 0 0 0.15 0.15 {}
C {res.sym} 2100 1700 0 0 {name=Rfine2 m=1 value="\{6.771k*res_scale\}"}
C {lab_pin.sym} 2100 1670 0 1 {name=l269 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 1730 0 1 {name=l270 sig_type=std_logic lab=sfine2}
T {1.3 Mohm x fin, 90 mV at band 11} 2130 1740 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2500 1700 0 0 {name=Nfine2 model=pmos_lvt l=40n nfin=192 spiceprefix=}
C {lab_pin.sym} 2520 1670 0 1 {name=l271 sig_type=std_logic lab=f2}
C {lab_pin.sym} 2480 1700 0 0 {name=l272 sig_type=std_logic lab=pband}
C {lab_pin.sym} 2520 1730 0 1 {name=l273 sig_type=std_logic lab=sfine2}
C {lab_pin.sym} 2520 1700 0 1 {name=l274 sig_type=std_logic lab=vdd}
T {fine bit 2: 48 fins an LSB} 2530 1740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2900 1700 0 0 {name=Nswitch_fine2 model=nmos_lvt l=20n nfin=8 spiceprefix=}
C {lab_pin.sym} 2920 1670 0 1 {name=l275 sig_type=std_logic lab=f2}
C {lab_pin.sym} 2880 1700 0 0 {name=l276 sig_type=std_logic lab=fine2}
C {lab_pin.sym} 2920 1730 0 1 {name=l277 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2920 1700 0 1 {name=l278 sig_type=std_logic lab=vss}
T {fine bit 2 switch} 2930 1740 0 0 0.15 0.15 {}
C {res.sym} 100 1900 0 0 {name=Rfine3 m=1 value="\{3.385k*res_scale\}"}
C {lab_pin.sym} 100 1870 0 1 {name=l279 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1930 0 1 {name=l280 sig_type=std_logic lab=sfine3}
T {1.3 Mohm x fin, 90 mV at band 11} 130 1940 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 500 1900 0 0 {name=Nfine3 model=pmos_lvt l=40n nfin=384 spiceprefix=}
C {lab_pin.sym} 520 1870 0 1 {name=l281 sig_type=std_logic lab=f3}
C {lab_pin.sym} 480 1900 0 0 {name=l282 sig_type=std_logic lab=pband}
C {lab_pin.sym} 520 1930 0 1 {name=l283 sig_type=std_logic lab=sfine3}
C {lab_pin.sym} 520 1900 0 1 {name=l284 sig_type=std_logic lab=vdd}
T {fine bit 3: 48 fins an LSB} 530 1940 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 1900 0 0 {name=Nswitch_fine3 model=nmos_lvt l=20n nfin=16 spiceprefix=}
C {lab_pin.sym} 920 1870 0 1 {name=l285 sig_type=std_logic lab=f3}
C {lab_pin.sym} 880 1900 0 0 {name=l286 sig_type=std_logic lab=fine3}
C {lab_pin.sym} 920 1930 0 1 {name=l287 sig_type=std_logic lab=sum}
C {lab_pin.sym} 920 1900 0 1 {name=l288 sig_type=std_logic lab=vss}
T {fine bit 3 switch} 930 1940 0 0 0.15 0.15 {}
C {res.sym} 1300 1900 0 0 {name=Runary1 m=1 value="\{1.693k*res_scale\}"}
C {lab_pin.sym} 1300 1870 0 1 {name=l289 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1930 0 1 {name=l290 sig_type=std_logic lab=sunary1}
T {1.3 Mohm x fin, 90 mV at band 11} 1330 1940 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1700 1900 0 0 {name=Nunary1 model=pmos_lvt l=40n nfin=768 spiceprefix=}
C {lab_pin.sym} 1720 1870 0 1 {name=l291 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1680 1900 0 0 {name=l292 sig_type=std_logic lab=pband}
C {lab_pin.sym} 1720 1930 0 1 {name=l293 sig_type=std_logic lab=sunary1}
C {lab_pin.sym} 1720 1900 0 1 {name=l294 sig_type=std_logic lab=vdd}
T {unary cell 1: 16 LSBs} 1730 1940 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2100 1900 0 0 {name=Nswitch_unary1 model=nmos_lvt l=20n nfin=48 spiceprefix=}
C {lab_pin.sym} 2120 1870 0 1 {name=l295 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2080 1900 0 0 {name=l296 sig_type=std_logic lab=on1}
C {lab_pin.sym} 2120 1930 0 1 {name=l297 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2120 1900 0 1 {name=l298 sig_type=std_logic lab=vss}
T {unary cell 1 switch} 2130 1940 0 0 0.15 0.15 {}
C {res.sym} 2500 1900 0 0 {name=Runary2 m=1 value="\{1.693k*res_scale\}"}
C {lab_pin.sym} 2500 1870 0 1 {name=l299 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2500 1930 0 1 {name=l300 sig_type=std_logic lab=sunary2}
T {1.3 Mohm x fin, 90 mV at band 11} 2530 1940 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2900 1900 0 0 {name=Nunary2 model=pmos_lvt l=40n nfin=768 spiceprefix=}
C {lab_pin.sym} 2920 1870 0 1 {name=l301 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2880 1900 0 0 {name=l302 sig_type=std_logic lab=pband}
C {lab_pin.sym} 2920 1930 0 1 {name=l303 sig_type=std_logic lab=sunary2}
C {lab_pin.sym} 2920 1900 0 1 {name=l304 sig_type=std_logic lab=vdd}
T {unary cell 2: 16 LSBs} 2930 1940 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 100 2100 0 0 {name=Nswitch_unary2 model=nmos_lvt l=20n nfin=48 spiceprefix=}
C {lab_pin.sym} 120 2070 0 1 {name=l305 sig_type=std_logic lab=t2}
C {lab_pin.sym} 80 2100 0 0 {name=l306 sig_type=std_logic lab=on2}
C {lab_pin.sym} 120 2130 0 1 {name=l307 sig_type=std_logic lab=sum}
C {lab_pin.sym} 120 2100 0 1 {name=l308 sig_type=std_logic lab=vss}
T {unary cell 2 switch} 130 2140 0 0 0.15 0.15 {}
C {res.sym} 500 2100 0 0 {name=Runary3 m=1 value="\{1.693k*res_scale\}"}
C {lab_pin.sym} 500 2070 0 1 {name=l309 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 2130 0 1 {name=l310 sig_type=std_logic lab=sunary3}
T {1.3 Mohm x fin, 90 mV at band 11} 530 2140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 900 2100 0 0 {name=Nunary3 model=pmos_lvt l=40n nfin=768 spiceprefix=}
C {lab_pin.sym} 920 2070 0 1 {name=l311 sig_type=std_logic lab=t3}
C {lab_pin.sym} 880 2100 0 0 {name=l312 sig_type=std_logic lab=pband}
C {lab_pin.sym} 920 2130 0 1 {name=l313 sig_type=std_logic lab=sunary3}
C {lab_pin.sym} 920 2100 0 1 {name=l314 sig_type=std_logic lab=vdd}
T {unary cell 3: 16 LSBs} 930 2140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1300 2100 0 0 {name=Nswitch_unary3 model=nmos_lvt l=20n nfin=48 spiceprefix=}
C {lab_pin.sym} 1320 2070 0 1 {name=l315 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1280 2100 0 0 {name=l316 sig_type=std_logic lab=on3}
C {lab_pin.sym} 1320 2130 0 1 {name=l317 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1320 2100 0 1 {name=l318 sig_type=std_logic lab=vss}
T {unary cell 3 switch} 1330 2140 0 0 0.15 0.15 {}
C {res.sym} 1700 2100 0 0 {name=Runary4 m=1 value="\{1.693k*res_scale\}"}
C {lab_pin.sym} 1700 2070 0 1 {name=l319 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 2130 0 1 {name=l320 sig_type=std_logic lab=sunary4}
T {1.3 Mohm x fin, 90 mV at band 11} 1730 2140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2100 2100 0 0 {name=Nunary4 model=pmos_lvt l=40n nfin=768 spiceprefix=}
C {lab_pin.sym} 2120 2070 0 1 {name=l321 sig_type=std_logic lab=t4}
C {lab_pin.sym} 2080 2100 0 0 {name=l322 sig_type=std_logic lab=pband}
C {lab_pin.sym} 2120 2130 0 1 {name=l323 sig_type=std_logic lab=sunary4}
C {lab_pin.sym} 2120 2100 0 1 {name=l324 sig_type=std_logic lab=vdd}
T {unary cell 4: 16 LSBs} 2130 2140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2500 2100 0 0 {name=Nswitch_unary4 model=nmos_lvt l=20n nfin=48 spiceprefix=}
C {lab_pin.sym} 2520 2070 0 1 {name=l325 sig_type=std_logic lab=t4}
C {lab_pin.sym} 2480 2100 0 0 {name=l326 sig_type=std_logic lab=on4}
C {lab_pin.sym} 2520 2130 0 1 {name=l327 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2520 2100 0 1 {name=l328 sig_type=std_logic lab=vss}
T {unary cell 4 switch} 2530 2140 0 0 0.15 0.15 {}
C {res.sym} 2900 2100 0 0 {name=Runary5 m=1 value="\{1.693k*res_scale\}"}
C {lab_pin.sym} 2900 2070 0 1 {name=l329 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2900 2130 0 1 {name=l330 sig_type=std_logic lab=sunary5}
T {1.3 Mohm x fin, 90 mV at band 11} 2930 2140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 100 2300 0 0 {name=Nunary5 model=pmos_lvt l=40n nfin=768 spiceprefix=}
C {lab_pin.sym} 120 2270 0 1 {name=l331 sig_type=std_logic lab=t5}
C {lab_pin.sym} 80 2300 0 0 {name=l332 sig_type=std_logic lab=pband}
C {lab_pin.sym} 120 2330 0 1 {name=l333 sig_type=std_logic lab=sunary5}
C {lab_pin.sym} 120 2300 0 1 {name=l334 sig_type=std_logic lab=vdd}
T {unary cell 5: 16 LSBs} 130 2340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 500 2300 0 0 {name=Nswitch_unary5 model=nmos_lvt l=20n nfin=48 spiceprefix=}
C {lab_pin.sym} 520 2270 0 1 {name=l335 sig_type=std_logic lab=t5}
C {lab_pin.sym} 480 2300 0 0 {name=l336 sig_type=std_logic lab=on5}
C {lab_pin.sym} 520 2330 0 1 {name=l337 sig_type=std_logic lab=sum}
C {lab_pin.sym} 520 2300 0 1 {name=l338 sig_type=std_logic lab=vss}
T {unary cell 5 switch} 530 2340 0 0 0.15 0.15 {}
C {res.sym} 900 2300 0 0 {name=Runary6 m=1 value="\{1.693k*res_scale\}"}
C {lab_pin.sym} 900 2270 0 1 {name=l339 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 2330 0 1 {name=l340 sig_type=std_logic lab=sunary6}
T {1.3 Mohm x fin, 90 mV at band 11} 930 2340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1300 2300 0 0 {name=Nunary6 model=pmos_lvt l=40n nfin=768 spiceprefix=}
C {lab_pin.sym} 1320 2270 0 1 {name=l341 sig_type=std_logic lab=t6}
C {lab_pin.sym} 1280 2300 0 0 {name=l342 sig_type=std_logic lab=pband}
C {lab_pin.sym} 1320 2330 0 1 {name=l343 sig_type=std_logic lab=sunary6}
C {lab_pin.sym} 1320 2300 0 1 {name=l344 sig_type=std_logic lab=vdd}
T {unary cell 6: 16 LSBs} 1330 2340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1700 2300 0 0 {name=Nswitch_unary6 model=nmos_lvt l=20n nfin=48 spiceprefix=}
C {lab_pin.sym} 1720 2270 0 1 {name=l345 sig_type=std_logic lab=t6}
C {lab_pin.sym} 1680 2300 0 0 {name=l346 sig_type=std_logic lab=on6}
C {lab_pin.sym} 1720 2330 0 1 {name=l347 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1720 2300 0 1 {name=l348 sig_type=std_logic lab=vss}
T {unary cell 6 switch} 1730 2340 0 0 0.15 0.15 {}
C {res.sym} 2100 2300 0 0 {name=Runary7 m=1 value="\{1.693k*res_scale\}"}
C {lab_pin.sym} 2100 2270 0 1 {name=l349 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 2330 0 1 {name=l350 sig_type=std_logic lab=sunary7}
T {1.3 Mohm x fin, 90 mV at band 11} 2130 2340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2500 2300 0 0 {name=Nunary7 model=pmos_lvt l=40n nfin=768 spiceprefix=}
C {lab_pin.sym} 2520 2270 0 1 {name=l351 sig_type=std_logic lab=t7}
C {lab_pin.sym} 2480 2300 0 0 {name=l352 sig_type=std_logic lab=pband}
C {lab_pin.sym} 2520 2330 0 1 {name=l353 sig_type=std_logic lab=sunary7}
C {lab_pin.sym} 2520 2300 0 1 {name=l354 sig_type=std_logic lab=vdd}
T {unary cell 7: 16 LSBs} 2530 2340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2900 2300 0 0 {name=Nswitch_unary7 model=nmos_lvt l=20n nfin=48 spiceprefix=}
C {lab_pin.sym} 2920 2270 0 1 {name=l355 sig_type=std_logic lab=t7}
C {lab_pin.sym} 2880 2300 0 0 {name=l356 sig_type=std_logic lab=on7}
C {lab_pin.sym} 2920 2330 0 1 {name=l357 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2920 2300 0 1 {name=l358 sig_type=std_logic lab=vss}
T {unary cell 7 switch} 2930 2340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 100 2500 0 0 {name=Ninvert6_n0 model=nmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 120 2470 0 1 {name=l359 sig_type=std_logic lab=fine6_n}
C {lab_pin.sym} 80 2500 0 0 {name=l360 sig_type=std_logic lab=fine6}
C {lab_pin.sym} 120 2530 0 1 {name=l361 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 2500 0 1 {name=l362 sig_type=std_logic lab=vss}
T {complement} 130 2540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 500 2500 0 0 {name=Ninvert6_p0 model=pmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 520 2470 0 1 {name=l363 sig_type=std_logic lab=fine6_n}
C {lab_pin.sym} 480 2500 0 0 {name=l364 sig_type=std_logic lab=fine6}
C {lab_pin.sym} 520 2530 0 1 {name=l365 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 2500 0 1 {name=l366 sig_type=std_logic lab=vdd}
T {decoder} 530 2540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 2500 0 0 {name=Ninvert5_n0 model=nmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 920 2470 0 1 {name=l367 sig_type=std_logic lab=fine5_n}
C {lab_pin.sym} 880 2500 0 0 {name=l368 sig_type=std_logic lab=fine5}
C {lab_pin.sym} 920 2530 0 1 {name=l369 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 2500 0 1 {name=l370 sig_type=std_logic lab=vss}
T {complement} 930 2540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1300 2500 0 0 {name=Ninvert5_p0 model=pmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 1320 2470 0 1 {name=l371 sig_type=std_logic lab=fine5_n}
C {lab_pin.sym} 1280 2500 0 0 {name=l372 sig_type=std_logic lab=fine5}
C {lab_pin.sym} 1320 2530 0 1 {name=l373 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 2500 0 1 {name=l374 sig_type=std_logic lab=vdd}
T {decoder} 1330 2540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1700 2500 0 0 {name=Ninvert4_n0 model=nmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 1720 2470 0 1 {name=l375 sig_type=std_logic lab=fine4_n}
C {lab_pin.sym} 1680 2500 0 0 {name=l376 sig_type=std_logic lab=fine4}
C {lab_pin.sym} 1720 2530 0 1 {name=l377 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 2500 0 1 {name=l378 sig_type=std_logic lab=vss}
T {complement} 1730 2540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2100 2500 0 0 {name=Ninvert4_p0 model=pmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 2120 2470 0 1 {name=l379 sig_type=std_logic lab=fine4_n}
C {lab_pin.sym} 2080 2500 0 0 {name=l380 sig_type=std_logic lab=fine4}
C {lab_pin.sym} 2120 2530 0 1 {name=l381 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 2500 0 1 {name=l382 sig_type=std_logic lab=vdd}
T {decoder} 2130 2540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2500 2500 0 0 {name=Non1_n0 model=nmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 2520 2470 0 1 {name=l383 sig_type=std_logic lab=on1}
C {lab_pin.sym} 2480 2500 0 0 {name=l384 sig_type=std_logic lab=fine6_n}
C {lab_pin.sym} 2520 2530 0 1 {name=l385 sig_type=std_logic lab=x1a}
C {lab_pin.sym} 2520 2500 0 1 {name=l386 sig_type=std_logic lab=vss}
T {code >= 1} 2530 2540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2900 2500 0 0 {name=Non1_n1 model=nmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 2920 2470 0 1 {name=l387 sig_type=std_logic lab=x1a}
C {lab_pin.sym} 2880 2500 0 0 {name=l388 sig_type=std_logic lab=fine5_n}
C {lab_pin.sym} 2920 2530 0 1 {name=l389 sig_type=std_logic lab=x1b}
C {lab_pin.sym} 2920 2500 0 1 {name=l390 sig_type=std_logic lab=vss}
T {decoder} 2930 2540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 100 2700 0 0 {name=Non1_n2 model=nmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 120 2670 0 1 {name=l391 sig_type=std_logic lab=x1b}
C {lab_pin.sym} 80 2700 0 0 {name=l392 sig_type=std_logic lab=fine4_n}
C {lab_pin.sym} 120 2730 0 1 {name=l393 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 2700 0 1 {name=l394 sig_type=std_logic lab=vss}
T {decoder} 130 2740 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 500 2700 0 0 {name=Non1_p0 model=pmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 520 2670 0 1 {name=l395 sig_type=std_logic lab=on1}
C {lab_pin.sym} 480 2700 0 0 {name=l396 sig_type=std_logic lab=fine6_n}
C {lab_pin.sym} 520 2730 0 1 {name=l397 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 2700 0 1 {name=l398 sig_type=std_logic lab=vdd}
T {decoder} 530 2740 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 900 2700 0 0 {name=Non1_p1 model=pmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 920 2670 0 1 {name=l399 sig_type=std_logic lab=on1}
C {lab_pin.sym} 880 2700 0 0 {name=l400 sig_type=std_logic lab=fine5_n}
C {lab_pin.sym} 920 2730 0 1 {name=l401 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 2700 0 1 {name=l402 sig_type=std_logic lab=vdd}
T {decoder} 930 2740 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1300 2700 0 0 {name=Non1_p2 model=pmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 1320 2670 0 1 {name=l403 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1280 2700 0 0 {name=l404 sig_type=std_logic lab=fine4_n}
C {lab_pin.sym} 1320 2730 0 1 {name=l405 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 2700 0 1 {name=l406 sig_type=std_logic lab=vdd}
T {decoder} 1330 2740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1700 2700 0 0 {name=Non2_n0 model=nmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 1720 2670 0 1 {name=l407 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1680 2700 0 0 {name=l408 sig_type=std_logic lab=fine6_n}
C {lab_pin.sym} 1720 2730 0 1 {name=l409 sig_type=std_logic lab=x2a}
C {lab_pin.sym} 1720 2700 0 1 {name=l410 sig_type=std_logic lab=vss}
T {code >= 2} 1730 2740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2100 2700 0 0 {name=Non2_n1 model=nmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 2120 2670 0 1 {name=l411 sig_type=std_logic lab=x2a}
C {lab_pin.sym} 2080 2700 0 0 {name=l412 sig_type=std_logic lab=fine5_n}
C {lab_pin.sym} 2120 2730 0 1 {name=l413 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 2700 0 1 {name=l414 sig_type=std_logic lab=vss}
T {decoder} 2130 2740 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2500 2700 0 0 {name=Non2_p0 model=pmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 2520 2670 0 1 {name=l415 sig_type=std_logic lab=on2}
C {lab_pin.sym} 2480 2700 0 0 {name=l416 sig_type=std_logic lab=fine6_n}
C {lab_pin.sym} 2520 2730 0 1 {name=l417 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 2700 0 1 {name=l418 sig_type=std_logic lab=vdd}
T {decoder} 2530 2740 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2900 2700 0 0 {name=Non2_p1 model=pmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 2920 2670 0 1 {name=l419 sig_type=std_logic lab=on2}
C {lab_pin.sym} 2880 2700 0 0 {name=l420 sig_type=std_logic lab=fine5_n}
C {lab_pin.sym} 2920 2730 0 1 {name=l421 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 2700 0 1 {name=l422 sig_type=std_logic lab=vdd}
T {decoder} 2930 2740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 100 2900 0 0 {name=Non3_n0 model=nmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 120 2870 0 1 {name=l423 sig_type=std_logic lab=on3}
C {lab_pin.sym} 80 2900 0 0 {name=l424 sig_type=std_logic lab=fine6_n}
C {lab_pin.sym} 120 2930 0 1 {name=l425 sig_type=std_logic lab=x3a}
C {lab_pin.sym} 120 2900 0 1 {name=l426 sig_type=std_logic lab=vss}
T {code >= 3} 130 2940 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 500 2900 0 0 {name=Non3_n1 model=nmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 520 2870 0 1 {name=l427 sig_type=std_logic lab=x3a}
C {lab_pin.sym} 480 2900 0 0 {name=l428 sig_type=std_logic lab=fine5_n}
C {lab_pin.sym} 520 2930 0 1 {name=l429 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 2900 0 1 {name=l430 sig_type=std_logic lab=vss}
T {decoder} 530 2940 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 2900 0 0 {name=Non3_n2 model=nmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 920 2870 0 1 {name=l431 sig_type=std_logic lab=x3a}
C {lab_pin.sym} 880 2900 0 0 {name=l432 sig_type=std_logic lab=fine4_n}
C {lab_pin.sym} 920 2930 0 1 {name=l433 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 2900 0 1 {name=l434 sig_type=std_logic lab=vss}
T {decoder} 930 2940 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1300 2900 0 0 {name=Non3_p0 model=pmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 1320 2870 0 1 {name=l435 sig_type=std_logic lab=on3}
C {lab_pin.sym} 1280 2900 0 0 {name=l436 sig_type=std_logic lab=fine6_n}
C {lab_pin.sym} 1320 2930 0 1 {name=l437 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 2900 0 1 {name=l438 sig_type=std_logic lab=vdd}
T {decoder} 1330 2940 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1700 2900 0 0 {name=Non3_p1 model=pmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 1720 2870 0 1 {name=l439 sig_type=std_logic lab=on3}
C {lab_pin.sym} 1680 2900 0 0 {name=l440 sig_type=std_logic lab=fine5_n}
C {lab_pin.sym} 1720 2930 0 1 {name=l441 sig_type=std_logic lab=y3a}
C {lab_pin.sym} 1720 2900 0 1 {name=l442 sig_type=std_logic lab=vdd}
T {decoder} 1730 2940 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2100 2900 0 0 {name=Non3_p2 model=pmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 2120 2870 0 1 {name=l443 sig_type=std_logic lab=y3a}
C {lab_pin.sym} 2080 2900 0 0 {name=l444 sig_type=std_logic lab=fine4_n}
C {lab_pin.sym} 2120 2930 0 1 {name=l445 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 2900 0 1 {name=l446 sig_type=std_logic lab=vdd}
T {decoder} 2130 2940 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2500 2900 0 0 {name=Non4_n0 model=nmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 2520 2870 0 1 {name=l447 sig_type=std_logic lab=on4}
C {lab_pin.sym} 2480 2900 0 0 {name=l448 sig_type=std_logic lab=fine6_n}
C {lab_pin.sym} 2520 2930 0 1 {name=l449 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 2900 0 1 {name=l450 sig_type=std_logic lab=vss}
T {code >= 4} 2530 2940 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2900 2900 0 0 {name=Non4_p0 model=pmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 2920 2870 0 1 {name=l451 sig_type=std_logic lab=on4}
C {lab_pin.sym} 2880 2900 0 0 {name=l452 sig_type=std_logic lab=fine6_n}
C {lab_pin.sym} 2920 2930 0 1 {name=l453 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 2900 0 1 {name=l454 sig_type=std_logic lab=vdd}
T {decoder} 2930 2940 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 100 3100 0 0 {name=Non5_n0 model=nmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 120 3070 0 1 {name=l455 sig_type=std_logic lab=on5}
C {lab_pin.sym} 80 3100 0 0 {name=l456 sig_type=std_logic lab=fine6_n}
C {lab_pin.sym} 120 3130 0 1 {name=l457 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 3100 0 1 {name=l458 sig_type=std_logic lab=vss}
T {code >= 5} 130 3140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 500 3100 0 0 {name=Non5_n1 model=nmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 520 3070 0 1 {name=l459 sig_type=std_logic lab=on5}
C {lab_pin.sym} 480 3100 0 0 {name=l460 sig_type=std_logic lab=fine5_n}
C {lab_pin.sym} 520 3130 0 1 {name=l461 sig_type=std_logic lab=x5a}
C {lab_pin.sym} 520 3100 0 1 {name=l462 sig_type=std_logic lab=vss}
T {decoder} 530 3140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 3100 0 0 {name=Non5_n2 model=nmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 920 3070 0 1 {name=l463 sig_type=std_logic lab=x5a}
C {lab_pin.sym} 880 3100 0 0 {name=l464 sig_type=std_logic lab=fine4_n}
C {lab_pin.sym} 920 3130 0 1 {name=l465 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 3100 0 1 {name=l466 sig_type=std_logic lab=vss}
T {decoder} 930 3140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1300 3100 0 0 {name=Non5_p0 model=pmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 1320 3070 0 1 {name=l467 sig_type=std_logic lab=on5}
C {lab_pin.sym} 1280 3100 0 0 {name=l468 sig_type=std_logic lab=fine6_n}
C {lab_pin.sym} 1320 3130 0 1 {name=l469 sig_type=std_logic lab=y5a}
C {lab_pin.sym} 1320 3100 0 1 {name=l470 sig_type=std_logic lab=vdd}
T {decoder} 1330 3140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1700 3100 0 0 {name=Non5_p1 model=pmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 1720 3070 0 1 {name=l471 sig_type=std_logic lab=y5a}
C {lab_pin.sym} 1680 3100 0 0 {name=l472 sig_type=std_logic lab=fine5_n}
C {lab_pin.sym} 1720 3130 0 1 {name=l473 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 3100 0 1 {name=l474 sig_type=std_logic lab=vdd}
T {decoder} 1730 3140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2100 3100 0 0 {name=Non5_p2 model=pmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 2120 3070 0 1 {name=l475 sig_type=std_logic lab=y5a}
C {lab_pin.sym} 2080 3100 0 0 {name=l476 sig_type=std_logic lab=fine4_n}
C {lab_pin.sym} 2120 3130 0 1 {name=l477 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 3100 0 1 {name=l478 sig_type=std_logic lab=vdd}
T {decoder} 2130 3140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2500 3100 0 0 {name=Non6_n0 model=nmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 2520 3070 0 1 {name=l479 sig_type=std_logic lab=on6}
C {lab_pin.sym} 2480 3100 0 0 {name=l480 sig_type=std_logic lab=fine6_n}
C {lab_pin.sym} 2520 3130 0 1 {name=l481 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 3100 0 1 {name=l482 sig_type=std_logic lab=vss}
T {code >= 6} 2530 3140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2900 3100 0 0 {name=Non6_n1 model=nmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 2920 3070 0 1 {name=l483 sig_type=std_logic lab=on6}
C {lab_pin.sym} 2880 3100 0 0 {name=l484 sig_type=std_logic lab=fine5_n}
C {lab_pin.sym} 2920 3130 0 1 {name=l485 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 3100 0 1 {name=l486 sig_type=std_logic lab=vss}
T {decoder} 2930 3140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 100 3300 0 0 {name=Non6_p0 model=pmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 120 3270 0 1 {name=l487 sig_type=std_logic lab=on6}
C {lab_pin.sym} 80 3300 0 0 {name=l488 sig_type=std_logic lab=fine6_n}
C {lab_pin.sym} 120 3330 0 1 {name=l489 sig_type=std_logic lab=y6a}
C {lab_pin.sym} 120 3300 0 1 {name=l490 sig_type=std_logic lab=vdd}
T {decoder} 130 3340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 500 3300 0 0 {name=Non6_p1 model=pmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 520 3270 0 1 {name=l491 sig_type=std_logic lab=y6a}
C {lab_pin.sym} 480 3300 0 0 {name=l492 sig_type=std_logic lab=fine5_n}
C {lab_pin.sym} 520 3330 0 1 {name=l493 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 3300 0 1 {name=l494 sig_type=std_logic lab=vdd}
T {decoder} 530 3340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 3300 0 0 {name=Non7_n0 model=nmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 920 3270 0 1 {name=l495 sig_type=std_logic lab=on7}
C {lab_pin.sym} 880 3300 0 0 {name=l496 sig_type=std_logic lab=fine6_n}
C {lab_pin.sym} 920 3330 0 1 {name=l497 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 3300 0 1 {name=l498 sig_type=std_logic lab=vss}
T {code >= 7} 930 3340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1300 3300 0 0 {name=Non7_n1 model=nmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 1320 3270 0 1 {name=l499 sig_type=std_logic lab=on7}
C {lab_pin.sym} 1280 3300 0 0 {name=l500 sig_type=std_logic lab=fine5_n}
C {lab_pin.sym} 1320 3330 0 1 {name=l501 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 3300 0 1 {name=l502 sig_type=std_logic lab=vss}
T {decoder} 1330 3340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1700 3300 0 0 {name=Non7_n2 model=nmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 1720 3270 0 1 {name=l503 sig_type=std_logic lab=on7}
C {lab_pin.sym} 1680 3300 0 0 {name=l504 sig_type=std_logic lab=fine4_n}
C {lab_pin.sym} 1720 3330 0 1 {name=l505 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 3300 0 1 {name=l506 sig_type=std_logic lab=vss}
T {decoder} 1730 3340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2100 3300 0 0 {name=Non7_p0 model=pmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 2120 3270 0 1 {name=l507 sig_type=std_logic lab=on7}
C {lab_pin.sym} 2080 3300 0 0 {name=l508 sig_type=std_logic lab=fine6_n}
C {lab_pin.sym} 2120 3330 0 1 {name=l509 sig_type=std_logic lab=y7a}
C {lab_pin.sym} 2120 3300 0 1 {name=l510 sig_type=std_logic lab=vdd}
T {decoder} 2130 3340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2500 3300 0 0 {name=Non7_p1 model=pmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 2520 3270 0 1 {name=l511 sig_type=std_logic lab=y7a}
C {lab_pin.sym} 2480 3300 0 0 {name=l512 sig_type=std_logic lab=fine5_n}
C {lab_pin.sym} 2520 3330 0 1 {name=l513 sig_type=std_logic lab=y7b}
C {lab_pin.sym} 2520 3300 0 1 {name=l514 sig_type=std_logic lab=vdd}
T {decoder} 2530 3340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2900 3300 0 0 {name=Non7_p2 model=pmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 2920 3270 0 1 {name=l515 sig_type=std_logic lab=y7b}
C {lab_pin.sym} 2880 3300 0 0 {name=l516 sig_type=std_logic lab=fine4_n}
C {lab_pin.sym} 2920 3330 0 1 {name=l517 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 3300 0 1 {name=l518 sig_type=std_logic lab=vdd}
T {decoder} 2930 3340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 100 3500 0 0 {name=Ndiode model=nmos_lvt l=40n nfin=2048 spiceprefix=}
C {lab_pin.sym} 120 3470 0 1 {name=l519 sig_type=std_logic lab=sum}
C {lab_pin.sym} 80 3500 0 0 {name=l520 sig_type=std_logic lab=sum}
C {lab_pin.sym} 120 3530 0 1 {name=l521 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 3500 0 1 {name=l522 sig_type=std_logic lab=vss}
T {tail diode, 1:1 to both ring tails} 130 3540 0 0 0.15 0.15 {}
C {res.sym} 500 3500 0 0 {name=R1 m=1 value="\{9.375*res_scale\}"}
C {lab_pin.sym} 500 3470 0 1 {name=l523 sig_type=std_logic lab=sum}
C {lab_pin.sym} 500 3530 0 1 {name=l524 sig_type=std_logic lab=tail}
T {code-step filter, low R so its own noise stays small} 530 3540 0 0 0.15 0.15 {}
C {capa.sym} 900 3500 0 0 {name=C1 m=1 value="\{3.2p*cap_scale\}"}
C {lab_pin.sym} 900 3470 0 1 {name=l525 sig_type=std_logic lab=tail}
C {lab_pin.sym} 900 3530 0 1 {name=l526 sig_type=std_logic lab=vss}
T {code-step filter, 32 x 100 fF for the same RC} 930 3540 0 0 0.15 0.15 {}
C {res.sym} 100 -400 0 0 {name=Rref m=1 value="\{2.5k*res_scale\}"}
C {lab_pin.sym} 100 -430 0 1 {name=l601 sig_type=std_logic lab=sref}
C {lab_pin.sym} 100 -370 0 1 {name=l602 sig_type=std_logic lab=vss}
T {150 mV at 60 uA, so a threshold offset moves the current little} 130 -360 0 0 0.15 0.15 {}
C {res.sym} 500 -400 0 0 {name=Rgain m=1 value="\{2.5k*res_scale\}"}
C {lab_pin.sym} 500 -430 0 1 {name=l603 sig_type=std_logic lab=sgain}
C {lab_pin.sym} 500 -370 0 1 {name=l604 sig_type=std_logic lab=vss}
T {matches Rref} 530 -360 0 0 0.15 0.15 {}
C {res.sym} 900 -400 0 0 {name=Rfilter m=1 value="\{20k*res_scale\}"}
C {lab_pin.sym} 900 -430 0 1 {name=l605 sig_type=std_logic lab=pgain}
C {lab_pin.sym} 900 -370 0 1 {name=l606 sig_type=std_logic lab=pfilter}
T {reference filter ahead of every band mirror, so a band change is only a switch move} 930 -360 0 0 0.15 0.15 {}
C {capa.sym} 1300 -400 0 0 {name=Cfilter m=1 value="\{100p*cap_scale\}"}
C {lab_pin.sym} 1300 -430 0 1 {name=l607 sig_type=std_logic lab=pfilter}
C {lab_pin.sym} 1300 -370 0 1 {name=l608 sig_type=std_logic lab=vdd}
T {80 kHz pole with Rfilter, to vdd so the gate follows the PMOS sources} 1330 -360 0 0 0.15 0.15 {}
