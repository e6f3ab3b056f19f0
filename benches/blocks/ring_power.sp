ring and tail DAC power near 8 GHz out

* supplies, one a block for the currents
Vring vdd_ring 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vdoubler vdd_doubler 0 {vdd}

* band 11 (1011), fine 30 (0011110), near 4.0 GHz in the ring at typical
Vband3 band3 0 {vdd}
Vband2 band2 0 0
Vband1 band1 0 {vdd}
Vband0 band0 0 {vdd}
Vfine6 fine6 0 0
Vfine5 fine5 0 0
Vfine4 fine4 0 {vdd}
Vfine3 fine3 0 {vdd}
Vfine2 fine2 0 {vdd}
Vfine1 fine1 0 {vdd}
Vfine0 fine0 0 0
Venable enable 0 {vdd}

* references, DAC, ring and the doubler as the cs load
Xbias enable iref bias vdd_bias 0 bias_generator
Xdac band3 band2 band1 band0 fine6 fine5 fine4 fine3 fine2 fine1 fine0 0 0 iref tail vdd_ring 0 tail_dac
Xstage1 ring1p ring1n ring2p ring2n cs1 tail vdd_ring 0 ring_stage
Xstage2 ring2p ring2n ring1n ring1p cs2 tail vdd_ring 0 ring_stage
Xdoubler cs1 cs2 doubledp doubledn bias vdd_doubler 0 doubler_amp

* kick the ring off balance
.ic v(ring1p)={vdd} v(ring1n)={0.6*vdd}

.options method=trap noopiter
.csparam supply={vdd}
.tran 1p 5n

.control
run
let ring = v(ring1p) - v(ring1n)
meas tran t_first when ring=0 rise=5
meas tran t_last when ring=0 rise=13
meas tran ring_current avg i(Vring) from=$&t_first to=$&t_last
meas tran bias_current avg i(Vbias) from=$&t_first to=$&t_last
meas tran ring_max max ring from=$&t_first to=$&t_last
meas tran ring_min min ring from=$&t_first to=$&t_last
let ring_ghz = 8 / (t_last - t_first) / 1e9
let out_ghz = 2 * ring_ghz
let ring_dac_mw = -ring_current * supply * 1e3
let bias_mw = -bias_current * supply * 1e3
let ring_peak_v = (ring_max - ring_min) / 2
echo "ring_ghz = $&ring_ghz"
echo "out_ghz = $&out_ghz"
echo "ring_dac_mw = $&ring_dac_mw"
echo "bias_mw = $&bias_mw"
echo "ring_peak_v = $&ring_peak_v"
rusage totcpu
.endc
.end
