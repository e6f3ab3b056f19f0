Logic co-simulation bench

.options method=trap noopiter
.include ../../../../spice/logic_cosim.sp

* supply and reference clock
vlogic vdd_logic 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)
rclock clock_source clk 200

* reset pulse, released between clock edges
* Start the reset high and pulse it low, so the asynchronous reset is entered on
* a falling edge of rst_n. The synchroniser releases the registers on the second
* rising edge after rst_n rises, so the first write is taken on the edge after
* that, at 13 ns.
vreset reset_source 0 pwl(0 {vdd} 0.5n {vdd} 0.53n 0 2n 0 2.03n {vdd})
rreset reset_source rst_n 200

* register writes, one a cycle from 10 ns
* CONTROL = 0, CHANNEL = 11, BAND = 3, FINE = 23, KP = 1.0 (0x0780), KI = 0 and
* CONTROL = 1, then STATUS is read. The values are asymmetric in bit order, so a
* reversed bus gives another code.
vwrite write_source 0 pwl(0 0 10n 0 10.03n {vdd} 38n {vdd} 38.03n 0)
rwrite write_source write 200
vaddr3 addr3_source 0 pwl(0 0 38n 0 38.03n {vdd})
raddr3 addr3_source addr3 200
vaddr2 addr2_source 0 pwl(0 0 26n 0 26.03n {vdd} 34n {vdd} 34.03n 0)
raddr2 addr2_source addr2 200
vaddr1 addr1_source 0 pwl(0 0 18n 0 18.03n {vdd} 26n {vdd} 26.03n 0)
raddr1 addr1_source addr1 200
vaddr0 addr0_source 0 pwl(0 0 14n 0 14.03n {vdd} 18n {vdd} 18.03n 0 22n 0 22.03n {vdd}
+ 26n {vdd} 26.03n 0 30n 0 30.03n {vdd} 34n {vdd} 34.03n 0)
raddr0 addr0_source addr0 200
vwdatakp wdata_kp_source 0 pwl(0 0 26n 0 26.03n {vdd} 30n {vdd} 30.03n 0)
rwdatakp wdata_kp_source wdata_kp 200
vwdata4 wdata4_source 0 pwl(0 0 22n 0 22.03n {vdd} 26n {vdd} 26.03n 0)
rwdata4 wdata4_source wdata4 200
vwdata3 wdata3_source 0 pwl(0 0 14n 0 14.03n {vdd} 18n {vdd} 18.03n 0)
rwdata3 wdata3_source wdata3 200
vwdata2 wdata2_source 0 pwl(0 0 22n 0 22.03n {vdd} 26n {vdd} 26.03n 0)
rwdata2 wdata2_source wdata2 200
vwdata1 wdata1_source 0 pwl(0 0 14n 0 14.03n {vdd} 26n {vdd} 26.03n 0)
rwdata1 wdata1_source wdata1 200
vwdata0 wdata0_source 0 pwl(0 0 14n 0 14.03n {vdd} 26n {vdd} 26.03n 0
+ 34n 0 34.03n {vdd} 38n {vdd} 38.03n 0)
rwdata0 wdata0_source wdata0 200

* detector words
* Eight ones lead from 40 ns to 66 ns (error +8.5), lag to 80 ns (error -8.5),
* then stop (error -0.5). Up alone is high from 88 ns to 96 ns and dn alone to
* 104 ns. Those captures set only the saturation flag, so the fine code keeps
* following the idle word.
vword word_source 0 pwl(0 0 40n 0 40.03n {vdd} 80n {vdd} 80.03n 0)
rword word_source word_low 200
vsign sign_source 0 pwl(0 0 40n 0 40.03n {vdd} 66n {vdd} 66.03n 0)
rsign sign_source sign 200
vup up_source 0 pwl(0 0 88n 0 88.03n {vdd} 96n {vdd} 96.03n 0)
rup up_source up 200
vdn dn_source 0 pwl(0 0 96n 0 96.03n {vdd} 104n {vdd} 104.03n 0)
rdn dn_source dn 200

xlogic clk rst_n 0 0 0 0 0 0 0 0
+ word_low word_low word_low word_low word_low word_low word_low word_low sign up dn
+ addr3 addr2 addr1 addr0
+ 0 0 0 0 0 wdata_kp wdata_kp wdata_kp wdata_kp 0 0 wdata4 wdata3 wdata2 wdata1 wdata0 write
+ band3 band2 band1 band0 fine6 fine5 fine4 fine3 fine2 fine1 fine0 restart
+ m4 m3 m2 m1 m0 lock
+ rdata15 rdata14 rdata13 rdata12 rdata11 rdata10 rdata9 rdata8
+ rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 filter_boost filter_bypass
+ vdd_logic 0 logic_cosim

.tran 1p 110n

.control
run
let failures = 0

* decode the buses at half the supply
let half = mean(v(vdd_logic)) / 2
let band_code = 8*(v(band3) gt half) + 4*(v(band2) gt half) + 2*(v(band1) gt half) + (v(band0) gt half)
let fine_code = 64*(v(fine6) gt half) + 32*(v(fine5) gt half) + 16*(v(fine4) gt half)
+ + 8*(v(fine3) gt half) + 4*(v(fine2) gt half) + 2*(v(fine1) gt half) + (v(fine0) gt half)
let m_code = 16*(v(m4) gt half) + 8*(v(m3) gt half) + 4*(v(m2) gt half) + 2*(v(m1) gt half) + (v(m0) gt half)
let restart_level = v(restart) gt half
let lock_level = v(lock) gt half
let boost_level = v(filter_boost) gt half
let bypass_level = v(filter_bypass) gt half
let rdata_code = 32768*(v(rdata15) gt half) + 16384*(v(rdata14) gt half) + 8192*(v(rdata13) gt half)
+ + 4096*(v(rdata12) gt half) + 2048*(v(rdata11) gt half) + 1024*(v(rdata10) gt half)
+ + 512*(v(rdata9) gt half) + 256*(v(rdata8) gt half) + 128*(v(rdata7) gt half)
+ + 64*(v(rdata6) gt half) + 32*(v(rdata5) gt half) + 16*(v(rdata4) gt half)
+ + 8*(v(rdata3) gt half) + 4*(v(rdata2) gt half) + 2*(v(rdata1) gt half) + (v(rdata0) gt half)

* start every result at -1
* A meas that fails leaves its vector unset, and an if on an unset vector takes
* the else branch, so a check whose measurement does not run would pass.
foreach result band_reset fine_reset m_reset restart_reset control_reset
+ band_preset m_preset fine_preset restart_held restart_fall clock_rise
+ fine_blanked fine_leading fine_leading_next fine_lagging fine_lagging_next
+ fine_idle fine_idle_next fine_up fine_up_next fine_dn fine_dn_next
+ status_held status_leading status_leading_next status_lagging status_lagging_next lock_peak
+ boost_least bypass_least
  let $result = -1
end

* check reset values
meas tran band_reset find band_code at=3n
meas tran fine_reset find fine_code at=3n
meas tran m_reset find m_code at=3n
meas tran restart_reset find restart_level at=3n
if band_reset ne 8 or fine_reset ne 64 or m_reset ne 16 or restart_reset ne 1
  echo FAIL reset: band $&band_reset fine $&fine_reset m $&m_reset restart $&restart_reset
  let failures = failures + 1
else
  echo PASS reset: band 8 fine 64 m 16 restart 1
end

* check the first read after reset
* CONTROL is presented at 13 ns, so this also shows the synchroniser released by then.
meas tran control_reset find rdata_code at=15n
if control_reset ne 4
  echo FAIL control read: $&control_reset where 4 is expected
  let failures = failures + 1
else
  echo PASS control read: 0x0004 automatic
end

* check the presets before tracking
meas tran band_preset find band_code at=27n
meas tran m_preset find m_code at=27n
meas tran fine_preset find fine_code at=31n
meas tran restart_held find restart_level at=39n
if band_preset ne 3 or m_preset ne 11 or fine_preset ne 23 or restart_held ne 1
  echo FAIL preset: band $&band_preset m $&m_preset fine $&fine_preset restart $&restart_held
  let failures = failures + 1
else
  echo PASS preset: band 3 m 11 fine 23 restart held
end

* check restart falls on the rising edge after the CONTROL write
meas tran restart_fall when v(restart)=half fall=1
meas tran clock_rise when v(clk)=half rise=11
let restart_lag = restart_fall - clock_rise
if restart_fall lt 0 or clock_rise lt 0 or restart_lag lt 0 or restart_lag gt 20p
  echo FAIL restart released at $&restart_fall s with the clock edge at $&clock_rise s
  let failures = failures + 1
else
  echo PASS restart released at $&restart_fall s which is $&restart_lag s after the clock edge
end

* check the fine code follows the detector
* With KP = 1.0 and KI = 0 the code is 23 plus the half-step error, so it
* dithers between the two codes either side and starts on the lower one. The
* boundary flop releases the dividers on the edge after restart falls, and the
* word of the cycle after that release is not used.
meas tran fine_blanked find fine_code at=51n
meas tran fine_leading find fine_code at=55n
meas tran fine_leading_next find fine_code at=59n
meas tran fine_lagging find fine_code at=75n
meas tran fine_lagging_next find fine_code at=79n
meas tran fine_idle find fine_code at=91n
meas tran fine_idle_next find fine_code at=95n
if fine_blanked ne 23 or fine_leading ne 31 or fine_leading_next ne 32 or fine_lagging ne 15
+ or fine_lagging_next ne 14 or fine_idle ne 23 or fine_idle_next ne 22
  echo FAIL fine: $&fine_blanked $&fine_leading $&fine_leading_next $&fine_lagging $&fine_lagging_next $&fine_idle $&fine_idle_next where 23 31 32 15 14 23 22 are expected
  let failures = failures + 1
else
  echo PASS fine: 23 on the first word then 31 32 leading and 15 14 lagging and 23 22 idle
end

* check up and dn leave the fine code to the word
* The logic bench checks the saturation flag that they set.
meas tran fine_up find fine_code at=95n
meas tran fine_up_next find fine_code at=99n
meas tran fine_dn find fine_code at=103n
meas tran fine_dn_next find fine_code at=107n
if fine_up ne 22 or fine_up_next ne 23 or fine_dn ne 22 or fine_dn_next ne 23
  echo FAIL up and dn: $&fine_up $&fine_up_next $&fine_dn $&fine_dn_next where 22 23 22 23 are expected
  let failures = failures + 1
else
  echo PASS up and dn: 22 23 22 23, the idle dither with either line high
end

* check the status read
meas tran status_held find rdata_code at=43n
meas tran status_leading find rdata_code at=59n
meas tran status_leading_next find rdata_code at=63n
meas tran status_lagging find rdata_code at=79n
meas tran status_lagging_next find rdata_code at=83n
if status_held ne 279 or status_leading ne 31 or status_leading_next ne 32 or status_lagging ne 15
+ or status_lagging_next ne 14
  echo FAIL status: $&status_held $&status_leading $&status_leading_next $&status_lagging $&status_lagging_next where 279 31 32 15 14 are expected
  let failures = failures + 1
else
  echo PASS status: 0x0117 then 0x001F 0x0020 then 0x000F 0x000E
end

* check lock stays low
meas tran lock_peak max lock_level from=3n to=110n
if lock_peak ne 0
  echo FAIL lock: high during the run
  let failures = failures + 1
else
  echo PASS lock: low from 3 ns to 110 ns
end

* check the start path stays on through the run
* The bias window lasts 150 cycles after the synchroniser's release, well past 110 ns,
* and STATUS read its bias-ready bit as 0 above.
meas tran boost_least min boost_level from=3n to=110n
meas tran bypass_least min bypass_level from=3n to=110n
if boost_least ne 1 or bypass_least ne 1
  echo FAIL start path: filter_boost low $&boost_least filter_bypass low $&bypass_least inside the bias window
  let failures = failures + 1
else
  echo PASS start path: filter_boost and filter_bypass high from 3 ns to 110 ns
end

echo $&failures failed checks
if failures > 0
  quit 1
end
quit 0
.endc

.end
