* area estimate test netlist

.subckt leaf a b vdd vss
N1 a b vss vss nmos_lvt l=20n nfin=4
N2 a b vdd vdd pmos_lvt l=40n nfin=2 m=2
R1 a vss {10k*res_scale} m=1
C1 a b {20f*cap_scale} m=1
* wire load, left out of the estimate
Cwire0 a 0 {0.15f*wire_scale}
.ends

.subckt knitclock a b vdd vss
X1 a b vdd vss leaf
X2 b a vdd vss
+ leaf
Xbuf vss vdd a b BUFx2_ASAP7_75t_L
Xlogic a b logic_cosim
.ends
