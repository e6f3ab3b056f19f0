v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_sign_delay} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=up}
C {ipin.sym} -200 40 0 0 {name=p2 lab=sign_data}
C {opin.sym} -160 80 0 0 {name=p3 lab=up_late}
C {iopin.sym} -180 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -180 160 0 0 {name=p5 lab=vss}
T {up edge delayed to match dn inside the sign sampler} 60 -140 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 100 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=3 spiceprefix=}
C {lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=up_mid}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=up}
C {lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {three fins, least load on up} 60 50 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 100 200 0 0 {name=N2 model=nmos_lvt l=20n nfin=3 spiceprefix=}
C {lab_pin.sym} 120 170 0 1 {name=l5 sig_type=std_logic lab=up_mid}
C {lab_pin.sym} 80 200 0 0 {name=l6 sig_type=std_logic lab=up}
C {lab_pin.sym} 120 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {equal to the pull-up} 60 250 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=3 spiceprefix=}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=up_late}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=up_mid}
C {lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {as N1, clocks the sampler} 360 50 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 200 0 0 {name=N4 model=nmos_lvt l=20n nfin=3 spiceprefix=}
C {lab_pin.sym} 420 170 0 1 {name=l13 sig_type=std_logic lab=up_late}
C {lab_pin.sym} 380 200 0 0 {name=l14 sig_type=std_logic lab=up_mid}
C {lab_pin.sym} 420 230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {equal to the pull-up} 360 250 0 0 0.15 0.15 {}
T {gate load on delayed dn, moves the sign flip to zero offset} 660 -140 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 700 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 720 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l18 sig_type=std_logic lab=sign_data}
C {lab_pin.sym} 720 30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {four fins put the flip within 0.5 to 2.5 ps at every corner} 660 50 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 700 200 0 0 {name=N6 model=nmos_lvt l=20n nfin=4 spiceprefix=}
C {lab_pin.sym} 720 170 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 200 0 0 {name=l22 sig_type=std_logic lab=sign_data}
C {lab_pin.sym} 720 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {gate load only, drain on its source} 660 250 0 0 0.15 0.15 {}
