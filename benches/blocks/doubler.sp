doubler chain from a 2f pair on cs1 and cs2

* sweep points, output frequency and cs amplitude
.param fout=3.5e9 amplitude=20m level=0.15

* supplies, one a cell for the currents
Vdoubler vdd_doubler 0 {vdd}
Vconverter vdd_converter 0 {vdd}
Vbuffer vdd_buffer 0 {vdd}
Vdivider vdd_divider 0 {vdd}
Vbias vdd_bias 0 {vdd}

* bias diode as in bias_generator
Ibias vdd_bias bias 100u
Nbias bias bias 0 0 nmos_lvt l=80n nfin=1024

* cs1 and cs2, 180 degrees apart behind 1 kohm
Vcs1 source1 0 dc {level} ac 1 sin({level} {amplitude} {fout} 0 0 0)
Vcs2 source2 0 dc {level} sin({level} {amplitude} {fout} 0 0 180)
Rcs1 source1 cs1 1k
Rcs2 source2 cs2 1k

* chain under test
Xdoubler cs1 cs2 doubledp doubledn bias vdd_doubler 0 doubler_amp
Xconverter doubledp doubledn cmos vdd_converter 0 cml_to_cmos
Xbuffer cmos clk_out vdd_buffer 0 output_buffer

* load, 20 fF and the divider clock input
Cload clk_out 0 {20f*cap_scale}
Ndivider_n divider_in clk_out 0 0 nmos_lvt l=20n nfin=3
Ndivider_p divider_in clk_out vdd_divider vdd_divider pmos_lvt l=20n nfin=3

.options method=trap noopiter
.csparam supply={vdd}

.control
let half = supply / 2

* measure the input capacitance of inp at 8 GHz
ac lin 1 8e9 8e9
let cin_ff = imag((v(source1) - v(cs1)) / 1k / v(cs1)) / (2 * pi * 8e9) * 1e15
echo "input_capacitance_ff = $&cin_ff"

* sweep the doub* sweep the doubled frequency
foreach frequency 3.5e9 5e9 6.5e9 8e9 10e9 12.6e9
  alterparam fout = $frequency
  reset
  let stop = 32 / $frequency
  tran 1p $&stop 0 1p
  let skip = 8 / $frequency
  let clk = v(clk_out)
  let doubled = v(doubledp) - v(doubledn)
  let input_difference = v(cs1) - v(cs2)

  * measure frequency and duty cycle over 20 cycles
  meas tran first_edge when clk=$&half rise=10
  meas tran last_edge when clk=$&half rise=30
  meas tran falling_edge when clk=$&half fall=1 td=$&first_edge
  meas tran next_edge when clk=$&half rise=11
  let clk_ghz = 20 / (last_edge - first_edge) / 1e9
  let duty = (falling_edge - first_edge) / (next_edge - first_edge)

  * measure swings after the coupling capacitors settle
  meas tran swing_max max clk from=$&skip
  meas tran swing_min min clk from=$&skip
  meas tran doubled_max max doubled from=$&skip
  meas tran doubled_min min doubled from=$&skip
  let doubled_pp = doubled_max - doubled_min

  * The delay runs to the next clk_out edge, so it holds only while the chain is faster than one period.
  meas tran input_edge when input_difference=0 rise=10
  meas tran output_edge when clk=$&half rise=1 td=$&input_edge
  let delay_ps = (output_edge - input_edge) * 1e12

  * measure power of each cell
  meas tran doubler_current avg i(Vdoubler) from=$&first_edge to=$&last_edge
  meas tran converter_current avg i(Vconverter) from=$&first_edge to=$&last_edge
  meas tran buffer_current avg i(Vbuffer) from=$&first_edge to=$&last_edge
  let doubler_uw = -doubler_current * supply * 1e6
  let converter_uw = -converter_current * supply * 1e6
  let buffer_uw = -buffer_current * supply * 1e6

  * judge rail to rail at the stimulus frequency
  let rail = (swing_min lt 0.1 * supply) and (swing_max gt 0.9 * supply) and (abs(clk_ghz * 1e9 / $frequency - 1) lt 0.01)
  echo "point $frequency clk_ghz $&clk_ghz min $&swing_min max $&swing_max duty $&duty delay_ps $&delay_ps doubled_pp $&doubled_pp doubler_uw $&doubler_uw converter_uw $&converter_uw buffer_uw $&buffer_uw rail_to_rail $&rail"
end
rusage totcpu
.endc
.end
