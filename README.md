# knitclock

knitclock is an all-digital frequency synthesizer IP that clocks a high-speed transceiver.
It multiplies a 250 MHz reference by N = 2M (M = 10 to 16) to give 5.0 to 8.0 GHz in
500 MHz channels. It is designed on ASAP7 LVT FinFETs at 0.7 V ±5 %, from -40 to 125 °C,
pre-layout, and simulated in ngspice with the loop logic in SystemVerilog.

The oscillator is a two-stage differential ring that runs at half the output rate. Its two
common-source (tail) nodes carry twice the ring frequency, 180° apart, and a resistor-loaded
amplifier subtracts them, so the output runs at twice the ring rate while the ring outputs
drive only the next stage. A TSPC divide-by-2 and a TSPC divide-by-M return the output to the
reference rate, a PFD and a 16-stage TDC measure the phase error, and the logic closes a
type-II digital loop on the DCO's fine code.

```
 ref 250 MHz -> ref buffer -+-> pfd --up/dn--> tdc (16 stages, sign) --word--> logic
                            |    ^    |                                        (PI filter, sigma-delta,
                            |    |    +------------ up, dn ------------------>  sequencer, band and
                            |    | div 250 MHz                                  fine search, gain
                            |  divider (TSPC /2, then /M) <- restart            calibration, lock
                            |    ^ clk_out 5-8 GHz                              detector, registers)
                            |  output_buffer <- cml_to_cmos <- doubler_amp <- cs1, cs2   |band |fine
                            |                                                  ^          |     | lock
                            +-> logic clock                  ring_stage x2 <- tail_dac <--+-----+
                                bias_generator -> tail_dac, doubler_amp
```

## How the loop starts

After reset the logic starts the synthesizer by itself. rst_n also enables the bias, so
every release of rst_n starts a counted bias window of 150 reference cycles (0.6 µs). For its
first 75 cycles the logic's filter_boost connects a boost branch to the tail DAC's reference
gate, and for all 150 its filter_bypass shorts the reference filter's 20 kΩ, so the filter's
100 pF charges in a fraction of its own 2 to 3 µs time constant. The logic holds its first band
trial until the window ends and BIAS_READY (STATUS bit 11) is set. It then searches the band
in five trials (binary over the four band bits, then one between the two nearest bands) and
the fine code in five more, each decided on its last four TDC words, pulls
the loop in with the acquisition gains, measures the fine-code gain K with the filter output
frozen and sets the tracking gains from it, and then tracks until the lock detector asserts
`lock`. Every TDC word is read as sign × (count + ½) steps, and a comparison whose `up` or `dn`
line is still high at the capture counts as saturated, so a stopped divider drops lock and
restarts the sequence. doc/registers.rst describes the registers, the states and the status
bits, and how you stop the sequencer and drive the codes by hand.

## Results

Every figure below comes from the sign-off run of `.ci/run` on a clean clone of bc091e3
with an empty HOME, on the ngspice 45 build that CI runs (`signoff run
signoff/knitclock.toml`). That run ended SIGNOFF OPEN, with every failing item listed in signoff/pending. "Transistors" means the schematic netlists
of every analog block with 0.15 fF of wire load on every net, the kit's LVT standard cells with
their parasitics at the digital boundaries, and the logic's RTL through ngspice's d_cosim.
"Model" means the ngspice loop model (model/README.md), whose block figures come from transistor
runs at the same corner inside the same bench. No figure is from an extracted layout, because
nothing analog is drawn. The tables are written by `python3 -m knitclock.results` from that
run's folder.

| Row (limit) | tt | ss | ff | Bench, source |
|---|---|---|---|---|
| Lowest output, band 0 at fine 0 (at most 5.0 GHz) | 3.18 GHz | 3.33 GHz | 3.55 GHz | oscillator, transistors |
| Highest output, band 15 at fine 127 (at least 8.0 GHz) | 11.17 GHz | 10.11 GHz | 13.16 GHz | oscillator, transistors |
| Least overlap of adjacent bands (at least 25 %) | 34.4 % | 32.6 % | 33.1 % | oscillator, transistors |
| Adjacent-period difference at 8.0 GHz, mean plus 3 sigma of 30 seeds (at most 5 ps, stretch 3 ps) | 3.87 ps |  |  | mismatch, transistors |
| Doubler tail current sigma over 30 seeds | 4.62 % |  |  | mismatch, transistors, DC operating points |
| Least fine DAC step at the major transitions, mean less 3 sigma (at least 0.5 LSB) | 0.63 LSB |  |  | mismatch, transistors, DC operating points |
| Greatest fine DAC step at the major transitions, mean plus 3 sigma (at most 1.5 LSB) | 1.41 LSB |  |  | mismatch, transistors, DC operating points |
| Lock time from cold start to 5.0 GHz, worst of 8 reference phases (at most 5 µs) | 2.85 µs | 2.92 µs | 2.91 µs | model |
| Lock time from cold start to 8.0 GHz, worst of 8 reference phases (at most 5 µs) | 2.64 µs | 2.92 µs | 2.73 µs | model |
| Least bandwidth at 5.0, 6.5 and 8.0 GHz, 30 ps tones (at least 3.75 MHz) | 5.17 MHz | 5.04 MHz | 5.24 MHz | model |
| Greatest bandwidth at 5.0, 6.5 and 8.0 GHz (at most 6.25 MHz) | 5.36 MHz | 5.33 MHz | 5.43 MHz | model |
| Greatest peaking (at most 1 dB) | 0.56 dB | 0.37 dB | 0.67 dB | model |
| Top code counted by converter and dividers, band 15 fine 127, M = 11 (1 = yes) | 1 | 1 | 1 | model bench's block fits, transistors |
| First divider edge after restart less the next reference edge, 8.0 GHz (within ±250 ps) | 72.0 ps | 148.7 ps | 77.6 ps | model bench's block fits, transistors |
| TDC step | 7.25 ps | 9.19 ps | 5.40 ps | model bench's block fits, transistors |
| Tail current within 0.5 fine LSB of its final value, from enable (at most 0.6 µs, the bias window) | 0.142 µs | 0.311 µs | 0.312 µs | bias start, transistors |
| Tail current's step when the filter bypass opens (at most 0.5 LSB) | 0.057 LSB | 0.088 LSB | 0.007 LSB | bias start, transistors |
| Least margin beyond saturation of the bias and tail DAC mirrors | 84.5 mV | -29.1 mV | 150.5 mV | bias start, transistors, DC operating points |
| Least margin beyond saturation of the ring and doubler tails, end codes | 27.2 mV | 14.3 mV | 35.0 mV | bias start, transistors, worst over the last cycles |
| Detector phase error at the start (at least 50 ps) | 59.7 ps | 59.9 ps | 60.1 ps | lock: tt whole transistor loop, ss and ff settling run |
| Worst detector phase error over the last 16 cycles (at most 20 ps) | 9.5 ps | 10.0 ps | 9.5 ps | lock: tt whole transistor loop, ss and ff settling run |
| Every divider period holds N = 32 output periods (1 = yes) | 1 | 1 | 1 | lock: tt whole loop, ss and ff ten-cycle run, transistors |
| The first corrections reduce the error (1 = yes) | 1 | 1 | 1 | lock: tt whole loop, ss and ff ten-cycle run, transistors |
| Model against transistors, largest error difference over the step (at most 20 %) | 10.7 % | 5.3 % | 7.6 % | lock: model against the tt whole loop (32 cycles), ss and ff ten-cycle run |
| Reference spur at 8.0 GHz (at most -35 dBc) | -64.3 dBc | -58.0 dBc | -56.3 dBc | lock, transistors: tt settled cycles 12 to 31, ss and ff the ten cycles |
| Analog supply power, 8.0 GHz (no limit alone) | 8.40 mW | 6.27 mW | 10.01 mW | lock, transistors |
| clk_out frequency after the release | 8.002 GHz | 8.007 GHz | 8.008 GHz | lock, transistors |
| Routed logic power at typical, stated toggle rate | 0.808 mW |  |  | routed logic (make flow), read by the lock bench |
| Power at 8.0 GHz, analog plus routed logic (at most 32 mW) | 9.21 mW |  |  | lock, transistors, plus routed logic |
| Integrated random jitter at 8.0 GHz, 10 kHz to 100 MHz (at most 5 ps, stretch 4 ps) |  | 4.62 ps |  | model estimate (impulse sensitivity and .noise), not a simulation of noise |
| Flow clock period (at most 4.0 ns) | 4.00 ns |  |  | routed logic |
| Flow derate (at least 5 %) | 5.0 % |  |  | routed logic |
| Setup slack, slow corner (at least 0) | 0.010 ns |  |  | routed logic |
| Hold slack, slow corner (at least 0) | 0.038 ns |  |  | routed logic |
| Setup slack, fast corner (at least 0) | 0.183 ns |  |  | routed logic |
| Hold slack, fast corner (at least 0) | 0.007 ns |  |  | routed logic |
| Routing violations and unrouted nets (none) | 0 |  |  | routed logic |
| Logic standard-cell area | 971 µm² |  |  | routed logic |
| Logic bench: failures, cases, unknown outputs after reset | 0, 63, 0 | | | logic (Icarus, SystemVerilog loop model at tt figures) |

Bench CPU time in that run, on the ngspice that CI runs:

| Bench and corner | CPU |
|---|---|
| faults/bias_bypass_inverted/run/spec/bias_start/ff | 35 s |
| faults/bias_bypass_inverted/run/spec/bias_start/ss | 28 s |
| faults/bias_bypass_inverted/run/spec/bias_start/tt | 31 s |
| faults/flow_router_one_pass/run/spec/flow/tt | 350 s |
| faults/logic_lock_four_cycles/run/spec/logic/tt | 8 s |
| faults/ring_probe_load/run/spec/mismatch/tt | 461 s |
| faults/tdc_sign_swap/run/spec/model/tt | 274 s |
| spec/bias_start/ff | 36 s |
| spec/bias_start/ss | 30 s |
| spec/bias_start/tt | 33 s |
| spec/crossings/tt | 122 s |
| spec/flow/tt | 1,082 s |
| spec/lock/ff | 1,202 s |
| spec/lock/ss | 971 s |
| spec/lock/tt | 1,304 s |
| spec/logic/tt | 9 s |
| spec/mismatch/tt | 484 s |
| spec/model/ff | 331 s |
| spec/model/ss | 439 s |
| spec/model/tt | 311 s |
| spec/oscillator/ff | 203 s |
| spec/oscillator/ss | 191 s |
| spec/oscillator/tt | 194 s |
| sum | 8,129 s (135 minutes) |

<!-- end of the written results -->

The sum, 135 minutes, is under the 180 minutes that keep a two-core machine within CI's two
hours, and `make check` took 2,446 s (41 minutes) of wall time with 8 sign-off jobs on this
machine's 8 cores, inside the 60-minute aim. The loop runs take a 3 ps largest step at tt and
ss and 2.5 ps at ff, because nearly every step of a loop run is its largest. The sum moves by
several minutes with the load of the machine: the sign-off run of efb4ed3, with the same
decks as the run of ed313ab, summed 185 minutes while a fixed 12 ns loop deck took 173.6 s of
CPU against 145.6 s earlier the same day.
Every spec row passed (40 of 40). Four planted faults were caught: the swapped TDC sign (a
lock time of 6.50 µs at 8.0 GHz), the lock detector that drops lock after four saturated
cycles (one failure of 63 logic bench cases), the detailed router stopped after its first
pass (1,669 violations), and the filter bypass's control inverted in tail_dac (the bias start
within half an LSB only after 0.93, 1.15 and 0.79 µs at tt, ss and ff, and 814, 717 and 818
LSB from its final value when the bypass opens). The probe load on one ring output read a
period step of 4.10 ps against the 5 ps limit and was not caught, because the ring nodes
carry their stage capacitance to ground from device drains; it stands as a listed miss
(knitclock:faults:ring_probe_load), so the run ended SIGNOFF OPEN.

The whole transistor loop at tt now runs 32 comparisons and settled to 9.5 ps (run of bc091e3) against the
20 ps limit. With 28 comparisons the first of its last 16 was still on the settling slope
(19.9 ps at a 2 ps largest step in the run of ed313ab, 20.7 ps at 3 ps), so that figure
followed the fine code's staircase rather than the settled error (Design failures, section
"Settled window on the settling slope").

No bench reads what another bench or an earlier run wrote. The model bench measures its own
band table (every band at fine 0 and 127), TDC sweep and divider release at its corner, and
the lock bench its own near-target fits: every band at fine 64 in one scan, the ends of the
band that holds 8.0 GHz and of its neighbour near a band boundary, and the other bands
estimated from the scan for the model's cold start, which fails if the cold start or the
preset ends in an estimated band. Nothing is cached, and every deck removes its earlier
outputs before it runs and fails when ngspice writes none. The routed logic's reports under
build/flow are the one input that crosses from the build into a bench (the flow bench, and
the lock bench's routed logic power), and the lock bench checks them with `make -q flow`
against every RTL and flow file.

At tt the lock bench runs the whole transistor loop at 8.0 GHz. An open run measures the
output in the loop at the preset's fine code and one above, and the first error with the
dividers released. The closed run makes the same writes in the same cycles with the gains
that the model's calibration chose at tt, presets the integrator with the fraction that gives
8.0 GHz, moves the reference so the first comparison sees a 60 ps error, and runs 28
comparisons. At ss and ff the specification's two-run form serves. The settling run has the
behavioural oscillator and dividers fitted at that corner, with the PFD and TDC on transistors
and the divider edge through divider_m's own output stage, and runs 32 comparisons after a
60 ps step. It gives the step and the settled error. The ten-cycle run is the whole transistor
loop made as at tt, from an open run's preset and with the reference moved for the 60 ps step,
over ten comparisons. It gives the count, the sign and the spur, and the model, started from
the same first error, gives the agreement. Every run that starts from preset codes, the
settling run included, takes its register writes before the release at a 1.6 ns reference
period.

The logic's restart reaches the dividers, the PFD and the TDC through a kit flop at the analog
boundary: a BUFx2 that stands for the logic's output buffer and an HB1xp67 hold buffer feed
a DFFHQNx1 clocked by the buffered reference, and an INVx2 drives the resets. Its delay is
therefore one kit cell's at each corner, and every deck that drives the resets carries the
same cells. The flop releases the dividers one reference cycle after the logic drops restart.
A register in knitclock_logic mirrors it, so the words are used from the first comparison
after the release, and the channel (m) loads only while both are high. The SDC gives restart
one whole period to the flop. In the divider deck the flop's D changes at least 19, 25 and
15 ps after its hold time at tt, ss and ff.

The detector's `up` and `dn` lines are asynchronous to the logic. Their falling-edge captures
pass one register stage and set only the saturation flag, which the sequencer, the
calibration and the lock detector read a cycle late. The filter and the band search take the
count and the sign from the word and the sign sampler alone. The sign sampler reads `dn` on
every `up` edge, so a missing or late divider edge already reads slow, and a stopped divider
drops lock through the flag. The word keeps its one-cycle path: it is captured on the falling
reference edge and used by the filter on the next rising edge. The SDC holds the detector
lines as asynchronous, adds 20 ps of clock uncertainty to every path, and adds 200 ps more to
every half-period path for a reference duty cycle of 45 to 55 %, which the datasheet states as
a requirement on the reference.

![Lock transient at tt](doc/lock_transient.png)

The plot is drawn by `knitclock.plots` from the tt lock run of the sign-off run above (its
per-cycle table, lock_all/cycles.csv), with the
model's phase step beside it.

The mismatch bench runs the DCO open-loop at tt with a threshold offset on every transistor
of its leaves (sigma 12 mV × sqrt(2/nfin), seeds 1 to 30, one copy of each leaf per
instance). Each seed runs at its own 8.0 GHz code, found from its DC tail current, with the
static code bits through the code buffer's measured output resistance (939 and 1,244 ohm at
tt), and gives the adjacent-period difference of clk_out after the output buffer with its
20 fF load. From DC operating points with the ring tails as the load it gives the tail
current's sigma at the 8.0 GHz code, the range at mean ± 3 sigma of the tail current through
band 0's and band 15's nominal frequency-per-current law (DC points, not a transient of each
seed), and the fine DAC's step at every major transition of bands 0 and 15 and of the band
that holds 8.0 GHz; the step rows judge that band, and the end bands are printed as figures
of their own. In `signoff sim` of the mismatch bench on c1f80b0 the tail current's sigma was
1.98 % (row tail_current_sigma, at most 3 %), the range at 3 sigma 3.254 to 10.605 GHz
(mismatch_range_low and mismatch_range_high), the period step 3.79 ps and the steps at
band 11 0.563 to 1.380 LSB; band 0 read 0.365 to 1.648 LSB (cell/tail_dac_low_band_steps in
signoff/pending). The DC steps are solved at ngspice's default relative tolerance, which is
coarse against a 0.1 % step, and no tighter tolerance found an operating point, so the step
rows carry that uncertainty.

The bias generator is a Vgs/R reference of 63 uA at tt with degenerated PMOS mirrors
(0.220 mW), and the ring's stage capacitance comes from the drains of off devices. The range now
holds at every crossing: the crossings bench (rows crossing_range_low and crossing_range_high)
read a highest band 0 of 4.511 GHz and a lowest band 15 of 9.379 GHz on bef0e21
(doc/crossings.rst). The oscillator bench powers up from 0 V inside its own transient, since
no operating point of its deck was found at the cold crossings, and meets its rows at all four
crossings on 9a6520e and 432e083, with band 0 fine 0 not counted at the two cold ones. The
frequency at the 8.0 GHz code still rises with temperature, about 0.7 % per 10 K above 25 C:
from a lock at 25 C the fine range holds 8.0 GHz from -40 to 118 C at tt, to 103 C at ss and
to 117 C at ff (`make drift` on c4ef907):

| Corner, lock code | -40 C | 0 C | 25 C | 85 C | 125 C |
|---|---|---|---|---|---|
| tt, band 11 fine 98 | 7.870 GHz | 7.943 GHz | 7.997 GHz | 8.269 GHz | 8.598 GHz |
| ss, band 13 fine 77 | 7.733 GHz | 7.907 GHz | 7.998 GHz | 8.297 GHz | 8.621 GHz |
| ff, band 9 fine 91 | 7.840 GHz | 7.924 GHz | 7.999 GHz | 8.324 GHz | 8.710 GHz |

doc/wire_loads.rst gives every row at one and two times the wire load, where the tt whole
loop missed its settled error by 0.6 ps at 2x because the TDC's zero window widens with the
wire load (`benches/blocks/tdc_zero.py`, DR-19); its oscillator and mismatch rows on this
bias are in its last section. These cases stand in signoff/pending. doc/tuning_curves.png
draws the tuning curves of the oscillator bench in the sign-off run above (tt, ss and ff, on
bc091e3) and of the same bench at tt with the wire load doubled (`signoff sim
signoff/knitclock.toml oscillator --corner tt --at=wire_scale=2.0` on bc091e3: 3.18 to
11.16 GHz, 34.3 % overlap).

![Tuning curves](doc/tuning_curves.png)

### Jitter estimate

At ss the model bench also runs the noise budget (`knitclock/noise.py`), which estimates
the random jitter at 8.0 GHz from 10 kHz to 100 MHz. It is a model estimate, not a
simulation of noise, because ngspice has no periodic noise analysis and its devices are
silent in a transient. Small charge kicks in one transient of the DCO give the ring's
impulse sensitivity, and `.noise` of each ring device at 16 points of its cycle, and of
tail_dac with bias_generator, gives the sources. Each source is shaped by the z-domain loop
at the calibrated gains of the model's 8.0 GHz cold start. TDC quantisation, the fine
sigma-delta and a reference assumed at -150 dBc/Hz at 250 MHz are added. The estimate leaves
out supply noise, the doubler, converter, buffer, divider, TDC and logic devices, spurs, and
the TDC's limit cycle (its quantisation is taken as white).

On the first circuits the estimate was 22.0 ps, of which 21.7 ps came from the tail current,
mirrored about 250 times from an 11.3 µA reference. Widening the bias core and the DAC's
first mirrors with their currents brought it to 4.66 ps at about 4.8 mW more supply. That
widening is undone. A 20 kOhm, 100 pF low-pass now sits between the tail DAC's gain diode and
the gates of the first band mirror, ahead of every coarse and fine cell, so a band change is
still a switch move. doc/phase_noise.png shows the phase noise by source from the model
bench at ss in the sign-off run above (bc091e3): 4.62 ps in all, ring devices 3.32, tail DAC
and bias 3.01, sigma-delta 0.87, TDC 0.68, reference 0.08. The resized doubler on the cs
nodes had let the ring reach 8.0 GHz at ss with 2.19 mA and 5.03 ps (sign-off run on
2a2b57a); the ring's diode loads of 480 fins in place of 512 raise its swing and put
2.38 mA there (doc/failures.rst, "Jitter at ss after the doubler's resizing"). The cascaded band mirrors
after the filter are still unfiltered, so the 4 ps stretch row is missed (stretch/jitter in
signoff/pending). Decks that start by uic hold the filter at its settled charge; the start
from enable, through the filter's start path in the bias window, is the bias start bench's,
and the model bench's lock times count from enable with the tail current's settling run at
its own corner.

![Phase noise by source at ss](doc/phase_noise.png)

The datasheet (doc/datasheet.rst) is the user guide of the IP: its ports and registers, how
it starts, changes channel and reports lock, its special cases, every row with its figure at
tt, ss and ff, its margin and its source, the open items, the power by block and the area.
Its results are written by `python3 -m knitclock.datasheet build/signoff/knitclock --commit
SHA` from the folder of a sign-off run, its power by block by `make power-split` and its
analog area estimate by `make area`.

The logic was routed by `make flow` on 03013eb in the sign-off run above (the stock
OpenROAD flow on ASAP7 LVT, 2 cores), and the flow bench read these figures from that run's
reports. Every slack is timed on the routed design with one corner's libraries loaded, the
5 % derate, 20 ps of clock uncertainty, and 200 ps more on the half-period paths for the
reference's duty-cycle range.

| Flow row (limit) | Figure |
|---|---|
| Clock period (at most 4.0 ns) | 4.0 ns |
| Least derate, early and late, on cells and nets (at least 5 %) | 5 % |
| Setup and hold slack at the slow corner (at least 0) | 22.2 ps, 30.7 ps |
| Setup and hold slack at the fast corner (at least 0) | 182.5 ps, 5.9 ps |
| Routing violations and unrouted nets (0) | 0 |
| Standard-cell area | 926 µm² |
| Logic power at typical, 250 MHz clock, toggle rate 0.2 | 0.781 mW |
| CPU time of the flow, 2 cores | 1,135 s |

The setup slack at the slow corner is set by the half period from the falling-edge capture
of the detector word to the loop filter's registers. The loop filter multiplies the count's
odd number by the 8-bit gain mantissas and shifts after, sums in 34 bits, and takes the hold
offset and the dither residue in one carry-save pair. The calibration runs one divider twice
and forms Kp and Ki a bit a cycle, and registers that are always written before they are read
take no reset. Icarus equivalence benches (tests/test_equivalence.py) run the filter, the
calibration and the band search against their earlier forms. The flow's CPU is still above
the plan's 8 minutes, because the detailed router alone takes about 900 s and hardly falls
with the cell count (doc/failures.rst, "Flow CPU with a smaller logic", and ci/flow_cpu in
signoff/pending). doc/routed_logic.png shows the routed metals of the sign-off run's flow
(`make routed-picture`).

Known departures from the plan, all measured on the benches named above:

| Item | Plan | Now |
|---|---|---|
| Ring and tail DAC power at 8.0 GHz, tt | about 10 mW | 7.64 mW (`make power-split` on d6d9b52, the circuits of bc091e3, doc/datasheet.rst) |
| Jitter at 8.0 GHz, ss, model estimate | 1.8 ps, 1.2 ps of it from the DCO | 4.62 ps, 3.32 ps from the ring devices and 3.01 ps from the tail DAC and bias (model bench at ss in the sign-off run of bc091e3), so the 4 ps stretch row is missed (stretch/jitter in signoff/pending); the plan's 1.5 ps for the tail DAC and bias needs a coarse DAC whose cells all steer from the filtered gate |
| bias_generator power, tt | 0.3 mW | 0.226 mW (`make power-split` on d6d9b52): a Vgs/R reference of 63 uA with degenerated PMOS mirrors, and a 20 kOhm, 100 pF filter ahead of the band mirrors in place of the widened core of 6cfe4f4 |
| Ring differential swing | near 0.35 V | 0.28 V (first cut) |
| TDC step over corners | 5 to 8 ps | 7.25, 9.19, 5.40 ps at tt, ss and ff in the sign-off run's block fits |
| Whole transistor loop at tt | under 30 minutes of CPU | 32 minutes for the whole lock bench at tt (1,919 s) in the sign-off run of efb4ed3: its near-target fits 268 s, the open run 296 s and the 32-cycle closed run 1,354 s, at a 3 ps largest step, with the register writes before the release at a 1.6 ns reference period and one more 4 ns cycle for the boundary flop |
| TDC stage | one delay inverter | two inverters, so every sampler sees the same edge direction |
| Loop devices | about 550 | 772 |
| CPU time of the logic's flow | 8 minutes | 19 minutes (1,135 s with 2 cores in the sign-off run of 03013eb, 1,297 to 1,301 s in runs beside other work), most of it in the detailed router; the planted router fault reruns detailed routing only (412 s) |
| Model oscillator | Verilog-A phase, XSPICE events | the Verilog-A oscillator integrates the phase, and Icarus makes the clk_out edges from the same law, because d_osc lost whole cycles; every run checks the two against each other |

## Using it

You need the tools named under Requirements. Two commands cover normal use:

| Command | What it does |
|---|---|
| `make lock` | netlists the schematics, builds the logic and the model, routes the logic (`make flow`), runs the lock bench with the whole transistor loop at one corner (CORNER=tt) and writes `doc/lock_transient.png`. On a fresh clone of dd3730d with an empty HOME it took 1,873 s (31 minutes) of wall time on this machine: the flow 1,077 s of CPU on two cores, then the lock bench at tt 1,224 s of CPU, with the same settled error (9.5 ps) and agreement (10.7 %) as the sign-off run of bc091e3 |
| `make check` | the unit tests, `make flow`, then `signoff run signoff/knitclock.toml` over every bench and corner (a job a core, `JOBS`), the pending list, each bench's CPU time with their sum, and the wall time |

Five sweeps run outside the sign-off and are recorded in doc/: `make crossings` (each
block's shortest bench at the crossings of process, supply, temperature and passives, the
bias start bench among them),
`make wire2` (every corner bench at tt, ss and ff with `wire_scale` at 1 and 2),
`make tuning-curves` (the tuning curves from the oscillator runs of `make wire2`) and
`make drift` (the 8.0 GHz code at -40 to 125 C at tt, ss and ff) and `make
bias-start-mismatch` (the tail DAC's start path with 20 seeds of threshold offset at tt and
ss, and the window that mean plus three sigma needs).

`make check` and `make lock` first route the logic with `make flow`, which runs the stock
OpenROAD flow (ORFS under `$FLOW_HOME`, by default /opt/orfs/flow) on knitclock_logic for
ASAP7 LVT through `flow/run_flow.sh`, with 2 cores (`NUM_CORES`). It reruns whole when the
RTL or a file under flow/ changes, and from detailed routing on the global route it left
(`flow/run_flow.sh route`) when only the detailed router's settings in flow/detail_route.tcl
changed. It leaves its reports, the routed logic power and the flow's CPU time in build/flow. `make routed-picture` then draws doc/routed_logic.png from the routed GDS.

`make test` runs the unit tests alone. A single bench runs at one corner with
`python3 benches/oscillator.py --corner ss`, `python3 benches/bias_start.py --corner ss`
(the bias start bench, which also takes `--reset-us` for a reset inside the window),
`python3 benches/lock.py --mode model --corner ff`
(the model bench), `python3 benches/lock.py --corner ff` (the lock bench, which also takes
`--m 10` to `16`, `--step` in ps and `--form whole` or `two-run`), `python3 benches/mismatch.py`
(the mismatch bench, at tt, with `--workers` and `--groups`), `python3 benches/logic.py` or
`python3 benches/flow.py` (which runs `make flow` when the flow is out of date),
and `signoff sim signoff/knitclock.toml lock --corner tt` runs one as the sign-off does.

## Sign-off

The project needs `signoff`, the sign-off tool on this machine's PATH. `make check` runs it on
signoff/knitclock.toml, which includes the locked limits of the specification. Its last line
is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is listed in signoff/pending with its reason. That list also holds every
row, cell and planted fault of the specification that is not built yet, and CI prints it.

The configuration adds rows of the project's own: top_code_count (cml_to_cmos and both
dividers count band 15 at fine 127), restart_offset (the first divider edge after restart
within 0.25 ns of the next reference edge), lock_time_high_typical, a typical-only copy of
the 8.0 GHz lock-time row on which the planted TDC sign fault is judged, so that the fault
reruns the model bench once, crossing_range_low and crossing_range_high (the command bench
`crossings`, which sets its own four crossing points), and tail_current_sigma,
mismatch_range_low and mismatch_range_high (the mismatch bench). Four planted faults run in every sign-off: a lock detector that
drops lock after 4 saturated cycles (caught by the logic bench), a swapped TDC sign (caught
by the model's lock time), a 60 fF probe capacitor left on one ring output (caught by
the mismatch bench's period step) and a detailed router stopped after its first pass (caught
by the flow bench's violations row, from the router's own log and DRC report). The router
fault reruns the flow from detailed routing only (`flow/run_flow.sh route`), on the global
route of the build that the sign-off copies.

The flow bench reads the routed logic's reports at one corner a session: setup and hold
slack at the slow (SS, 0.63 V, 100 C) and fast (FF, 0.77 V, 25 C) libraries with the 5 %
derate, the detailed router's violations with any unrouted net, the cell area, and the power
at the typical libraries with a toggle rate of 0.2 a cycle on every net but the clock's.
It prints the CPU time of the `make flow` run that made those reports with its own.

## Requirements

ngspice 45 with OSDI and d_cosim (Icarus), xschem, Icarus Verilog, OpenVAF, GNU make, Python
3.11 with numpy, matplotlib and pytest, the ASAP7 kit under `$PDK_ROOT`, OpenROAD, Yosys with
its built-in read_slang, KLayout, the OpenROAD flow scripts under `$FLOW_HOME`, and `signoff`.
`.ci/run` installs the Python packages and checks for the rest.

## Tree

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics and the project's own symbols |
| spice/ | hand-written upper levels: dco, divider, tdc, logic wrapper, knitclock |
| rtl/ | SystemVerilog of knitclock_logic |
| model/ | the loop model: Verilog-A oscillator, and the Icarus top with the oscillator edges, divider and detector |
| knitclock/ | Python: netlisting, deck assembly, measurement, block fits, loop and model decks |
| benches/ | the sign-off benches (oscillator, mismatch, lock and model, logic, flow), and block benches under benches/blocks |
| flow/ | the logic's ORFS configuration, its SDC (ps and fF) and the flow script |
| tb/ | SystemVerilog testbenches of the logic |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, tests/cases and the planted faults in tests/faults |
| doc/ | datasheet, design review, failures, register map, crossings, wire loads, plots |

