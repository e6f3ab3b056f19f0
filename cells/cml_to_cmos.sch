v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_to_cmos} 0 -160 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {opin.sym} -160 80 0 0 {name=p3 lab=out}
C {iopin.sym} -180 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -180 160 0 0 {name=p5 lab=vss}
C {capa.sym} 100 100 0 0 {name=C1 m=1 value="\{20f*cap_scale\}"}
C {lab_pin.sym} 100 70 0 1 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 100 130 0 1 {name=l2 sig_type=std_logic lab=gate_p}
T {coupling, blocks the doubler common mode} 60 150 0 0 0.15 0.15 {}
C {capa.sym} 360 100 0 0 {name=C2 m=1 value="\{20f*cap_scale\}"}
C {lab_pin.sym} 360 70 0 1 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 360 130 0 1 {name=l4 sig_type=std_logic lab=gate_n}
T {coupling, matches C1} 320 150 0 0 0.15 0.15 {}
C {res.sym} 620 100 0 0 {name=R1 m=1 value="\{50k*res_scale\}"}
C {lab_pin.sym} 620 70 0 1 {name=l5 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 620 130 0 1 {name=l6 sig_type=std_logic lab=gate_p}
T {self bias at the trip point, corner 1 GHz} 580 150 0 0 0.15 0.15 {}
C {res.sym} 880 100 0 0 {name=R2 m=1 value="\{50k*res_scale\}"}
C {lab_pin.sym} 880 70 0 1 {name=l7 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 880 130 0 1 {name=l8 sig_type=std_logic lab=gate_n}
T {self bias, matches R1} 840 150 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 100 320 0 0 {name=N1 model=nmos_lvt l=20n nfin=3 spiceprefix=}
C {lab_pin.sym} 120 290 0 1 {name=l9 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 80 320 0 0 {name=l10 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 120 350 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 320 0 1 {name=l12 sig_type=std_logic lab=vss}
T {first gain stage, light load on the doubler} 60 370 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 360 320 0 0 {name=N2 model=pmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 380 290 0 1 {name=l13 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 340 320 0 0 {name=l14 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 380 350 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 320 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {p/n 4/3 for equal rise and fall} 320 370 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 620 320 0 0 {name=N3 model=nmos_lvt l=20n nfin=3 spiceprefix=}
C {lab_pin.sym} 640 290 0 1 {name=l17 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 600 320 0 0 {name=l18 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 640 350 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 320 0 1 {name=l20 sig_type=std_logic lab=vss}
T {first gain stage, matches N1} 580 370 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 880 320 0 0 {name=N4 model=pmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 900 290 0 1 {name=l21 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 860 320 0 0 {name=l22 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 900 350 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 320 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {matches N2} 840 370 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 100 540 0 0 {name=N5 model=nmos_lvt l=20n nfin=3 spiceprefix=}
C {lab_pin.sym} 120 510 0 1 {name=l25 sig_type=std_logic lab=second_p}
C {lab_pin.sym} 80 540 0 0 {name=l26 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 120 570 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 540 0 1 {name=l28 sig_type=std_logic lab=vss}
T {second stage, same ratio as the first} 60 590 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 360 540 0 0 {name=N6 model=pmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 380 510 0 1 {name=l29 sig_type=std_logic lab=second_p}
C {lab_pin.sym} 340 540 0 0 {name=l30 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 380 570 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 540 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {same trip point as N1 and N2} 320 590 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 620 540 0 0 {name=N7 model=nmos_lvt l=20n nfin=3 spiceprefix=}
C {lab_pin.sym} 640 510 0 1 {name=l33 sig_type=std_logic lab=second_n}
C {lab_pin.sym} 600 540 0 0 {name=l34 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 640 570 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 540 0 1 {name=l36 sig_type=std_logic lab=vss}
T {second stage, matches N5} 580 590 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 880 540 0 0 {name=N8 model=pmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 900 510 0 1 {name=l37 sig_type=std_logic lab=second_n}
C {lab_pin.sym} 860 540 0 0 {name=l38 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 900 570 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 540 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {matches N6} 840 590 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 100 760 0 0 {name=N9 model=nmos_lvt l=20n nfin=1 spiceprefix=}
C {lab_pin.sym} 120 730 0 1 {name=l41 sig_type=std_logic lab=second_n}
C {lab_pin.sym} 80 760 0 0 {name=l42 sig_type=std_logic lab=second_p}
C {lab_pin.sym} 120 790 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 760 0 1 {name=l44 sig_type=std_logic lab=vss}
T {weak latch, keeps the sides opposite} 60 810 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 360 760 0 0 {name=N10 model=pmos_lvt l=20n nfin=1 spiceprefix=}
C {lab_pin.sym} 380 730 0 1 {name=l45 sig_type=std_logic lab=second_n}
C {lab_pin.sym} 340 760 0 0 {name=l46 sig_type=std_logic lab=second_p}
C {lab_pin.sym} 380 790 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 760 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {weak latch, below the stage-1 gain} 320 810 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 620 760 0 0 {name=N11 model=nmos_lvt l=20n nfin=1 spiceprefix=}
C {lab_pin.sym} 640 730 0 1 {name=l49 sig_type=std_logic lab=second_p}
C {lab_pin.sym} 600 760 0 0 {name=l50 sig_type=std_logic lab=second_n}
C {lab_pin.sym} 640 790 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 760 0 1 {name=l52 sig_type=std_logic lab=vss}
T {weak latch, matches N9} 580 810 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 880 760 0 0 {name=N12 model=pmos_lvt l=20n nfin=1 spiceprefix=}
C {lab_pin.sym} 900 730 0 1 {name=l53 sig_type=std_logic lab=second_p}
C {lab_pin.sym} 860 760 0 0 {name=l54 sig_type=std_logic lab=second_n}
C {lab_pin.sym} 900 790 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 760 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {weak latch, matches N10} 840 810 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 100 980 0 0 {name=N13 model=nmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 120 950 0 1 {name=l57 sig_type=std_logic lab=out}
C {lab_pin.sym} 80 980 0 0 {name=l58 sig_type=std_logic lab=second_n}
C {lab_pin.sym} 120 1010 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 980 0 1 {name=l60 sig_type=std_logic lab=vss}
T {output, drives the 6-fin buffer input} 60 1030 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 360 980 0 0 {name=N14 model=pmos_lvt l=20n nfin=3 spiceprefix=}
C {lab_pin.sym} 380 950 0 1 {name=l61 sig_type=std_logic lab=out}
C {lab_pin.sym} 340 980 0 0 {name=l62 sig_type=std_logic lab=second_n}
C {lab_pin.sym} 380 1010 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 980 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {output, rise equal to fall} 320 1030 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 620 980 0 0 {name=N15 model=nmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 640 950 0 1 {name=l65 sig_type=std_logic lab=balance}
C {lab_pin.sym} 600 980 0 0 {name=l66 sig_type=std_logic lab=second_p}
C {lab_pin.sym} 640 1010 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 980 0 1 {name=l68 sig_type=std_logic lab=vss}
T {dummy load, keeps the latch symmetric} 580 1030 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 880 980 0 0 {name=N16 model=pmos_lvt l=20n nfin=3 spiceprefix=}
C {lab_pin.sym} 900 950 0 1 {name=l69 sig_type=std_logic lab=balance}
C {lab_pin.sym} 860 980 0 0 {name=l70 sig_type=std_logic lab=second_p}
C {lab_pin.sym} 900 1010 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 980 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {dummy load, matches N14} 840 1030 0 0 0.15 0.15 {}
