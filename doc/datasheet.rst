knitclock datasheet
===================

knitclock is an all-digital frequency synthesizer IP that clocks a high-speed transceiver.
It multiplies a 250 MHz reference by N = 2M, with M from 10 to 16, and so gives 5.0 to
8.0 GHz in 500 MHz channels. It is designed on the ASAP7 LVT FinFETs at 0.7 V ±5 % for
-40 to 125 °C. The design is pre-layout. Every analog block is a schematic with an
estimated wire load, and no figure in this datasheet comes from an extracted layout.

The oscillator is a two-stage differential ring that runs at half the output rate. A
resistor-loaded amplifier (doubler_amp) subtracts the ring's two common-source nodes, which
carry twice the ring frequency 180° apart, so clk_out runs at twice the ring rate.
cml_to_cmos and output_buffer bring it to the rails. A TSPC divide-by-2 and a TSPC
divide-by-M return clk_out to the reference rate, and a phase-frequency detector (pfd) with a
16-stage time-to-digital converter (tdc) measures the phase error. The loop logic closes a
type-II digital loop on the fine code of the tail DAC, and a start-up sequencer finds the
band and the fine code, calibrates the loop gain and reports lock by itself.

.. list-table:: Summary
   :header-rows: 1
   :widths: 36 64

   * - Parameter
     - Value
   * - Output frequency
     - 5.0 to 8.0 GHz, 2M × 250 MHz, M = 10 to 16
   * - Reference
     - 250 MHz, also the logic clock
   * - Oscillator
     - 16 coarse bands, 7-bit fine code, two-stage ring at half the output rate
   * - Loop
     - type-II digital loop, 5 MHz bandwidth, gain calibrated at every start
   * - Supplies
     - vdd (analog blocks and kit buffers) and vdd_logic, 0.7 V ±5 %
   * - Temperature
     - -40 to 125 °C
   * - Kit and state
     - ASAP7 LVT, schematic level with 0.15 fF of wire load on every net, logic from RTL

Ports
-----

The top level (spice/knitclock.sp) has the ports below. The logic (knitclock_logic) sits
inside it and drives the band, fine and ratio lines of the analog blocks through one kit
buffer each. Its restart line is retimed by a kit flop (DFFHQNx1) on the buffered reference
at the analog boundary, so the dividers, the PFD and the TDC are released one reference cycle
after the logic drops restart, one kit cell's delay after that edge.

The reference must keep its duty cycle within 45 to 55 %. The logic captures the detector
word on the falling reference edge and uses it on the next rising edge, and its timing is
closed for that half period with the duty-cycle range and 20 ps of clock uncertainty.

.. list-table::
   :header-rows: 1
   :widths: 18 8 10 64

   * - Port
     - Width
     - Direction
     - Function
   * - ref
     - 1
     - in
     - 250 MHz reference with a duty cycle of 45 to 55 %. Two kit buffers (BUFx2, BUFx4) drive
       the detector and the logic clock.
   * - rst_n
     - 1
     - in
     - reset, asserted low. It also disables the bias generator, so the oscillator stops while
       reset is asserted. Every release of rst_n starts the bias window, in which the tail
       DAC's start path charges its reference filter (20 kΩ, 100 pF) from wherever the reset
       left it (see Cold start). The lock time counts from the release of rst_n.
   * - clk_out
     - 1
     - out
     - 5.0 to 8.0 GHz output from output_buffer, specified into 20 fF
   * - lock
     - 1
     - out
     - asserted while the loop is locked
   * - addr
     - 4
     - in
     - register address
   * - wdata
     - 16
     - in
     - register write data
   * - write
     - 1
     - in
     - write strobe, taken on the rising reference edge
   * - rdata
     - 16
     - out
     - register read data, valid one reference cycle after addr
   * - vdd
     - 1
     - supply
     - analog blocks and the kit buffers at their boundary
   * - vdd_logic
     - 1
     - supply
     - loop logic
   * - vss
     - 1
     - ground
     - common ground

Registers
---------

The register port runs on the buffered reference. The table summarises the map. The
document "Loop logic and registers" gives every field, the reset values, the gain format and
the write rules in its sections "Register map" and "Gains and number formats".

.. list-table::
   :header-rows: 1
   :widths: 8 20 12 60

   * - Address
     - Name
     - Access
     - Use
   * - 0x0
     - CONTROL
     - read/write
     - AUTOMATIC (set by reset) runs the start-up sequencer. With AUTOMATIC clear, TRACK
       and ACQUIRE run the filter by hand.
   * - 0x1
     - CHANNEL
     - read/write
     - divider ratio M, 10 to 16 (reset 16, 8.0 GHz)
   * - 0x2, 0x3, 0xB
     - BAND, FINE, FRACTION
     - read/write
     - presets of the band, the fine code and its fraction, for manual operation
   * - 0x4 to 0x7
     - KP, KI, KP_ACQUIRE, KI_ACQUIRE
     - read/write
     - tracking and acquisition gains, a mantissa and a shift each
   * - 0x8
     - STATUS
     - read only
     - fine code, LOCK, RESTART, CALIBRATION_FAILED, WRITE_REFUSED and the sequencer state
   * - 0x9, 0xA
     - INTEGRATOR_HIGH, INTEGRATOR_LOW
     - read only
     - the loop filter's integrator, code and fraction
   * - 0xC
     - CAL_K
     - read only
     - the loop gain K measured by the last calibration

Normal operation
----------------

Cold start
~~~~~~~~~~

Apply both supplies and the reference, then hold rst_n low for at least one reference
cycle and release it. The sequencer runs the whole start with no register write. Its state
can be read in STATUS bits 15:12.

#. START. The dividers are held while the bias generator and the ring start, until the
   bias window of 150 reference cycles (0.6 µs) after reset has ended and BIAS_READY
   (STATUS bit 11) is set. For the first 75 cycles filter_boost connects a boost branch of
   ten times the reference diode's current, at the same current density, to the tail DAC's
   reference gate, and filter_bypass shorts the filter's 20 kΩ. For the last 75 cycles the
   gain diode (four times the reference current) alone drives the 100 pF through the
   bypass, which removes the boost branch's offset. When filter_bypass falls the filter
   runs as designed. The window ends with the tail current within half a fine LSB of its final value (see Start from enable).
#. BAND. Five trials at fine code 64 find the band. Each trial restarts the dividers and
   is decided on the sum of its last four detector words.
#. FINE. Five trials in that band bring the fine code to within about ±5 LSB of the
   channel. A result near either end of the band moves the search one band and repeats it.
#. PULL_IN. The filter runs with the acquisition gains until the error has stayed within
   ±3 TDC steps for 16 cycles.
#. CALIBRATE. With the filter output frozen, the logic ramps the fine code up and down,
   measures K in TDC steps per reference cycle per fine LSB, sets KP and KI from it and
   writes K to CAL_K.
#. TRACK. The filter runs with the tracking gains. Lock is asserted after 32 words in a
   row within ±3 steps.

Lock time from cold start, bandwidth and peaking are given in the results table. Every
wait in the sequence is bounded by a count, so the sequence never hangs.

Start from enable
~~~~~~~~~~~~~~~~~

The bias start bench (``benches/bias_start.py``) runs bias_generator and tail_dac from
enable, with the filter capacitor uncharged, the two start pins driven through kit buffers
at the window's counts, band 8 fine 64 and the ring tails as the load, at a relative
tolerance of 1e-5. It gives the time after which the tail current stays within half a fine
LSB of its own final value, and the step of the tail current when the bypass opens. The
model bench runs the same transient at its own corner and gives the model's oscillator the
tail current's error from enable, so the lock times in the results table count from enable.

The results table below gives the time to half an LSB, the step at the opening and the least
margins at tt, ss and ff from the bias start bench of the sign-off run of bc091e3 (transistors);
the gate current of the devices on the filtered node reads -0.59, -0.82 and -0.35 nA there.

The filter bypass opens 0.608 us after enable, and BIAS_READY rises with it. Each margin is
Vds less the larger of Vdssat and 4kT/q, so at 125 C a device needs 137 mV of Vds to count
as saturated. The headroom rule of at least 50 mV is set at ss, 0.665 V and -40 C, where
``python3 -m knitclock.headroom --corner ss --temp -40 --vdd 0.665`` on f3a4911 gives the
doubler's tail 51.3 mV and the ring's tails -45.4 mV at band 15 fine 127 (cell/ring_tail_headroom
in signoff/pending), and the fine DAC's bits 2 and 3 miss it as well (cell/tail_dac_fine_headroom).
At ss and 125 C the first band mirror Nband keeps -29.1 mV by that measure at band 8 fine 64
(Vds 108 mV), and the doubler's tail 14.3 mV at band 0 fine 0; no row is set there, and the
bench prints them. At the crossings (``python3 -m knitclock.sweeps crossings --blocks
bias_start`` on 4245cad, transistors) the tail current is within 0.5 LSB from 0.223 us at
ss_cold, 0.333 us at ff_hot_low, 0.167 us at ff_slow_passives and 0.124 us at
ss_fast_passives, with steps at the opening of 0.070, 0.011, 0.014 and 0.109 LSB; their
margins are in the document "Crossings", section "Bias start at the crossings on the final
circuits".

A reset inside the window starts a new window at the next release, with the start path on
from wherever the filter was left. A channel write or a loss of lock inside the window
leaves it running to its end, and the sequence waits for BIAS_READY as after reset. If you
drive the codes by hand after a reset, wait for BIAS_READY first.

Changing channel
~~~~~~~~~~~~~~~~

Write M to CHANNEL. A legal write restarts the sequence at START, so the loop runs the whole
cold start again at the new channel and lock drops until it is found. A write outside 10 to
16 is refused and changes nothing.

.. list-table:: Channels
   :header-rows: 1
   :widths: 20 20 20

   * - M
     - N
     - clk_out
   * - 10
     - 20
     - 5.0 GHz
   * - 11
     - 22
     - 5.5 GHz
   * - 12
     - 24
     - 6.0 GHz
   * - 13
     - 26
     - 6.5 GHz
   * - 14
     - 28
     - 7.0 GHz
   * - 15
     - 30
     - 7.5 GHz
   * - 16
     - 32
     - 8.0 GHz

What you can read back
~~~~~~~~~~~~~~~~~~~~~~

Set addr and read rdata one reference cycle later. STATUS gives the fine code at the DAC,
LOCK, RESTART, the two error bits and the state. CAL_K gives the loop gain of the last
calibration, with 8 fraction bits, and INTEGRATOR_HIGH and INTEGRATOR_LOW give the filter's
integrator, whose integer part is the mean fine code. KP and KI read back the gains that the
calibration wrote.

Special cases
-------------

Calibration failure
~~~~~~~~~~~~~~~~~~~

If the calibration keeps no usable ramp pair, or measures K outside 0.25 to 1.6, it writes
the reset gains to KP and KI and sets CALIBRATION_FAILED (STATUS bit 9). The loop then
tracks with the reset gains, which give the specified bandwidth only for K near 0.65. A
dead oscillator makes every calibration fail, and the sequence then runs again and again
with the bit set.

Loss of lock
~~~~~~~~~~~~

Lock drops after 16 saturated or stale detector words in a row, or after 64 words in a row
outside ±3 steps with one sign. A stopped divider reads as saturated words, so it also drops
lock. When lock drops, or when tracking has run 1024 cycles without lock, the sequence
restarts at START. A phase step of 60 to 80 ps saturates a few cycles and does not drop
lock.

Manual mode
~~~~~~~~~~~

Write CONTROL = 0 to stop the sequencer. The codes then follow BAND and FINE, and restart
is asserted until TRACK is set. The write order and its timing are given in the section
"Manual operation from a deck" of "Loop logic and registers". Write CONTROL with AUTOMATIC
set to start the sequencer again.

Refused writes
~~~~~~~~~~~~~~

A CHANNEL write outside 10 to 16 or an illegal gain is refused and sets WRITE_REFUSED
(STATUS bit 10). The next accepted write to CHANNEL or a gain register clears it.

What is not built
~~~~~~~~~~~~~~~~~

Nothing analog is drawn, so there is no layout, extracted netlist or GDS of the analog
blocks, and every wire load is the 0.15 fF estimate. The random jitter is a model estimate,
because ngspice has no periodic noise analysis and its devices are silent in a transient
run. The oscillator range holds at the three named corners and, by the crossings bench, at
the four crossings of process, supply, temperature and resistor spread (document
"Crossings", section "The crossings bench"), and by the oscillator bench itself, which
counts band 0 fine 0 at the two cold crossings only from band 1 because its window there is
short (document "Crossings", section "The oscillator bench at the crossings"). At a fixed
code the output still rises about 0.7 % per 10 K above 25 C, so from a lock at 25 C the fine
range holds 8.0 GHz from -40 to about 103 C at ss and 118 C at tt (document "Crossings",
section "Drift over temperature"). The settled error of the whole transistor loop at tt
exceeds its limit when every wire load is doubled (document "Doubled wire loads", section
"Findings"). The open items table below lists every item that the sign-off run left open,
with its reason.

Results
-------

Every row of the specification and every row of the project's own is given below, at the
corners at which its bench runs. The source of each figure is one of these:

- schematic transistors: the schematic netlists of the analog blocks with their wire loads,
  the kit's standard cells with their parasitics at the digital boundaries, and the logic's
  RTL in ngspice through d_cosim.
- model: the ngspice loop model, whose oscillator, detector and divider figures are fitted on
  schematic transistors at the same corner inside the same bench. The jitter is an estimate
  from simulated sensitivities and device noise.
- routed logic: the logic after the OpenROAD flow, timed at its own slow and fast corners.
- logic RTL: the logic bench, which closes its loops around its own SystemVerilog model of
  the oscillator, dividers and detector in Icarus, with no transistor corner.

.. list-table:: Corners
   :header-rows: 1
   :widths: 12 14 14 16 22

   * - Corner
     - Models
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 0.700 V
     - 25 °C
     - nominal
   * - ss
     - slow
     - 0.665 V
     - 125 °C
     - +20 %
   * - ff
     - fast
     - 0.735 V
     - -40 °C
     - -20 %

.. results: written by python3 -m knitclock.datasheet

The tables of this part are written by ``python3 -m knitclock.datasheet`` from the folder of the sign-off run (``signoff run signoff/knitclock.toml``) of commit bc091e3. That run ended SIGNOFF OPEN, with every failing item listed in signoff/pending. Each figure is the one its bench printed in that run, in the run folder named in the row. The margin is the distance inside the limit at the corner where it is least, positive where the row holds.

.. list-table:: Specification and project rows
   :header-rows: 1
   :widths: 30 9 9 9 11 11 7 14 12

   * - Row
     - tt
     - ss
     - ff
     - Limit
     - Least margin
     - Status
     - Source
     - Run folder
   * - range_low: lowest output frequency, band 0 and fine code 0
     - 3.18 GHz
     - 3.33 GHz
     - 3.55 GHz
     - at most 5 GHz
     - +1.45 GHz (ff)
     - met
     - schematic transistors
     - spec/oscillator/{tt,ss,ff}
   * - range_high: highest output frequency, band 15 and fine code 127
     - 11.17 GHz
     - 10.11 GHz
     - 13.16 GHz
     - at least 8 GHz
     - +2.11 GHz (ss)
     - met
     - schematic transistors
     - spec/oscillator/{tt,ss,ff}
   * - band_overlap: least overlap of adjacent coarse bands, as a share of the narrower band
     - 34.4 %
     - 32.6 %
     - 33.1 %
     - at least 25 %
     - +7.6 % (ss)
     - met
     - schematic transistors
     - spec/oscillator/{tt,ss,ff}
   * - period_step: mean plus three sigma of the adjacent-period difference of the doubled output
     - 3.87 ps
     - not run
     - not run
     - at most 5 ps
     - +1.13 ps (tt)
     - met
     - schematic transistors, 30 mismatch seeds
     - spec/mismatch/tt
   * - lock_time_low: cold start to 5.0 GHz, band search and gain calibration included, to 20 ps of detector phase error
     - 2.85 µs
     - 2.92 µs
     - 2.91 µs
     - at most 5 µs
     - +2.08 µs (ss)
     - met
     - model
     - spec/model/{tt,ss,ff}
   * - lock_time_high: cold start to 8.0 GHz, band search and gain calibration included, to 20 ps of detector phase error
     - 2.64 µs
     - 2.92 µs
     - 2.73 µs
     - at most 5 µs
     - +2.08 µs (ss)
     - met
     - model
     - spec/model/{tt,ss,ff}
   * - bandwidth_min: least closed-loop bandwidth over the range after calibration
     - 5.17 MHz
     - 5.04 MHz
     - 5.24 MHz
     - at least 3.75 MHz
     - +1.29 MHz (ss)
     - met
     - model
     - spec/model/{tt,ss,ff}
   * - bandwidth_max: greatest closed-loop bandwidth over the range after calibration
     - 5.36 MHz
     - 5.33 MHz
     - 5.43 MHz
     - at most 6.25 MHz
     - +0.82 MHz (ff)
     - met
     - model
     - spec/model/{tt,ss,ff}
   * - peaking: greatest closed-loop peaking over the range after calibration
     - 0.56 dB
     - 0.37 dB
     - 0.67 dB
     - at most 1 dB
     - +0.33 dB (ff)
     - met
     - model
     - spec/model/{tt,ss,ff}
   * - jitter: integrated random jitter from 10 kHz to 100 MHz, a model estimate
     - not run
     - 4.62 ps
     - not run
     - at most 5 ps
     - +0.38 ps (ss)
     - met
     - model estimate
     - spec/model/ss
   * - lock_typical: worst detector phase error over the last 16 reference cycles
     - 9.5 ps
     - not run
     - not run
     - at most 20 ps
     - +10.5 ps (tt)
     - met
     - schematic transistors at tt, whole loop; at ss and ff the settling run, behavioural oscillator and dividers with the detector on transistors
     - spec/lock/tt
   * - lock_corners: worst detector phase error over the last 16 reference cycles
     - 9.5 ps
     - 10.0 ps
     - 9.5 ps
     - at most 20 ps
     - +10.0 ps (ss)
     - met
     - schematic transistors at tt, whole loop; at ss and ff the settling run, behavioural oscillator and dividers with the detector on transistors
     - spec/lock/{tt,ss,ff}
   * - lock_step: detector phase error at the start of the run
     - 59.7 ps
     - 59.9 ps
     - 60.1 ps
     - at least 50 ps
     - +9.7 ps (tt)
     - met
     - schematic transistors at tt, whole loop; at ss and ff the settling run, behavioural oscillator and dividers with the detector on transistors
     - spec/lock/{tt,ss,ff}
   * - lock_count: every divider period holds exactly N output periods
     - 1
     - 1
     - 1
     - at least 1
     - +0 (tt)
     - met
     - schematic transistors, tt whole loop, ss and ff ten-cycle run
     - spec/lock/{tt,ss,ff}
   * - lock_sign: the first corrections reduce the detector phase error
     - 1
     - 1
     - 1
     - at least 1
     - +0 (tt)
     - met
     - schematic transistors, tt whole loop, ss and ff ten-cycle run
     - spec/lock/{tt,ss,ff}
   * - agreement: largest difference of model and transistors on the phase-step response, as a share of the step
     - 10.7 %
     - 5.3 %
     - 7.6 %
     - at most 20 %
     - +9.3 % (tt)
     - met
     - model against schematic transistors
     - spec/lock/{tt,ss,ff}
   * - reference_spur: output sideband at the reference offset, locked at 8.0 GHz
     - -64.3 dBc
     - -58.0 dBc
     - -56.3 dBc
     - at most -35 dBc
     - +21.3 dBc (ff)
     - met
     - schematic transistors, tt whole loop, ss and ff ten-cycle run
     - spec/lock/{tt,ss,ff}
   * - power: analog supply power of the locked run plus the routed logic power
     - 9.21 mW
     - not run
     - not run
     - at most 32 mW
     - +22.79 mW (tt)
     - met
     - schematic transistors plus routed logic
     - spec/lock/tt
   * - logic_failures: failed checks of the logic bench
     - 0
     - not run
     - not run
     - at most 0
     - +0 (tt)
     - met
     - logic RTL in Icarus
     - spec/logic/tt
   * - logic_cases: cases of the logic bench
     - 63
     - not run
     - not run
     - at least 6
     - +57 (tt)
     - met
     - logic RTL in Icarus
     - spec/logic/tt
   * - logic_reset: unknown logic outputs after reset
     - 0
     - not run
     - not run
     - at most 0
     - +0 (tt)
     - met
     - logic RTL in Icarus
     - spec/logic/tt
   * - flow_period: clock period of the routed logic
     - 4.00 ns
     - not run
     - not run
     - at most 4 ns
     - +0.00 ns (tt)
     - met
     - routed logic
     - spec/flow/tt
   * - flow_derate: timing derate of the routed logic
     - 5.0 %
     - not run
     - not run
     - at least 5 %
     - +0.0 % (tt)
     - met
     - routed logic
     - spec/flow/tt
   * - setup_slow: setup slack at the flow's slow corner
     - 0.010 ns
     - not run
     - not run
     - at least 0 ns
     - +0.010 ns (tt)
     - met
     - routed logic
     - spec/flow/tt
   * - hold_slow: hold slack at the flow's slow corner
     - 0.038 ns
     - not run
     - not run
     - at least 0 ns
     - +0.038 ns (tt)
     - met
     - routed logic
     - spec/flow/tt
   * - setup_fast: setup slack at the flow's fast corner
     - 0.183 ns
     - not run
     - not run
     - at least 0 ns
     - +0.183 ns (tt)
     - met
     - routed logic
     - spec/flow/tt
   * - hold_fast: hold slack at the flow's fast corner
     - 0.007 ns
     - not run
     - not run
     - at least 0 ns
     - +0.007 ns (tt)
     - met
     - routed logic
     - spec/flow/tt
   * - route_violations: routing violations
     - 0
     - not run
     - not run
     - at most 0
     - +0 (tt)
     - met
     - routed logic
     - spec/flow/tt
   * - top_code_count: cml_to_cmos and both dividers count band 15 at fine 127, the top code the band search can try
     - 1
     - 1
     - 1
     - at least 1
     - +0 (tt)
     - met
     - schematic transistors, the model bench's block fits
     - spec/model/{tt,ss,ff}
   * - restart_offset: first divider edge after the release of restart, less the next reference edge, at 8.0 GHz
     - 72.0 ps
     - 148.7 ps
     - 77.6 ps
     - at least -250 and at most 250 ps
     - +101.3 ps (ss)
     - met
     - schematic transistors, the model bench's block fits
     - spec/model/{tt,ss,ff}
   * - lock_time_high_typical: cold start to 8.0 GHz at typical, band search and gain calibration included, to 20 ps of detector phase error
     - 2.64 µs
     - not run
     - not run
     - at most 5 µs
     - +2.36 µs (tt)
     - met
     - model
     - spec/model/tt
   * - dac_step_min: least fine DAC step at the major transitions, mean less three sigma over the seeds, at the band that holds 8.0 GHz, from DC operating points
     - 0.63 LSB
     - not run
     - not run
     - at least 0.5 LSB
     - +0.13 LSB (tt)
     - met
     - schematic transistors, 30 mismatch seeds
     - spec/mismatch/tt
   * - dac_step_max: greatest fine DAC step at the major transitions, mean plus three sigma over the seeds, at the band that holds 8.0 GHz, from DC operating points
     - 1.41 LSB
     - not run
     - not run
     - at most 1.5 LSB
     - +0.09 LSB (tt)
     - met
     - schematic transistors, 30 mismatch seeds
     - spec/mismatch/tt
   * - crossing_range_low: highest output frequency of band 0 at fine 0 over the four crossings, counted only where clk_out swings rail to rail
     - 4.54 GHz
     - not run
     - not run
     - at most 5 GHz
     - +0.46 GHz (tt)
     - met
     - bench of the project
     - spec/crossings/tt
   * - crossing_range_high: lowest output frequency of band 15 at fine 127 over the four crossings, counted only where clk_out swings rail to rail
     - 9.61 GHz
     - not run
     - not run
     - at least 8 GHz
     - +1.61 GHz (tt)
     - met
     - bench of the project
     - spec/crossings/tt
   * - tail_current_sigma: sigma of the ring's tail current over the seeds as a share of its mean, at the nominal circuit's 8.0 GHz code, from DC operating points of bias_generator and tail_dac with the ring tails held at the nominal cs level
     - 1.92 %
     - not run
     - not run
     - at most 3 %
     - +1.08 % (tt)
     - met
     - schematic transistors, 30 mismatch seeds
     - spec/mismatch/tt
   * - mismatch_range_low: band 0 at fine 0 at the mean plus three sigma of its tail current, from DC operating points per seed through the nominal circuit's frequency-per-current law of band 0, not a transient of each seed
     - 3.35 GHz
     - not run
     - not run
     - at most 5 GHz
     - +1.65 GHz (tt)
     - met
     - schematic transistors, 30 mismatch seeds
     - spec/mismatch/tt
   * - mismatch_range_high: band 15 at fine 127 at the mean less three sigma of its tail current, from DC operating points per seed through the nominal circuit's frequency-per-current law of band 15, not a transient of each seed
     - 10.7 GHz
     - not run
     - not run
     - at least 8 GHz
     - +2.73 GHz (tt)
     - met
     - schematic transistors, 30 mismatch seeds
     - spec/mismatch/tt
   * - bias_start: time from enable after which the tail current stays within 0.5 fine LSB of the deck's own final value, at band 8 fine 64, against the sequencer's bias window
     - 0.142 µs
     - 0.311 µs
     - 0.312 µs
     - at most 0.6 µs
     - +0.288 µs (ff)
     - met
     - schematic transistors, from enable
     - spec/bias_start/{tt,ss,ff}
   * - bias_open_step: distance of the tail current from its final value when the bypass opens, in fine LSB either way: the gate current across Rfilter, the switches' charge and what the start path has not settled
     - 0.057 LSB
     - 0.088 LSB
     - 0.007 LSB
     - at most 0.5 LSB
     - +0.412 LSB (ss)
     - met
     - schematic transistors, from enable
     - spec/bias_start/{tt,ss,ff}

Cells marked not run or not printed:

- period_step, ss, ff: the specification sets this row at typical, 8.0 GHz, with no trim
- jitter, tt, ff: the specification sets this row at the slow corner, 8.0 GHz
- lock_typical, ss, ff: lock on transistors at typical is a row of its own
- power, ss, ff: the specification sets power at typical, 8.0 GHz
- logic_failures, ss, ff: the logic bench runs once, with no transistor corner
- logic_cases, ss, ff: the logic bench runs once, with no transistor corner
- logic_reset, ss, ff: the reset test runs once, with no transistor corner
- flow_period, ss, ff: the flow times its own slow and fast corners in one run
- flow_derate, ss, ff: the flow times its own slow and fast corners in one run
- setup_slow, ss, ff: the flow times its own slow and fast corners in one run
- hold_slow, ss, ff: the flow times its own slow and fast corners in one run
- setup_fast, ss, ff: the flow times its own slow and fast corners in one run
- hold_fast, ss, ff: the flow times its own slow and fast corners in one run
- route_violations, ss, ff: the flow times its own slow and fast corners in one run
- lock_time_high_typical, ss, ff: the row on which the planted TDC sign fault is judged, so that the fault reruns the model bench once; lock_time_high holds the same limit at every corner
- dac_step_min, ss, ff: the mismatch bench varies the devices at typical, at the band that holds 8.0 GHz; it prints band 0 and band 15 as figures of their own
- dac_step_max, ss, ff: the mismatch bench varies the devices at typical, at the band that holds 8.0 GHz; it prints band 0 and band 15 as figures of their own
- crossing_range_low, ss, ff: the crossings bench runs once and sets its own four crossing points
- crossing_range_high, ss, ff: the crossings bench runs once and sets its own four crossing points
- tail_current_sigma, ss, ff: the mismatch bench varies the devices at typical
- mismatch_range_low, ss, ff: the mismatch bench varies the devices at typical
- mismatch_range_high, ss, ff: the mismatch bench varies the devices at typical

Stretch rows gate nothing. They are printed beside the binding rows that share their figure.

.. list-table:: Stretch rows
   :header-rows: 1
   :widths: 30 9 9 9 11 11 16 12

   * - Row
     - tt
     - ss
     - ff
     - Limit
     - Least margin
     - Source
     - Run folder
   * - period_step_stretch: stretch goal of period_step
     - 3.87 ps
     - not run
     - not run
     - at most 3 ps
     - -0.87 ps (tt)
     - schematic transistors, 30 mismatch seeds
     - spec/mismatch/tt
   * - jitter_stretch: stretch goal of jitter
     - not run
     - 4.62 ps
     - not run
     - at most 4 ps
     - -0.62 ps (ss)
     - model estimate
     - spec/model/ss
   * - logic_area: area of the routed logic
     - 971 µm²
     - not run
     - not run
     - no limit
     - none
     - routed logic
     - spec/flow/tt

- period_step_stretch, ss, ff: stretch goal at typical, 8.0 GHz, with no trim
- jitter_stretch, tt, ff: stretch goal at the slow corner, 8.0 GHz
- logic_area, ss, ff: reported for the datasheet, with no limit

Open items of the pending list of that commit, with their reasons:

.. list-table:: Open items
   :header-rows: 1
   :widths: 26 74

   * - Item
     - Reason
   * - ``cell/tail_dac_low_band_steps``
     - the mismatch bench on c1f80b0 (signoff sim mismatch --corner tt, 30 seeds, DC operating points) meets the step rows at the band that holds 8.0 GHz (band 11: 0.563 to 1.380 LSB) and prints the end bands as figures of their own: band 0 reads 0.365 to 1.648 LSB at 3 sigma (sigma 0.17 to 0.21 LSB at each major transition), outside 0.5 to 1.5 (the cause at band 0 is not analysed); band 15 reads 0.794 to 1.210 LSB at every major transition but fine 79 to 80, where seed 30's operating point at fine 79 read 4.443 mA against 4.154 mA at fine 80 (about 100 LSB) with the unary decoder's y7b node at 0.653 V, so that transition's bound (-33.7 to 31.8 LSB) is not a valid figure; the same bench at wire_scale 2 on c4ef907 read band 15 at 0.711 to 1.340 LSB and band 0 at 0.365 to 1.619 LSB, so the outlier is taken as a DC solution of one seed and was not examined further; a DAC whose steps hold at every band (the steered DAC) is not built
   * - ``crossing/oscillator_band0_window``
     - the oscillator bench, powered up from 0 V by uic inside its own transient, meets range_low, range_high and band_overlap at all four crossings (python3 -m knitclock.sweeps crossings --blocks oscillator -j 2 on 9a6520e, ff_slow_passives again on 432e083: ss_cold 2.651 to 9.393 GHz, ff_hot_low 4.257 to 12.65 GHz, ff_slow_passives 2.610 to 9.481 GHz, ss_fast_passives 4.512 to 13.42 GHz); at ss_cold and ff_slow_passives band 0 fine 0 runs but is not counted, because its 1.5 ns window holds one rising ring crossing (ff_slow_passives) or one clk_out rise in one half (ss_cold), so range_low there reads band 1 fine 0 and the overlap leaves out bands 0 and 1 (the crossings bench, 3.5 ns a code, reads band 0 fine 0 at 2.428 and 2.404 GHz); a ring rate from both zero crossings and a drift over whole periods, or longer segments, is not built
   * - ``crossing/tdc_zero_ff_hot_low``
     - make crossings: at ff with 0.665 V and 125 C the TDC reads a count of 1 from -12.5 to +12.5 ps, so the block bench's checks around zero error fail; not mended
   * - ``wire2/lock_typical``
     - with doubled wire loads (wire_scale 2, python3 -m knitclock.sweeps wire2 --wire 2 --benches lock on 8f98a3d, and python3 benches/lock.py at tt with wire_scale 2 on e6aa285) the tt whole transistor loop read a worst error of 20.6 ps over the last 16 comparisons against at most 20 (15.9 ps at 1x), because the TDC zero window widens with the wire load (count 1 first read at 18 to 20 ps at tt 2x against 8 ps at 1x, none up to 24 ps at ss 2x, benches/blocks/tdc_zero.py on 75c9cf7, the circuits of e6aa285) and reads every error inside it as half a step; four resizings (delay pairs of 6 to 8 fins, a 2-fin sampler front end, 4-fin start inverters alone and with that sampler, a BUFx2 stop buffer) did not hold the threshold at both loads; ss and ff hold at 2x (18.0 and 12.7 ps); a start path and sampler matched at every corner whose nodes carry several times the wire estimate is not built
   * - ``ci/flow_cpu``
     - make flow took 1,135 s of CPU with 2 cores in the sign-off run of .ci/run on 03013eb (1,297 and 1,301 s in runs of the same logic beside other work; 7,203 routed cells, every flow row met), against at most 8 minutes (480 s); four recorded trials with a smaller logic (1,721, 1,686, 1,452 and 1,297 s, Design failures, section "Flow CPU with a smaller logic") and the earlier router settings trials did not reach it, because detailed routing alone takes 884 to 1,034 s (a first pass of about 330 s and a second whole pass) and hardly falls with the cell count; a logic of about a third of this size or a faster detailed router is estimated to be needed and is not built
   * - ``stretch/jitter``
     - model bench at ss in the sign-off run of .ci/run on bc091e3: 4.62 ps against the 4 ps stretch row (the 5 ps row is met; 5.03 ps on 2a2b57a before the ring's 480-fin loads, Design failures, section Jitter at ss after the doubler's resizing); largest source the DCO ring devices 3.32 ps, then the tail DAC and bias 3.01 ps (4.75, 3.47 and 3.05 ps on bef0e21; 95 pA/rtHz of tail current noise at 100 MHz from the cascaded band mirrors after the filter); three recorded attempts (Design failures, section Quiet tail current without power): the widened core 4.67 ps at about 4.8 mW more supply, the narrow core unfiltered 10.05 ps, the narrow core with the filter 4.75 ps; a coarse DAC whose cells all steer from the filtered gate is not built
   * - ``cell/band_step_settle``
     - benches/blocks/band_step.py in make crossings on f8941c9: the band step (band 7 fine 64 to band 8 fine 0) ends 0.54 uA from its new operating point after 20 ns at tt (0.72 uA at ff hot-low, 0.57 uA at ss with fast passives), 1.5 to 2.4 % of the step against 1 % and about 0.2 fine LSB, while the fine step settles in 0.86 to 0.96 ns; the band 0 mirror's moving drains put charge on the filtered gate, which settles with the filter's 2 us; at ss cold and ff with slow passives the bench finds no operating point; cells that steer rather than switch are not built
   * - ``cell/ring_tail_headroom``
     - python3 -m knitclock.headroom --corner ss --temp -40 (0.665 V, res_scale 1.2): the ring_stage tail N7 keeps -45.4 mV beyond saturation at band 15 fine 127 at the trough of the cs cycle (Vds 60 mV against a Vdssat of 106 mV) and 63.0 mV on the cycle mean with the ring loads at 480 fins on f3a4911 (-44.4 mV with 512 fins), against at least 50 mV at the least; at each corner's own temperature the bias start bench in the sign-off run of .ci/run on bc091e3 gives the ring tails 27.2 mV (tt), 41.9 mV (ss, 125 C) and 35.0 mV (ff) at the least, and the doubler's tail at band 0 fine 0 34.1 mV (tt) and 14.3 mV (ss, 125 C), where no row is set (earlier, with the fine switches at 6 fins an LSB: 28.4, 43.4 and 36.0 mV at the least and 91 to 143 mV on the mean); at the crossings ss_fast_passives reads -18.8 mV (python3 -m knitclock.sweeps crossings --blocks bias_start on 4245cad); attempts, run with the fine switches at 6 fins an LSB and each with the DAC's output diode Ndiode widened with the tails to keep the ratio: (1) tail 2048 fins, -31.3 mV; (2) pair 2048 fins and loads 1024 and 1536 fins besides, 7.4 mV, with the doubler tail at band 0 fine 0 down to 39.5 mV; (3) pair 4096 fins, loads 1024 and 1536 fins, tail 4096 fins, 32.0 mV (115.3 mV on the mean), doubler tail 58.1 mV, top code 9.26 GHz against 10.21 GHz in the same deck, the best figure; wider loads reach 43.5 mV (1536 and 2304 fins, top code 8.03 GHz, doubler tail 40.5 mV) and 50.7 mV (2048 and 3072 fins, top code 7.15 GHz, doubler tail 26.5 mV), and a tail of 8192 fins with the widest loads, 48.7 mV, stopped the doubling (oscillator bench at ss: clk_out 9.09 GHz on a ring of 5.23 GHz); the cs trough rises only with a wider pair or wider loads, which raise the doubler's common node at band 0 and cut the top frequency; none of the attempts is kept, and a doubler whose tail tolerates a higher cs (for example a wider PMOS pair) or a ring on a lower supply stack is not built
   * - ``cell/tail_dac_fine_headroom``
     - python3 -m knitclock.headroom --corner ss --temp -40: at band 15 fine 127 fine bits 2 and 3 (2 fins of switch an LSB) keep -62.8 mV beyond saturation and the unary cells (3 fins an LSB) 37.0 mV, against at least 50 mV; every switch at 6 fins an LSB (6, 12, 24, 48 and 96 fins) gave every fine and unary cell 71.1 mV at ss cold (128.6, 92.8 and 168.0 mV at tt, ss and ff) and range_low 3.351, range_high 11.74 GHz and band_overlap 34.3 % at tt, but the mismatch bench at tt (signoff sim mismatch --corner tt) then read the band that holds 8.0 GHz (band 10) at 0.4022 to 1.5119 LSB, both at fine 95 to 96 (sigma 0.185 LSB there against 0.10 before), against 0.609 to 1.387 LSB on the same bench without the change, so the change is not kept; the cause at fine 95 to 96 is not analysed
   * - ``knitclock:faults:ring_probe_load``
     - listed miss of the planted fault: the 60 fF probe on ring1p moved the mismatch bench's period_step from 3.87 to 4.10 ps at tt with the 480-fin ring loads (python3 benches/mismatch.py --corner tt on f3a4911 and on a copy patched with the fault), under its 5 ps limit, so no item goes from pass to fail; with the 512-fin loads of bec744a it read 5.013 ps and was caught by 0.013 ps, and in the sign-off run of .ci/run on 2a589d4 it read 4.65 ps (7.05 to 7.12 ps on the circuits with the 80 fF differential stage capacitor); each ring output carries about 243 fF to ground (the noise budget's kick estimate at ss), so the same slip moves alternate periods little; the planted case is kept as it is, and the second circuit fault that is caught is bias_bypass_inverted

.. list-table:: Power at 8.0 GHz, tt
   :header-rows: 1
   :widths: 30 14 40

   * - Figure
     - Value
     - Source
   * - analog supply power, locked run
     - 8.40 mW
     - lock bench at tt, schematic transistors
   * - logic power
     - 0.81 mW
     - flow bench, routed logic
   * - total (row power, at most 32 mW)
     - 9.21 mW
     - lock bench at tt, transistors plus routed logic

.. list-table:: Area
   :header-rows: 1
   :widths: 30 18 40

   * - Part
     - Area
     - Source
   * - analog blocks and kit buffers
     - 53,517 µm²
     - estimate from device counts (knitclock.area on the netlists of this tree)
   * - logic
     - 971 µm²
     - flow bench, routed logic
   * - in all
     - 54,488 µm²
     - estimate plus routed logic

.. end of the written results

Power by block
--------------

The locked run at tt gives only the total supply power of the analog blocks. The power by
block comes from a separate deck at tt (``make power-split``). It places the same leaf
subcircuits and loads as the top level, each block on its own supply, with the reference
and the code bits through the same kit buffers. The deck runs open loop at the code that
the lock bench's block fits choose for 8.0 GHz, releases the dividers on a reference edge,
and moves the later reference edges so that the detector compares edges a few ps apart, as
in lock. The logic is not in the deck. Its power comes from the routed flow and is given in
the results above.

.. power by block: written by python3 -m knitclock.power_split

These figures are written by ``python3 -m knitclock.power_split`` (commit d6d9b52).

.. list-table:: Supply power by block at tt, 8.0 GHz code, schematic transistors
   :header-rows: 1
   :widths: 40 30 15 15

   * - Block
     - Group
     - Power
     - Group budget
   * - tail_dac and both ring_stage
     - ring and tail DAC
     - 7,635 µW
     - 10.0 mW
   * - doubler_amp
     - doubler_amp
     - 376 µW
     - 1.5 mW
   * - cml_to_cmos
     - cml_to_cmos and output_buffer
     - 27.0 µW
     - 2.5 mW
   * - output_buffer into 20 fF
     - cml_to_cmos and output_buffer
     - 103 µW
     -
   * - tspc_divide2
     - dividers
     - 13.7 µW
     - 1.5 mW
   * - divider_m at M = 16
     - dividers
     - 9.8 µW
     -
   * - pfd
     - pfd and tdc
     - 3.9 µW
     - 0.5 mW
   * - tdc
     - pfd and tdc
     - 9.2 µW
     -
   * - bias_generator
     - bias_generator
     - 226 µW
     - 0.3 mW
   * - reference buffer (BUFx2, BUFx4)
     - kit buffers at the boundary
     - 0.94 µW
     - not budgeted
   * - code, restart and enable buffers (18 BUFx2)
     - kit buffers at the boundary
     - 0.02 µW
     -
   * - sum
     -
     - 8.40 mW
     - 16.3 mW (20.3 mW with the logic)

The code was band 11 fine 75, which gave 7.998 GHz at clk_out. Power is the mean over two reference periods (8 ns), in which the detector compared edges -41 and -40 ps apart.
The command took 154 s of CPU, with one thread for each ngspice run (AMD EPYC).
The locked run's analog supply power at tt is 8.40 mW, so the blocks sum to +0.00 mW (+0.0 %) from it.

.. end of the power by block

In the sign-off run of 46a6e07 the locked run at tt read 11.51 mW of analog supply power
(``lock.analog_power_mw``) on the widened bias core of that time, and the blocks above
summed to within 0.5 % of it. The two runs
differ in ways that nearly cancel. The locked run draws its supply through 0.5 Ω with
on-chip decoupling, holds a fine code about 9 LSB higher for the same output (the in-loop
offset that the lock bench records), dithers that code, and averages over its settled
cycles, while this deck holds one code on ideal supplies for two reference periods. With
the Vgs/R reference and the filtered tail DAC of c1f80b0 the ring and tail DAC take about
91 % of the power and bias_generator 2.6 % (0.220 mW, inside its 0.3 mW share).

Area
----

Nothing analog is drawn, so the analog area is an estimate from device counts. Every
transistor is taken as its fins at the kit's 27 nm fin pitch by its gates at the 54 nm
contacted gate pitch, with a gate longer than the kit's 20 nm taken as that many gates in
series (ASAP7 design rule manual, rules FIN.S.1, GATE.S.1 and GATE.W.1). The sum is
multiplied by 3 as an allowance for diffusion breaks, dummy gates, contacts, local wiring,
wells and guard rings. The ideal resistors are taken as strips of 500 Ω a square, 0.1 µm
wide at a 0.2 µm pitch, and the ideal capacitors as metal fringe capacitors of 2 fF/µm².
The kit's standard cells are counted at their size in the kit's LEF. The wire load
capacitors and the logic's capture loads stand for wiring and are left out. The logic's
area is the routed flow's and is given in the results above.

.. analog area: written by python3 -m knitclock.area

This table is written by ``python3 -m knitclock.area`` (from build/netlists and spice/ of commit 3286e59). Every figure in it is an estimate from device counts, not a layout figure.

.. list-table:: Analog area estimate by subcircuit
   :header-rows: 1
   :widths: 26 10 10 10 14 14 16

   * - Subcircuit
     - Copies
     - Devices
     - Fins
     - Transistors, drawn
     - Resistors and capacitors
     - Estimate
   * - tail_dac
     - 1
     - 129
     - 104,656
     - 299.66 µm²
     - 51,606.60 µm²
     - 52,505.6 µm²
   * - ring_stage
     - 2
     - 18
     - 68,608
     - 200.06 µm²
     - 0.00 µm²
     - 600.2 µm²
   * - bias_generator
     - 1
     - 20
     - 3,823
     - 14.08 µm²
     - 271.02 µm²
     - 313.3 µm²
   * - doubler_amp
     - 1
     - 7
     - 4,608
     - 22.39 µm²
     - 0.26 µm²
     - 67.4 µm²
   * - cml_to_cmos
     - 1
     - 20
     - 42
     - 0.06 µm²
     - 24.20 µm²
     - 24.4 µm²
   * - tdc_stage
     - 17
     - 238
     - 544
     - 0.79 µm²
     - 0.00 µm²
     - 2.4 µm²
   * - knitclock
     - 1
     - 25
     - 0
     - 0.00 µm²
     - 0.00 µm²
     - 2.0 µm²
   * - pfd
     - 1
     - 6
     - 0
     - 0.00 µm²
     - 0.00 µm²
     - 1.0 µm²
   * - tdc_start_stop
     - 1
     - 10
     - 10
     - 0.01 µm²
     - 0.00 µm²
     - 0.4 µm²
   * - tspc_flop_reset
     - 4
     - 40
     - 80
     - 0.12 µm²
     - 0.00 µm²
     - 0.3 µm²
   * - output_buffer
     - 1
     - 4
     - 70
     - 0.10 µm²
     - 0.00 µm²
     - 0.3 µm²
   * - tspc_flop_set
     - 3
     - 33
     - 66
     - 0.10 µm²
     - 0.00 µm²
     - 0.3 µm²
   * - tspc_tap_flop
     - 1
     - 24
     - 48
     - 0.07 µm²
     - 0.00 µm²
     - 0.2 µm²
   * - tspc_divide2
     - 1
     - 14
     - 36
     - 0.05 µm²
     - 0.00 µm²
     - 0.2 µm²
   * - tap_decode
     - 1
     - 26
     - 26
     - 0.04 µm²
     - 0.00 µm²
     - 0.1 µm²
   * - divider_inverter
     - 5
     - 10
     - 20
     - 0.03 µm²
     - 0.00 µm²
     - 0.1 µm²
   * - tdc_sign_delay
     - 1
     - 6
     - 20
     - 0.03 µm²
     - 0.00 µm²
     - 0.1 µm²
   * - tdc
     - 1
     - 2
     - 10
     - 0.01 µm²
     - 0.00 µm²
     - 0.0 µm²
   * - analog, in all
     -
     - 632
     - 182,667
     - 537.6 µm²
     - 51,902.1 µm²
     - 53,518 µm²

.. end of the analog area

The tail DAC dominates the estimate, because its 100 pF reference filter capacitor takes
about 50,000 µm² at the estimate's stated density for a metal fringe capacitor, 2 fF/µm².
The capacitor stays an ideal capacitor, as the specification has it. A MOS capacitor of the
kit on this node would leak through its gate (about 1 nA per 10,000 fins for nmos_lvt and
10 nA for pmos_lvt at 125 °C), and that current across the 20 kΩ would move the gate by
tens of fine LSB where half an LSB is about 60 µV. The capacitor is not made smaller
either. For the same time constant a smaller capacitor needs a larger resistor, whose noise
power grows with R, and the tail DAC and bias already take the second largest share of the
jitter budget (see the jitter table). The ring stages count their stage capacitance as the
fins of their off devices.

Plots
-----

.. figure:: tuning_curves.png

   Tuning curves of every band at fine codes 0 and 127 at tt, ss and ff from the oscillator
   bench of the sign-off run of bc091e3, and at tt with doubled wire loads from ``signoff sim
   signoff/knitclock.toml oscillator --corner tt --at=wire_scale=2.0`` on bc091e3, drawn by
   ``python3 -m knitclock.plots tuning``.

.. figure:: lock_transient.png

   Detector phase error of the whole transistor loop at tt after a 60 ps step at 8.0 GHz,
   with the model's step beside it, drawn by ``knitclock.plots`` from the per-cycle table of
   the tt lock run of the sign-off run that its title names.

.. figure:: phase_noise.png

   Phase noise by source at ss, 8.0 GHz, from the model bench at ss in the sign-off run of
   bc091e3 (4.62 ps from 10 kHz to 100 MHz), drawn by ``python3 -m
   knitclock.plots noise``. It is a model
   estimate from simulated sensitivities and device noise, not a simulation of noise.

.. figure:: routed_logic.png

   The loop logic after the OpenROAD flow (``make flow`` on 46a6e07 in the sign-off run),
   drawn by ``make routed-picture`` with the metals only.
