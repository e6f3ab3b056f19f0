* Logic co-simulation wrapper

* Icarus hands d_cosim each vector port with its most significant bit first,
* so every bus below is listed from its top bit down.
.subckt logic_cosim clk rst_n
+ word15 word14 word13 word12 word11 word10 word9 word8
+ word7 word6 word5 word4 word3 word2 word1 word0 sign up dn
+ addr3 addr2 addr1 addr0
+ wdata15 wdata14 wdata13 wdata12 wdata11 wdata10 wdata9 wdata8
+ wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 write
+ band3 band2 band1 band0 fine6 fine5 fine4 fine3 fine2 fine1 fine0 restart
+ m4 m3 m2 m1 m0 lock
+ rdata15 rdata14 rdata13 rdata12 rdata11 rdata10 rdata9 rdata8
+ rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 filter_boost filter_bypass
+ vdd_logic vss

* sense the inputs at half the logic supply
ainputs [%vd(clk vss) %vd(rst_n vss)
+ %vd(word15 vss) %vd(word14 vss) %vd(word13 vss) %vd(word12 vss)
+ %vd(word11 vss) %vd(word10 vss) %vd(word9 vss) %vd(word8 vss)
+ %vd(word7 vss) %vd(word6 vss) %vd(word5 vss) %vd(word4 vss)
+ %vd(word3 vss) %vd(word2 vss) %vd(word1 vss) %vd(word0 vss) %vd(sign vss)
+ %vd(up vss) %vd(dn vss)
+ %vd(addr3 vss) %vd(addr2 vss) %vd(addr1 vss) %vd(addr0 vss)
+ %vd(wdata15 vss) %vd(wdata14 vss) %vd(wdata13 vss) %vd(wdata12 vss)
+ %vd(wdata11 vss) %vd(wdata10 vss) %vd(wdata9 vss) %vd(wdata8 vss)
+ %vd(wdata7 vss) %vd(wdata6 vss) %vd(wdata5 vss) %vd(wdata4 vss)
+ %vd(wdata3 vss) %vd(wdata2 vss) %vd(wdata1 vss) %vd(wdata0 vss) %vd(write vss)]
+ [d_clk d_rst_n
+ d_word15 d_word14 d_word13 d_word12 d_word11 d_word10 d_word9 d_word8
+ d_word7 d_word6 d_word5 d_word4 d_word3 d_word2 d_word1 d_word0 d_sign d_up d_dn
+ d_addr3 d_addr2 d_addr1 d_addr0
+ d_wdata15 d_wdata14 d_wdata13 d_wdata12 d_wdata11 d_wdata10 d_wdata9 d_wdata8
+ d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0 d_write]
+ logic_input
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* run the logic in Icarus
* The deck runner copies the Icarus image into the run folder.
alogic [d_clk d_rst_n
+ d_word15 d_word14 d_word13 d_word12 d_word11 d_word10 d_word9 d_word8
+ d_word7 d_word6 d_word5 d_word4 d_word3 d_word2 d_word1 d_word0 d_sign d_up d_dn
+ d_addr3 d_addr2 d_addr1 d_addr0
+ d_wdata15 d_wdata14 d_wdata13 d_wdata12 d_wdata11 d_wdata10 d_wdata9 d_wdata8
+ d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0 d_write]
+ [d_band3 d_band2 d_band1 d_band0
+ d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_restart
+ d_m4 d_m3 d_m2 d_m1 d_m0 d_lock
+ d_rdata15 d_rdata14 d_rdata13 d_rdata12 d_rdata11 d_rdata10 d_rdata9 d_rdata8
+ d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2 d_rdata1 d_rdata0
+ d_filter_boost d_filter_bypass]
+ knitclock_logic
.model knitclock_logic d_cosim simulation="ivlng"
+ sim_args=["knitclock_logic.vvp"] delay=1p

* drive the outputs to the logic supply level
* The bridges take their thresholds and levels from the vdd parameter, so
* vdd_logic must sit at vdd. It carries no current in this model.
aoutputs [d_band3 d_band2 d_band1 d_band0
+ d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_restart
+ d_m4 d_m3 d_m2 d_m1 d_m0 d_lock
+ d_rdata15 d_rdata14 d_rdata13 d_rdata12 d_rdata11 d_rdata10 d_rdata9 d_rdata8
+ d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2 d_rdata1 d_rdata0
+ d_filter_boost d_filter_bypass]
+ [%vd(band3 vss) %vd(band2 vss) %vd(band1 vss) %vd(band0 vss)
+ %vd(fine6 vss) %vd(fine5 vss) %vd(fine4 vss) %vd(fine3 vss)
+ %vd(fine2 vss) %vd(fine1 vss) %vd(fine0 vss) %vd(restart vss)
+ %vd(m4 vss) %vd(m3 vss) %vd(m2 vss) %vd(m1 vss) %vd(m0 vss) %vd(lock vss)
+ %vd(rdata15 vss) %vd(rdata14 vss) %vd(rdata13 vss) %vd(rdata12 vss)
+ %vd(rdata11 vss) %vd(rdata10 vss) %vd(rdata9 vss) %vd(rdata8 vss)
+ %vd(rdata7 vss) %vd(rdata6 vss) %vd(rdata5 vss) %vd(rdata4 vss)
+ %vd(rdata3 vss) %vd(rdata2 vss) %vd(rdata1 vss) %vd(rdata0 vss)
+ %vd(filter_boost vss) %vd(filter_bypass vss)]
+ logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=1p t_fall=1p

.ends logic_cosim
