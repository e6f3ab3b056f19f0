pfd and tdc over a swept phase offset

* The divider period is one step longer than the reference, so every cycle adds 5 ps of offset.
.param period=4n offset_step=5p first_offset=-202.5p first_edge=1n
.param reset_on={first_edge+83*period+80p} reset_off={first_edge+85*period+1n}

* supplies, the detector on its own
Vdetector vdd_detector 0 {vdd}
Vbench vdd 0 {vdd}

* reference and divider edges through kit buffers
Vref ref_pad 0 pulse(0 {vdd} {first_edge} 30p 30p {period/2-30p} {period})
Xref1 0 vdd ref_pad ref_mid BUFx2_ASAP7_75t_L
Xref2 0 vdd ref_mid ref BUFx4_ASAP7_75t_L
Vdiv div_pad 0 pulse(0 {vdd} {first_edge+first_offset} 30p 30p {period/2-30p} {period+offset_step})
Xdiv1 0 vdd div_pad div_mid BUFx2_ASAP7_75t_L
Xdiv2 0 vdd div_mid div BUFx4_ASAP7_75t_L

* restart at power-up and once with up pending
Vreset reset_pad 0 pwl(0 {vdd} 500p {vdd} 530p 0 {reset_on} 0 {reset_on+30p} {vdd}
+ {reset_off} {vdd} {reset_off+30p} 0)
Xreset 0 vdd reset_pad reset BUFx2_ASAP7_75t_L

* detector and converter
Xpfd ref div reset up dn vdd_detector 0 pfd
Xtdc up dn reset word15 word14 word13 word12 word11 word10 word9 word8 word7 word6
+ word5 word4 word3 word2 word1 word0 sign vdd_detector 0 tdc

* one logic input and about 5 um of route on every output, as at the top level
Xload15 0 vdd word15 load15 INVx1_ASAP7_75t_L
Xload14 0 vdd word14 load14 INVx1_ASAP7_75t_L
Xload13 0 vdd word13 load13 INVx1_ASAP7_75t_L
Xload12 0 vdd word12 load12 INVx1_ASAP7_75t_L
Xload11 0 vdd word11 load11 INVx1_ASAP7_75t_L
Xload10 0 vdd word10 load10 INVx1_ASAP7_75t_L
Xload9 0 vdd word9 load9 INVx1_ASAP7_75t_L
Xload8 0 vdd word8 load8 INVx1_ASAP7_75t_L
Xload7 0 vdd word7 load7 INVx1_ASAP7_75t_L
Xload6 0 vdd word6 load6 INVx1_ASAP7_75t_L
Xload5 0 vdd word5 load5 INVx1_ASAP7_75t_L
Xload4 0 vdd word4 load4 INVx1_ASAP7_75t_L
Xload3 0 vdd word3 load3 INVx1_ASAP7_75t_L
Xload2 0 vdd word2 load2 INVx1_ASAP7_75t_L
Xload1 0 vdd word1 load1 INVx1_ASAP7_75t_L
Xload0 0 vdd word0 load0 INVx1_ASAP7_75t_L
Xloadsign 0 vdd sign loadsign INVx1_ASAP7_75t_L
Crouteword15 word15 0 {1f*wire_scale}
Crouteword14 word14 0 {1f*wire_scale}
Crouteword13 word13 0 {1f*wire_scale}
Crouteword12 word12 0 {1f*wire_scale}
Crouteword11 word11 0 {1f*wire_scale}
Crouteword10 word10 0 {1f*wire_scale}
Crouteword9 word9 0 {1f*wire_scale}
Crouteword8 word8 0 {1f*wire_scale}
Crouteword7 word7 0 {1f*wire_scale}
Crouteword6 word6 0 {1f*wire_scale}
Crouteword5 word5 0 {1f*wire_scale}
Crouteword4 word4 0 {1f*wire_scale}
Crouteword3 word3 0 {1f*wire_scale}
Crouteword2 word2 0 {1f*wire_scale}
Crouteword1 word1 0 {1f*wire_scale}
Crouteword0 word0 0 {1f*wire_scale}
Croutesign sign 0 {1f*wire_scale}

.include ../../../../spice/tdc.sp

.options method=trap noopiter abstol=1e-10
* keep only the written vectors; all nodes over 353 ns take gigabytes
.save v(ref) v(div) v(reset) v(up) v(dn) v(sign) v(word15) v(word14) v(word13)
+ v(word12) v(word11) v(word10) v(word9) v(word8) v(word7) v(word6) v(word5) v(word4) v(word3)
+ v(word2) v(word1) v(word0) i(Vdetector)
* Start from all nodes at zero, because the sampler stacks have no operating point at ff.
.tran 1p 353n uic

.control
set filetype=binary
run
write pfd_tdc.raw v(ref) v(div) v(reset) v(up) v(dn) v(sign) v(word15) v(word14) v(word13)
+ v(word12) v(word11) v(word10) v(word9) v(word8) v(word7) v(word6) v(word5) v(word4) v(word3)
+ v(word2) v(word1) v(word0) i(Vdetector)
.endc
.end
