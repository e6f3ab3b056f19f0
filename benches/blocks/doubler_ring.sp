doubler chain driven by the ring

* supplies, one a cell for the currents
Vring vdd_ring 0 {vdd}
Vdoubler vdd_doubler 0 {vdd}
Vconverter vdd_converter 0 {vdd}
Vbuffer vdd_buffer 0 {vdd}
Vdivider vdd_divider 0 {vdd}
Vbias vdd_bias 0 {vdd}

* fixed tail bias, swept in the control block
Ireference vdd_ring tail 200u
Nmirror tail tail 0 0 nmos_lvt l=40n nfin=128
Ctail tail 0 {1p*cap_scale}

* bias diode as in bias_generator
Ibias vdd_bias bias 100u
Nbias bias bias 0 0 nmos_lvt l=20n nfin=4

* two stages, the second one crossed
Xstage1 ring1p ring1n ring2p ring2n cs1 tail vdd_ring 0 ring_stage
Xstage2 ring2p ring2n ring1n ring1p cs2 tail vdd_ring 0 ring_stage

* chain under test
Xdoubler cs1 cs2 doubledp doubledn bias vdd_doubler 0 doubler_amp
Xconverter doubledp doubledn cmos vdd_converter 0 cml_to_cmos
Xbuffer cmos clk_out vdd_buffer 0 output_buffer

* load, 20 fF and the divider clock input
Cload clk_out 0 {20f*cap_scale}
Ndivider_n divider_in clk_out 0 0 nmos_lvt l=20n nfin=3
Ndivider_p divider_in clk_out vdd_divider vdd_divider pmos_lvt l=20n nfin=3

* kick the ring off balance
.ic v(ring1p)=0.7 v(ring1n)=0.4

.options method=trap noopiter
.csparam supply={vdd}

.control
let half = supply / 2

* sweep the tail reference current
foreach reference 100u 200u 400u 700u
  alter Ireference dc = $reference
  tran 1p 6n 0 1p
  let ring = v(ring1p) - v(ring1n)
  let clk = v(clk_out)
  let doubled = v(cs1) - v(cs2)

  * measure the ring and the doubled clock after 2 ns
  meas tran ring_first when ring=0 rise=1 td=2n
  meas tran ring_last when ring=0 rise=5 td=2n
  meas tran clk_first when clk=$&half rise=1 td=2n
  meas tran clk_last when clk=$&half rise=9 td=2n
  meas tran clk_fall when clk=$&half fall=1 td=$&clk_first
  meas tran clk_next when clk=$&half rise=2 td=2n
  let ring_ghz = 4 / (ring_last - ring_first) / 1e9
  let clk_ghz = 8 / (clk_last - clk_first) / 1e9
  let duty = (clk_fall - clk_first) / (clk_next - clk_first)

  * measure levels and currents over whole cycles
  meas tran swing_max max clk from=$&ring_first to=$&ring_last
  meas tran swing_min min clk from=$&ring_first to=$&ring_last
  meas tran cs_max max doubled from=$&ring_first to=$&ring_last
  meas tran cs_min min doubled from=$&ring_first to=$&ring_last
  meas tran cs_level avg v(cs1) from=$&ring_first to=$&ring_last
  meas tran ring_current avg i(Vring) from=$&ring_first to=$&ring_last
  meas tran doubler_current avg i(Vdoubler) from=$&ring_first to=$&ring_last
  meas tran converter_current avg i(Vconverter) from=$&ring_first to=$&ring_last
  meas tran buffer_current avg i(Vbuffer) from=$&ring_first to=$&ring_last
  let cs_pp = cs_max - cs_min
  let ring_uw = -ring_current * supply * 1e6
  let doubler_uw = -doubler_current * supply * 1e6
  let converter_uw = -converter_current * supply * 1e6
  let buffer_uw = -buffer_current * supply * 1e6
  let rail = (swing_min lt 0.1 * supply) and (swing_max gt 0.9 * supply) and (abs(clk_ghz / ring_ghz - 2) lt 0.02)
  echo "point $reference ring_ghz $&ring_ghz clk_ghz $&clk_ghz cs_level $&cs_level cs_pp $&cs_pp min $&swing_min max $&swing_max duty $&duty ring_uw $&ring_uw doubler_uw $&doubler_uw converter_uw $&converter_uw buffer_uw $&buffer_uw rail_to_rail $&rail"
end
rusage totcpu
.endc
.end
