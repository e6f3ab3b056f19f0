* dco

.subckt dco band3 band2 band1 band0 fine6 fine5 fine4 fine3 fine2 fine1 fine0 filter_boost filter_bypass enable clk_out vdd vss

* references
Xbias enable iref bias vdd vss bias_generator

* tail current from band and fine codes
Xdac band3 band2 band1 band0 fine6 fine5 fine4 fine3 fine2 fine1 fine0 filter_boost filter_bypass iref tail vdd vss tail_dac

* two-stage ring, the second stage crossed back
Xstage1 ring1p ring1n ring2p ring2n cs1 tail vdd vss ring_stage
Xstage2 ring2p ring2n ring1n ring1p cs2 tail vdd vss ring_stage

* doubled clock from the common-source nodes
Xdoubler cs1 cs2 doubledp doubledn bias vdd vss doubler_amp
Xconverter doubledp doubledn cmos vdd vss cml_to_cmos
Xbuffer cmos clk_out vdd vss output_buffer

.ends dco
