Loop logic and registers
========================

The loop logic (knitclock_logic) closes the digital loop between the time-to-digital
converter and the tail DAC of the oscillator. It runs on the buffered 250 MHz
reference. On each falling reference edge it captures the detector word, the sign and
the two phase detector lines, and on the next rising edge it updates a
proportional-integral filter and registers the new band and fine codes. A first-order
sigma-delta dithers the fine LSB, so the mean fine code equals the filter output,
including its fraction.

After reset the logic starts the synthesizer by itself. A start-up sequencer waits for
the bias window and the ring, searches the band and then the fine code, pulls the loop in
with the acquisition gains, measures the fine-code gain and sets the tracking gains
from it, and then tracks until the lock detector asserts lock. A small register block
sets the channel and the gains, reports the state, and lets you stop the sequencer
and drive the codes by hand.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 12 60

   * - Port
     - Width
     - Direction
     - Function
   * - clk
     - 1
     - in
     - buffered reference clock
   * - rst_n
     - 1
     - in
     - reset, asserted low, asynchronous, released through a two-flop synchroniser
   * - tdc_word
     - 16
     - in
     - thermometer word of the detector, taken as a count of ones (16 is saturated)
   * - tdc_sign
     - 1
     - in
     - 1 when the reference edge led the divider edge
   * - tdc_up, tdc_dn
     - 1, 1
     - in
     - phase detector outputs, captured with the word
   * - addr, wdata, write
     - 4, 16, 1
     - in
     - register write port, taken on the rising edge
   * - band
     - 4
     - out
     - coarse band of the tail DAC
   * - fine
     - 7
     - out
     - fine code of the tail DAC (0 to 127)
   * - restart
     - 1
     - out
     - holds the dividers and resets the detector while asserted, through the boundary flop
   * - m
     - 5
     - out
     - divider ratio M (10 to 16)
   * - lock
     - 1
     - out
     - asserted while the loop is locked
   * - rdata
     - 16
     - out
     - register read data
   * - filter_boost
     - 1
     - out
     - connects the tail DAC's boost diode to the filtered gate in the first part of the
       bias window
   * - filter_bypass
     - 1
     - out
     - shorts the tail DAC's filter resistor for the whole bias window

Reading the detector
--------------------

The converter truncates, so a count k stands for a phase between k and k + 1 steps.
The logic reads every word as sign × (k + ½) steps. A word with tdc_sign = 1 means that
the oscillator is slow, so the fine code rises. Count 0 therefore reads as +½ or -½
step and the loop has no dead zone.

If tdc_up or tdc_dn is still high when the word is captured, the phase detector has
seen only one of its two edges. The two lines are asynchronous to the logic, so they
are captured with the word, registered once more on the next rising edge and then used
only for the saturation flag, one cycle after the word they belong to. The lock
detector, the sequencer and the calibration read that flag. The filter and the band
search take the word and tdc_sign alone.

The sign sampler reads dn on every up edge, so a divider edge that is still missing at
the capture reads slow. The word then holds the last closed comparison. During
acquisition that comparison is itself saturated unless the oscillator is more than
about 45 % slow. When the divider stops in lock, the word keeps its small count, and
the saturation flag alone drops lock after 16 cycles.

Register map
------------

.. list-table::
   :header-rows: 1
   :widths: 8 18 10 44 12

   * - Address
     - Name
     - Access
     - Fields
     - Reset
   * - 0x0
     - CONTROL
     - read/write
     - bit 0 TRACK, bit 1 ACQUIRE, bit 2 AUTOMATIC
     - 0x0004
   * - 0x1
     - CHANNEL
     - read/write
     - bits 4:0 divider ratio M, 10 to 16
     - 16
   * - 0x2
     - BAND
     - read/write
     - bits 3:0 band preset
     - 8
   * - 0x3
     - FINE
     - read/write
     - bits 6:0 fine preset, also loaded into the integrator
     - 64
   * - 0x4
     - KP
     - read/write
     - tracking Kp, bits 12:8 shift, bits 7:0 mantissa
     - 0x0A9E
   * - 0x5
     - KI
     - read/write
     - tracking Ki, bits 12:8 shift, bits 7:0 mantissa
     - 0x11E0
   * - 0x6
     - KP_ACQUIRE
     - read/write
     - acquisition Kp, bits 12:8 shift, bits 7:0 mantissa
     - 0x099E
   * - 0x7
     - KI_ACQUIRE
     - read/write
     - acquisition Ki, bits 12:8 shift, bits 7:0 mantissa
     - 0x0FE0
   * - 0x8
     - STATUS
     - read only
     - see below
     - 0x1140
   * - 0x9
     - INTEGRATOR_HIGH
     - read only
     - integrator bits 31:16 (code and top 8 fraction bits)
     - 0x4000
   * - 0xA
     - INTEGRATOR_LOW
     - read only
     - integrator bits 15:0
     - 0x0000
   * - 0xB
     - FRACTION
     - read/write
     - fraction of the preset fine code in 1/65536 LSB, loaded into the integrator with FINE
     - 0x0000
   * - 0xC
     - CAL_K
     - read only
     - calibrated K in TDC steps per reference cycle per fine LSB, 8 fraction bits
     - 0x0000

Addresses 0xD to 0xF read as zero and ignore writes. A read returns the register
selected by addr at the previous rising edge, so rdata is valid one cycle after you
set addr. The registers take writes from the second rising edge after rst_n rises,
because the reset synchroniser holds them for two edges.

A write to CHANNEL outside 10 to 16 is refused and changes nothing. A gain is legal
when it is zero, or when bits 15:13 are zero, the mantissa is at least 64 and the
shift is at most 23. Any other gain write is refused and changes nothing. A refused
write sets the WRITE_REFUSED status bit, and the next accepted write to CHANNEL or a
gain register clears it.

.. list-table:: STATUS fields
   :header-rows: 1
   :widths: 14 24 62

   * - Bits
     - Field
     - Meaning
   * - 6:0
     - FINE
     - fine code at the DAC
   * - 7
     - LOCK
     - the lock output
   * - 8
     - RESTART
     - the restart output
   * - 9
     - CALIBRATION_FAILED
     - the last calibration found no usable ramp pair or a K outside 0.25 to 1.6
   * - 10
     - WRITE_REFUSED
     - the last checked write (CHANNEL or a gain) was refused
   * - 11
     - BIAS_READY
     - the bias window has ended since the last reset
   * - 15:12
     - STATE
     - sequencer state, from the table below

.. list-table:: Sequencer states
   :header-rows: 1
   :widths: 10 18 72

   * - State
     - Name
     - Action
   * - 0
     - MANUAL
     - AUTOMATIC is 0, and the codes follow the manual bits
   * - 1
     - START
     - dividers held for at least 25 cycles (0.1 µs) while the ring starts, and until
       BIAS_READY is set
   * - 2
     - BAND
     - band search
   * - 3
     - FINE
     - fine search
   * - 4
     - PULL_IN
     - filter runs with the acquisition gains
   * - 5
     - CALIBRATE
     - gain calibration
   * - 6
     - TRACK
     - filter runs with the tracking gains, and the lock detector runs

Automatic start
---------------

AUTOMATIC is set by reset, so the sequencer runs the whole cold start with no register
write. To start at another channel, write CHANNEL once the registers take writes. A
legal channel write in automatic mode restarts the sequence at START, and m follows
the new channel while the dividers are held.

Each search trial sets the codes, holds restart for 4 cycles, releases it on a rising
edge and watches 24 detector words. Because restart also resets the phase detector, a
steady frequency error flips the sign at most once, so the trial is decided by the sum
of the last four words, never by one.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Step
     - Method
   * - band search
     - Four trials at fine 64 find the band bits from band 8 down, keeping a bit when the
       oscillator reads slow. A fifth trial at fine 106, half a band spacing above the
       middle of the band found, chooses between that band and the next.
   * - fine search
     - Five trials in the chosen band start at fine 64 and move by 32, 16, 8, 4 and 2. The
       result lies within about ±5 LSB of the target, because the first divider edge after
       a release may fall anywhere in a 0.25 ns window. If the result lies within 6 codes
       of either end, the band cannot hold the target, so the search moves one band that
       way and runs the five fine trials once more. The dividers are then restarted once
       more at the result.
   * - pull-in
     - The filter starts from the result with the acquisition gains until the error has
       stayed within ±3 steps for 16 cycles, for at most 256 cycles.
   * - calibration
     - The gain calibration below.
   * - tracking
     - The filter runs with KP and KI. Lock asserts after 32 cycles within ±3 steps.

The sequence restarts at START when lock is lost, when a legal channel is written, or
when tracking has run 1024 cycles without lock. None of these runs the bias window
again, so START then lasts 25 cycles. The sequencer bounds every wait by a
count, so a dead oscillator runs the sequence again and again, with
CALIBRATION_FAILED set, and never hangs.

Bias window
-----------

The tail DAC's reference filter (20 kΩ and 100 pF) starts from a rail when the bias is
enabled, and on its own it would take several microseconds to settle. rst_n is also the
analog bias enable, so every reset starts a counted bias window in which the tail DAC's
start path charges the filter quickly. Both filter_boost and filter_bypass are asserted
asynchronously with reset and stay high after it. filter_boost falls first, and
filter_bypass falls when the window ends, on the same edge that sets BIAS_READY. The
counts run from the rising edge on which the reset synchroniser releases the logic, the
second rising edge after rst_n rises.

.. list-table:: Bias window at the default parameters
   :header-rows: 1
   :widths: 34 22 22 22

   * - Event
     - Parameter
     - Cycles after the release
     - Rising edge after rst_n rises
   * - filter_boost falls
     - BIAS_BOOST_CYCLES = 75
     - 75 (0.3 µs)
     - 77
   * - filter_bypass falls, BIAS_READY set
     - BIAS_WINDOW_CYCLES = 150
     - 150 (0.6 µs)
     - 152
   * - restart falls for the first band trial
     -
     - 152
     - 154

START waits for BIAS_READY and for its own 25 cycles at once, so from reset the first
band trial comes three edges after the window ends and the window adds nothing to the
ring's start. The boundary flop releases the dividers on edge 155. The lock time counts
from the rise of rst_n and includes the window.

Only a reset starts the window again. A channel write, a loss of lock and manual mode
leave it running to its end, because none of them touches the bias. After a channel
write in the window, the sequence restarts at START and still waits for BIAS_READY.

The window also runs in manual mode. If you drive the codes by hand after a reset, wait
for BIAS_READY before you set TRACK, because the tail current is still settling until
then.

Both counts are parameters of startup_sequencer (BIAS_BOOST_CYCLES and
BIAS_WINDOW_CYCLES), and the tools read their defaults from that file. A window of zero
cycles sets BIAS_READY in reset and holds both outputs low. knitclock_logic passes its
own parameter BIAS_SETTLED = 1 down as a window of zero cycles. Only the preset image
uses it, for decks that start the filter at its settled charge (see Co-simulation in
ngspice below). STATUS then reads 0x1940 after reset in place of 0x1140.

Gain calibration
----------------

The calibration measures K, the phase change in TDC steps per reference cycle caused
by one fine LSB. While it ramps, the filter is held: the integrator and the output stay
frozen, and the fine code is the integrator plus a whole-code offset, still dithered.

#. It waits until the error has stayed within ±3 steps for 16 cycles (at most 256
   cycles).
#. It ramps the code up by one LSB until the phase has moved 6 steps, then down by one
   LSB until it has moved 6 steps back. From the mean of the two rates, which cancels a
   steady frequency error, it chooses the ramp step D so that an 8-cycle ramp moves the
   phase about 12 steps.
#. It closes the loop until four words in a row read within ±1 step (at most 64 cycles).
#. It ramps up by D for 8 cycles and down by D for 8 cycles, and takes the difference
   of the half sums of the 16 words. A pair that holds a saturated word is dropped and
   D is reduced by one. Every other pair ramps down first.
#. It repeats from step 3 until 4 pairs are kept or 8 have been tried.

The up and down ramps of a pair cancel a steady frequency error, and alternating the
order averages the truncation of the words. K is the sum of the pair results divided
by 64 times the sum of D over the kept pairs. The calibration then sets
Kp = α / K and Ki = α Kp / (4 ζ²), with α = 0.10 and ζ = 1.5, writes them to KP and KI,
and K to CAL_K. If no pair is usable, or K lies outside 0.25 to 1.6, it writes the
reset gains to KP and KI and sets CALIBRATION_FAILED.

Lock detector
-------------

The lock detector runs while the loop tracks, in automatic mode and with TRACK in
manual mode. It counts words within ±3 steps (count 2 or less, not stale).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Event
     - Rule
   * - lock asserts
     - 32 words in a row within ±3 steps
   * - lock drops on saturation
     - 16 saturated or stale words in a row
   * - lock drops on a phase slope
     - 64 words in a row outside ±3 steps with one sign

A 60 to 80 ps phase step saturates a few cycles and does not drop lock. In steady lock,
runs of one sign last up to about 17 cycles at ff, but those words lie inside the
window, so they do not count toward the slope rule.

Gains and number formats
------------------------

With e[k] the error read in cycle k, the filter computes the integrator
I[k] = clamp(I[k-1] + Ki e[k]) and the output y[k] = clamp(I[k] + Kp e[k]), both
clamped to 0 to 127. The fine code is the integer part of y[k] plus the carry of the
sigma-delta, which accumulates the fraction of y[k].

Each gain is a mantissa times a power of two, gain = mantissa × 2^-shift, in fine LSBs
per TDC step. Because the error is an odd number of half steps, the filter multiplies
2k + 1 by half of each gain, which is exact for every legal gain. The reset gains give
a normalised loop gain of 0.10 with a damping factor of 1.5 for K = 0.65. The
acquisition gear doubles the loop gain at the same damping, so its Ki is four times
larger.

.. list-table::
   :header-rows: 1
   :widths: 22 18 14 18

   * - Gain
     - Mantissa, shift
     - Value
     - Register
   * - KP
     - 158, 10
     - 0.1543
     - 0x0A9E
   * - KI
     - 224, 17
     - 0.001709
     - 0x11E0
   * - KP_ACQUIRE
     - 158, 9
     - 0.3086
     - 0x099E
   * - KI_ACQUIRE
     - 224, 15
     - 0.006836
     - 0x0FE0

To program a gain g, choose the largest shift for which round(g × 2^shift) is at most
255, and use that rounded value as the mantissa. The mantissa then lies between 128
and 255 and the rounding error is below 0.4 %. The calibration encodes its gains the
same way.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Quantity
     - Format
     - Note
   * - error
     - signed, half steps
     - ±1 to ±33 half steps (±½ to ±16½ TDC steps)
   * - scaled half gain
     - unsigned, 24 fraction bits
     - exact for shifts up to 23
   * - integrator
     - signed, 8 integer and 24 fraction bits
     - clamped to 0 to 127 fine LSBs
   * - filter output
     - signed, 8 integer and 24 fraction bits
     - integrator plus proportional term, clamped to 0 to 127
   * - sigma-delta residue
     - unsigned, 24 fraction bits
     - cleared on a preset

The integrator itself is clamped, not only the output. After a long saturation the
filter output therefore leaves 0 or 127 on the first cycle in which the error reverses.

The filter computes the output as one clamped sum of the integrator and both gain
steps, and adds the sigma-delta residue in the same sum. Because the proportional and
integral steps always share the error sign, the result is the same as clamping the
integrator first and dithering the clamped output after it. This shortens the path
from the falling-edge capture to the rising edge, which has half a reference period to
settle.

Timing
------

The detector word is captured on the falling reference edge, and the band and fine
codes are registered together on the rising edge half a period later. A word made at
reference edge k changes the fine code at rising edge k + 1, which is one reference
cycle of latency.

Restart falls on a rising edge. A kit flop clocked by the buffered reference at the
analog boundary passes it to the dividers, the PFD and the TDC on the next rising
edge, so the release follows that edge by one flop and one inverter at every corner,
whatever the routed delay of restart. The logic holds a mirror of that flop. The word
captured in the first cycle after the release at the boundary is taken before the
first comparison, so the filter, the searches and the lock detector start with the
word of the second cycle. m loads only while restart and its mirror are both asserted,
so it never changes while the dividers run.

Manual operation from a deck
----------------------------

A deck that presets the codes stops the sequencer first. Write CONTROL = 0 once the
registers take writes, then the presets, one write a reference cycle. Such a deck starts
the filter at its settled charge and runs the preset image, which has no bias window. Set addr, wdata
and write at or after a falling edge, and hold them until the next rising edge. From
the write of CONTROL = 0 on, the codes behave exactly as without a sequencer.

.. list-table::
   :header-rows: 1
   :widths: 10 18 16 56

   * - Order
     - Register
     - Data
     - Effect
   * - 1
     - CONTROL (0x0)
     - 0x0000
     - stops the sequencer, asserts restart, and the codes follow BAND and FINE
   * - 2
     - BAND (0x2)
     - band
     - band output changes on the next rising edge
   * - 3
     - FINE (0x3)
     - fine code
     - fine output and integrator load on the next rising edge
   * - 4
     - KP, KI (0x4, 0x5)
     - gains
     - optional, 0 runs the loop open
   * - 5
     - FRACTION (0xB)
     - fraction
     - optional; the integrator starts at FINE plus FRACTION/65536, and the fine output
       dithers to that mean once tracking starts
   * - 6
     - CHANNEL (0x1)
     - M
     - m follows while the dividers are held
   * - 7
     - CONTROL (0x0)
     - 0x0001
     - restart falls on the next rising edge, the dividers are released on the edge after,
       and the filter starts

While TRACK is 0, restart is asserted and the band and fine outputs follow the BAND
and FINE registers. When TRACK is set, restart is released on the next rising edge,
the boundary flop releases the dividers on the edge after, and the filter runs from
the preset. ACQUIRE selects KP_ACQUIRE and KI_ACQUIRE in place of
KP and KI. Writing CONTROL with AUTOMATIC set hands the codes back to the sequencer,
which starts again at START.

Special cases
-------------

A write to FINE while tracking by hand loads the integrator with the new code and the
FRACTION register, and clears the sigma-delta residue, on the next rising edge. A write
to CHANNEL while tracking by hand is held back, because m changes only while the
dividers are held. It reaches the divider two rising edges after you clear TRACK.

A gain written in automatic mode is used from the next cycle, until the next
calibration overwrites KP and KI.

The integrator is 32 bits wide and changes every cycle while tracking. Read
INTEGRATOR_HIGH first, because selecting it also latches the low half that
INTEGRATOR_LOW then returns.

Co-simulation in ngspice
------------------------

The subcircuit logic_cosim runs the same RTL in Icarus Verilog through the XSPICE
d_cosim model. ``make logic-vvp`` builds two images. build/logic/knitclock_logic.vvp
has the bias window and is the one that spice/logic_cosim.sp names.
build/logic/knitclock_logic_preset.vvp is compiled with BIAS_SETTLED = 1, and the
closed-loop decks of the lock bench name it in place of the first, because they start
from preset codes with the filter at its settled charge. The deck runner copies the
image into each run folder, and the model names it without a path.

Its ports are, in order: clk, rst_n, word15 to word0, sign, up, dn, addr3 to addr0,
wdata15 to wdata0, write, band3 to band0, fine6 to fine0, restart, m4 to m0, lock,
rdata15 to rdata0, filter_boost, filter_bypass, vdd_logic and vss. Icarus passes each vector port to d_cosim with
its most significant bit first, and the subcircuit lists every bus in that order. Each
input passes an adc_bridge with its threshold at half of vdd, and each output passes a
dac_bridge that swings from 0 to vdd. The bridges and d_cosim each add 1 ps of delay.
The bridge levels come from the vdd parameter, so you must hold vdd_logic at vdd.

Verification
------------

``python3 benches/logic.py`` compiles and runs the four testbenches below in Icarus
and prints failures, cases, unknown_outputs and cpu_s. ``pytest tests/test_logic.py``
runs the same testbenches, the bench's log reading and the planted logic fault.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Testbench
     - Checks
   * - tb/loop_filter_tb.sv
     - reset with no unknown output, register reset values, proportional and integral
       impulse and step responses against exact fixed-point arithmetic, 2000 random
       errors against a bit-exact model, Kp and Ki within 3 % at K = 0.4, 0.8 and 1.6,
       the sigma-delta mean over 256 cycles, saturation without wind-up, preset loads,
       the hold with an offset, falling-edge capture, the half-step reading and the
       stale lines, and the manual register sequence
   * - tb/logic_tb.sv
     - the logic in a closed loop around a SystemVerilog model of the oscillator,
       dividers and detector: cold start and lock at M = 10, 13 and 16, at K = 0.25 and
       1.6, with the target at the edge of a band, calibrated K within ±6 % from
       starting errors of -3 to +3 steps, Ki within 3 % at three fine gains, six
       saturated cycles and a 70 ps phase step, a stopped divider, a channel write,
       refused writes, a reference that stops for three cycles, a reset during
       calibration and a dead oscillator. The bias window's edges after enable, with
       BIAS_READY read in STATUS, no divider release while filter_boost or
       filter_bypass is high, and the window after a reset, a channel write and manual
       mode in its middle
   * - tb/logic_sweep_tb.sv
     - 141 cold starts in the same loop: TDC steps of 5.3, 6.8 and 9.0 ps at every
       channel with divider latencies of 0 to 250 ps, fine gains of 0.25 to 1.6 at
       M = 10, 13 and 16, and a 5.4 ps step with K = 0.73 at M = 10, 13 and 16, where
       every pair kept must ramp by 2 LSB or more. Each start is held to lock within
       5 µs of enable, 20 ps of phase and K within ±6 %, with no divider release in the
       bias window
   * - tb/reset_tb.sv
     - random inputs through 20 asynchronous resets, counting every output with an
       unknown bit, and the bias window after each release. The preset logic and a
       sequencer with a window of zero cycles run beside it, with both start-path
       outputs low throughout

The loop model in tb/loop_plant.sv takes the band table of the sign-off oscillator run
at tt (band 0 at fine 0 is 3.18 GHz, band 15 at fine 127 is 11.75 GHz, bands 8.2 %
apart with a fine span of 1.5 spacings), a 6.8 ps TDC step with ±16 steps, and a
divider latency of 0 to 250 ps. Its phase detector leaves up high and holds its last
word when the divider edge never comes, as the transistor detector does. All results
are from this model, not from transistors, and the model's tail current is settled
from enable. In the run of ``python3 benches/logic.py`` on this version (63 cases, no
failure), every cold start of the sweep locked within 4.26 µs of enable and every group
but the fine gain of 0.25 within 3.58 µs, the phase error after lock stayed within
5.9 ps, and every accepted calibration was within 3.7 % of the model's K.
