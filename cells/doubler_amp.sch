v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {doubler_amp} 0 -160 0 0 0.4 0.4 {}
T {PMOS pair because cs1 and cs2 sit near 0.15 V} 100 -110 0 0 0.15 0.15 {}
T {The wide pair keeps the common node low, so the tail stays saturated down to ss and -40 C} 100 -90 0 0 0.15 0.15 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {opin.sym} -160 80 0 0 {name=p3 lab=outp}
C {opin.sym} -160 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 160 0 0 {name=p5 lab=bias}
C {iopin.sym} -180 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -180 240 0 0 {name=p7 lab=vss}
C {nmos_lvt.sym} 100 100 0 0 {name=N1 model=nmos_lvt l=80n nfin=1024 spiceprefix=}
C {lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=bias}
C {lab_pin.sym} 120 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {1:1 copy of the bias diode N8, 100 uA, matched by area} 60 150 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 360 100 0 0 {name=N2 model=pmos_lvt l=80n nfin=512 spiceprefix=}
C {lab_pin.sym} 380 70 0 1 {name=l5 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 340 100 0 0 {name=l6 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 380 130 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 100 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {pmos diode for the tail, same unit as N3} 320 150 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 620 100 0 0 {name=N3 model=pmos_lvt l=80n nfin=2048 spiceprefix=}
C {lab_pin.sym} 640 70 0 1 {name=l9 sig_type=std_logic lab=common}
C {lab_pin.sym} 600 100 0 0 {name=l10 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 640 130 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {tail, 1:4 for 0.4 mA, 0.2 uA a fin for a low Vdssat} 580 150 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 880 100 0 0 {name=N4 model=pmos_lvt l=20n nfin=512 spiceprefix=}
C {lab_pin.sym} 900 70 0 1 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 860 100 0 0 {name=l14 sig_type=std_logic lab=inp}
C {lab_pin.sym} 900 130 0 1 {name=l15 sig_type=std_logic lab=common}
C {lab_pin.sym} 900 100 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {pair, 0.4 uA a fin: low Vsg for the tail, narrow enough for 12.6 GHz at ss and 125 C} 840 150 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 100 320 0 0 {name=N5 model=pmos_lvt l=20n nfin=512 spiceprefix=}
C {lab_pin.sym} 120 290 0 1 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 80 320 0 0 {name=l18 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 350 0 1 {name=l19 sig_type=std_logic lab=common}
C {lab_pin.sym} 120 320 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {pair, matches N4} 60 370 0 0 0.15 0.15 {}
C {res.sym} 360 320 0 0 {name=R1 m=1 value="\{750*res_scale\}"}
C {lab_pin.sym} 360 290 0 1 {name=l21 sig_type=std_logic lab=outn}
C {lab_pin.sym} 360 350 0 1 {name=l22 sig_type=std_logic lab=vss}
T {load, output near 0.23 V} 320 370 0 0 0.15 0.15 {}
C {res.sym} 620 320 0 0 {name=R2 m=1 value="\{750*res_scale\}"}
C {lab_pin.sym} 620 290 0 1 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 350 0 1 {name=l24 sig_type=std_logic lab=vss}
T {load, matches R1} 580 370 0 0 0.15 0.15 {}
