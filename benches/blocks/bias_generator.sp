bias generator start-up and currents

* supply and enable, rising at 2 ns through a kit buffer
Vsupply vdd 0 {vdd}
Venable enable_in 0 pwl(0 0 2n 0 2.03n {vdd})
Xbuffer 0 vdd enable_in enable BUFx2_ASAP7_75t_L

* generator loaded by the tail_dac reference diode
Xbias enable iref bias vdd 0 bias_generator
Vmeter iref iref_load 0
Nreference iref_load iref_load reference_source 0 nmos_lvt l=40n nfin=240
Rreference reference_source 0 {2.5k*res_scale}

* sense copy of the bias diode current, as doubler_amp mirrors it
Vsense vdd sense 0
Nsense sense_drain bias 0 0 nmos_lvt l=80n nfin=1024
Rsense sense sense_drain {100*res_scale}

.options method=trap noopiter abstol=1e-10
.csparam supply={vdd}
.tran 2p 40n

.control
run
meas tran off_current avg i(Vsupply) from=1n to=1.9n
meas tran iref_on avg i(Vmeter) from=30n to=40n
meas tran bias_v avg v(bias) from=30n to=40n
meas tran bias_copy avg i(Vsense) from=30n to=40n
let iref_90 = 0.9 * iref_on
meas tran iref_rise when i(Vmeter)=iref_90 cross=last
let start_ns = (iref_rise - 2.03e-9) * 1e9
let off_na = -off_current * 1e9
let iref_ua = iref_on * 1e6
let bias_ua = bias_copy * 1e6
echo "disabled_na = $&off_na"
echo "iref_ua = $&iref_ua"
echo "bias_v = $&bias_v"
echo "bias_copy_ua = $&bias_ua"
echo "start_ns = $&start_ns"
.endc
.end
