* knitclock top level

.subckt knitclock ref rst_n clk_out lock addr3 addr2 addr1 addr0 wdata15 wdata14 wdata13 wdata12
+ wdata11 wdata10 wdata9 wdata8 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 write
+ rdata15 rdata14 rdata13 rdata12 rdata11 rdata10 rdata9 rdata8 rdata7 rdata6 rdata5 rdata4 rdata3
+ rdata2 rdata1 rdata0 vdd vdd_logic vss

* reference buffer, also the logic clock
Xref1 vss vdd ref ref_mid BUFx2_ASAP7_75t_L
Xref2 vss vdd ref_mid ref_buf BUFx4_ASAP7_75t_L

* loop logic through d_cosim
Xlogic ref_buf rst_n word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5
+ word4 word3 word2 word1 word0 sign up dn addr3 addr2 addr1 addr0 wdata15 wdata14 wdata13
+ wdata12 wdata11 wdata10 wdata9 wdata8 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0
+ write band3 band2 band1 band0 fine6 fine5 fine4 fine3 fine2 fine1 fine0 restart m4 m3 m2 m1 m0
+ lock rdata15
+ rdata14 rdata13 rdata12 rdata11 rdata10 rdata9 rdata8 rdata7 rdata6 rdata5 rdata4 rdata3 rdata2
+ rdata1 rdata0 filter_boost filter_bypass vdd_logic vss logic_cosim

* one kit buffer per control bit
Xbufband3 vss vdd band3 band_a3 BUFx2_ASAP7_75t_L
Xbufband2 vss vdd band2 band_a2 BUFx2_ASAP7_75t_L
Xbufband1 vss vdd band1 band_a1 BUFx2_ASAP7_75t_L
Xbufband0 vss vdd band0 band_a0 BUFx2_ASAP7_75t_L
Xbuffine6 vss vdd fine6 fine_a6 BUFx2_ASAP7_75t_L
Xbuffine5 vss vdd fine5 fine_a5 BUFx2_ASAP7_75t_L
Xbuffine4 vss vdd fine4 fine_a4 BUFx2_ASAP7_75t_L
Xbuffine3 vss vdd fine3 fine_a3 BUFx2_ASAP7_75t_L
Xbuffine2 vss vdd fine2 fine_a2 BUFx2_ASAP7_75t_L
Xbuffine1 vss vdd fine1 fine_a1 BUFx2_ASAP7_75t_L
Xbuffine0 vss vdd fine0 fine_a0 BUFx2_ASAP7_75t_L
Xbufm4 vss vdd m4 m_a4 BUFx2_ASAP7_75t_L
Xbufm3 vss vdd m3 m_a3 BUFx2_ASAP7_75t_L
Xbufm2 vss vdd m2 m_a2 BUFx2_ASAP7_75t_L
Xbufm1 vss vdd m1 m_a1 BUFx2_ASAP7_75t_L
Xbufm0 vss vdd m0 m_a0 BUFx2_ASAP7_75t_L
Xbufenable vss vdd rst_n enable_a BUFx2_ASAP7_75t_L
Xbufboost vss vdd filter_boost filter_boost_a BUFx2_ASAP7_75t_L
Xbufbypass vss vdd filter_bypass filter_bypass_a BUFx2_ASAP7_75t_L

* retime restart on the buffered reference
* The routed logic drives restart 0.19 to 0.33 ns after the reference edge, so a kit flop takes
* it on the next edge, and the resets follow that edge by one flop and one inverter at every
* corner. The buffer stands for the logic's output buffer. The hold buffer keeps a falling D
* at least 19 ps behind the clock at ff where d_cosim drives restart 1 ps after the edge, against
* a hold of at most 9 ps for the flop. The inverter has the drive of a BUFx2 output stage, for
* the divider, PFD and TDC resets.
Xbufrestart vss vdd restart restart_logic BUFx2_ASAP7_75t_L
Xholdrestart vss vdd restart_logic restart_d HB1xp67_ASAP7_75t_L
Xrestartflop vss vdd ref_buf restart_d restart_retimed_n DFFHQNx1_ASAP7_75t_L
Xrestartdrive vss vdd restart_retimed_n restart_a INVx2_ASAP7_75t_L

* oscillator, divider, detector
Xdco band_a3 band_a2 band_a1 band_a0 fine_a6 fine_a5 fine_a4 fine_a3 fine_a2 fine_a1 fine_a0
+ filter_boost_a filter_bypass_a enable_a clk_out vdd vss dco
Xdivider clk_out m_a4 m_a3 m_a2 m_a1 m_a0 restart_a div vdd vss divider
Xpfd ref_buf div restart_a up dn vdd vss pfd
Xtdc up dn restart_a word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5
+ word4 word3 word2 word1 word0 sign vdd vss tdc

* the logic's capture flops load the TDC and PFD outputs: a DFFHQNx1 D pin (0.59 fF in the kit's
* typical Liberty) and about 5 um of route at 0.2 fF/um, which scales with the wire loads
Cloadword15 word15 vss {0.59f+1f*wire_scale}
Cloadword14 word14 vss {0.59f+1f*wire_scale}
Cloadword13 word13 vss {0.59f+1f*wire_scale}
Cloadword12 word12 vss {0.59f+1f*wire_scale}
Cloadword11 word11 vss {0.59f+1f*wire_scale}
Cloadword10 word10 vss {0.59f+1f*wire_scale}
Cloadword9 word9 vss {0.59f+1f*wire_scale}
Cloadword8 word8 vss {0.59f+1f*wire_scale}
Cloadword7 word7 vss {0.59f+1f*wire_scale}
Cloadword6 word6 vss {0.59f+1f*wire_scale}
Cloadword5 word5 vss {0.59f+1f*wire_scale}
Cloadword4 word4 vss {0.59f+1f*wire_scale}
Cloadword3 word3 vss {0.59f+1f*wire_scale}
Cloadword2 word2 vss {0.59f+1f*wire_scale}
Cloadword1 word1 vss {0.59f+1f*wire_scale}
Cloadword0 word0 vss {0.59f+1f*wire_scale}
Cloadsign sign vss {0.59f+1f*wire_scale}
Cloadup up vss {0.59f+1f*wire_scale}
Cloaddn dn vss {0.59f+1f*wire_scale}

.ends knitclock
