v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_start_stop} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=up}
C {ipin.sym} -200 40 0 0 {name=p2 lab=dn}
C {opin.sym} -160 80 0 0 {name=p3 lab=start}
C {opin.sym} -160 120 0 0 {name=p4 lab=stop}
C {iopin.sym} -180 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -180 200 0 0 {name=p6 lab=vss}
T {start falls on the earlier edge} 60 -140 0 0 0.2 0.2 {}
C {NOR2x1_ASAP7_75t_L.sym} 150 0 0 0 {name=Xstart}
C {lab_pin.sym} 150 -40 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 150 40 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 110 -10 0 0 {name=l3 sig_type=std_logic lab=up}
C {lab_pin.sym} 110 10 0 0 {name=l4 sig_type=std_logic lab=dn}
C {lab_pin.sym} 190 0 0 1 {name=l5 sig_type=std_logic lab=start_early}
T {falls on the earlier of up and dn} 100 60 0 0 0.15 0.15 {}
C {BUFx2_ASAP7_75t_L.sym} 350 0 0 0 {name=Xstartbuf}
C {lab_pin.sym} 350 -40 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 350 40 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 310 0 0 0 {name=l8 sig_type=std_logic lab=start_early}
C {lab_pin.sym} 390 0 0 1 {name=l9 sig_type=std_logic lab=start_late}
T {matches the stop buffer} 300 60 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 560 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 580 -30 0 1 {name=l10 sig_type=std_logic lab=start_mid}
C {lab_pin.sym} 540 0 0 0 {name=l11 sig_type=std_logic lab=start_late}
C {lab_pin.sym} 580 30 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 1 {name=l13 sig_type=std_logic lab=vdd}
T {two fins, the fine part of the match} 520 50 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 560 200 0 0 {name=N2 model=nmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 580 170 0 1 {name=l14 sig_type=std_logic lab=start_mid}
C {lab_pin.sym} 540 200 0 0 {name=l15 sig_type=std_logic lab=start_late}
C {lab_pin.sym} 580 230 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 200 0 1 {name=l17 sig_type=std_logic lab=vss}
T {equal to the pull-up} 520 250 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 760 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 780 -30 0 1 {name=l18 sig_type=std_logic lab=start}
C {lab_pin.sym} 740 0 0 0 {name=l19 sig_type=std_logic lab=start_mid}
C {lab_pin.sym} 780 30 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 0 0 1 {name=l21 sig_type=std_logic lab=vdd}
T {drives the first stage, as N1} 720 50 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 760 200 0 0 {name=N4 model=nmos_lvt l=20n nfin=2 spiceprefix=}
C {lab_pin.sym} 780 170 0 1 {name=l22 sig_type=std_logic lab=start}
C {lab_pin.sym} 740 200 0 0 {name=l23 sig_type=std_logic lab=start_mid}
C {lab_pin.sym} 780 230 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 200 0 1 {name=l25 sig_type=std_logic lab=vss}
T {equal to the pull-up} 720 250 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 960 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=1 spiceprefix=}
C {lab_pin.sym} 980 -30 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l27 sig_type=std_logic lab=start_mid}
C {lab_pin.sym} 980 30 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 0 0 1 {name=l29 sig_type=std_logic lab=vdd}
T {gate load only, keeps a zero count at slow corners} 920 50 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 960 200 0 0 {name=N6 model=nmos_lvt l=20n nfin=1 spiceprefix=}
C {lab_pin.sym} 980 170 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 200 0 0 {name=l31 sig_type=std_logic lab=start_mid}
C {lab_pin.sym} 980 230 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 200 0 1 {name=l33 sig_type=std_logic lab=vss}
T {drain on its source, as N5} 920 250 0 0 0.15 0.15 {}
T {stop rises on the later edge} 60 360 0 0 0.2 0.2 {}
C {AND2x2_ASAP7_75t_L.sym} 150 500 0 0 {name=Xstop}
C {lab_pin.sym} 150 460 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 150 540 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 110 490 0 0 {name=l36 sig_type=std_logic lab=dn}
C {lab_pin.sym} 110 510 0 0 {name=l37 sig_type=std_logic lab=up}
C {lab_pin.sym} 190 500 0 1 {name=l38 sig_type=std_logic lab=stop_early}
T {rises on the later of up and dn} 100 560 0 0 0.15 0.15 {}
C {BUFx4_ASAP7_75t_L.sym} 350 500 0 0 {name=Xstopbuf}
C {lab_pin.sym} 350 460 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 350 540 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 310 500 0 0 {name=l41 sig_type=std_logic lab=stop_early}
C {lab_pin.sym} 390 500 0 1 {name=l42 sig_type=std_logic lab=stop}
T {drives sixteen sampler clocks} 300 560 0 0 0.15 0.15 {}
