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

After reset the logic starts the synthesizer by itself. It waits for the bias and the ring,
searches the band in five trials (binary over the four band bits, then one between the two
nearest bands) and the fine code in five more, each decided on its last four TDC words, pulls
the loop in with the acquisition gains, measures the fine-code gain K with the filter output
frozen and sets the tracking gains from it, and then tracks until the lock detector asserts
`lock`. Every TDC word is read as sign × (count + ½) steps, and a comparison whose `up` or `dn`
line is still high at the capture counts as saturated, so a stopped divider drops lock and
restarts the sequence. doc/registers.rst describes the registers, the states and the status
bits, and how you stop the sequencer and drive the codes by hand.

## Results

Every figure below comes from the sign-off run of `.ci/run` on a clean clone of 3549e48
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
| Lowest output, band 0 at fine 0 (at most 5.0 GHz) | 3.10 GHz | 3.92 GHz | 3.25 GHz | oscillator, transistors |
| Highest output, band 15 at fine 127 (at least 8.0 GHz) | 11.34 GHz | 11.87 GHz | 12.54 GHz | oscillator, transistors |
| Least overlap of adjacent bands (at least 25 %) | 34.5 % | 31.3 % | 34.2 % | oscillator, transistors |
| Adjacent-period difference at 8.0 GHz, mean plus 3 sigma of 30 seeds (at most 5 ps, stretch 3 ps) | 4.47 ps |  |  | mismatch, transistors |
| Least fine DAC step at the major transitions, mean less 3 sigma (at least 0.5 LSB) | 0.66 LSB |  |  | mismatch, transistors, DC operating points |
| Greatest fine DAC step at the major transitions, mean plus 3 sigma (at most 1.5 LSB) | 1.44 LSB |  |  | mismatch, transistors, DC operating points |
| Lock time from cold start to 5.0 GHz, worst of 8 reference phases (at most 5 µs) | 2.23 µs | 2.23 µs | 2.15 µs | model |
| Lock time from cold start to 8.0 GHz, worst of 8 reference phases (at most 5 µs) | 2.40 µs | 2.39 µs | 2.29 µs | model |
| Least bandwidth at 5.0, 6.5 and 8.0 GHz, 30 ps tones (at least 3.75 MHz) | 5.17 MHz | 5.16 MHz | 5.24 MHz | model |
| Greatest bandwidth at 5.0, 6.5 and 8.0 GHz (at most 6.25 MHz) | 5.28 MHz | 5.46 MHz | 5.43 MHz | model |
| Greatest peaking (at most 1 dB) | 0.56 dB | 0.44 dB | 0.67 dB | model |
| Top code counted by converter and dividers, band 15 fine 127, M = 11 (1 = yes) | 1 | 1 | 1 | model bench's block fits, transistors |
| First divider edge after restart less the next reference edge, 8.0 GHz (within ±250 ps) | 31.3 ps | 95.6 ps | 30.3 ps | model bench's block fits, transistors |
| TDC step | 7.25 ps | 9.19 ps | 5.40 ps | model bench's block fits, transistors |
| Detector phase error at the start (at least 50 ps) | 59.9 ps | 60.1 ps | 60.1 ps | lock: tt whole transistor loop, ss and ff settling run |
| Worst detector phase error over the last 16 cycles (at most 20 ps) | 15.9 ps | 9.2 ps | 9.4 ps | lock: tt whole transistor loop, ss and ff settling run |
| Every divider period holds N = 32 output periods (1 = yes) | 1 | 1 | 1 | lock: tt whole loop, ss and ff ten-cycle run, transistors |
| The first corrections reduce the error (1 = yes) | 1 | 1 | 1 | lock: tt whole loop, ss and ff ten-cycle run, transistors |
| Model against transistors, largest error difference over the step (at most 20 %) | 5.8 % | 6.0 % | 11.7 % | lock: model against the tt whole loop (28 cycles), ss and ff ten-cycle run |
| Reference spur at 8.0 GHz (at most -35 dBc) | -60.5 dBc | -57.1 dBc | -59.3 dBc | lock, transistors: tt settled cycles 12 to 27, ss and ff the ten cycles |
| Analog supply power, 8.0 GHz (no limit alone) | 6.36 mW | 6.02 mW | 6.22 mW | lock, transistors |
| clk_out frequency after the release | 8.002 GHz | 8.007 GHz | 8.007 GHz | lock, transistors |
| Logic bench: failures, cases, unknown outputs after reset | 0, 56, 0 | | | logic (Icarus, SystemVerilog loop model at tt figures) |

Bench CPU time in that run, on the ngspice that CI runs:

| Bench and corner | CPU |
|---|---|
| faults/logic_lock_four_cycles/run/spec/logic/tt | 5 s |
| faults/ring_probe_load/run/spec/mismatch/tt | 316 s |
| faults/tdc_sign_swap/run/spec/model/tt | 330 s |
| spec/lock/ff | 1,327 s |
| spec/lock/ss | 1,278 s |
| spec/lock/tt | 1,488 s |
| spec/logic/tt | 4 s |
| spec/mismatch/tt | 403 s |
| spec/model/ff | 354 s |
| spec/model/ss | 363 s |
| spec/model/tt | 351 s |
| spec/oscillator/ff | 286 s |
| spec/oscillator/ss | 279 s |
| spec/oscillator/tt | 285 s |
| sum | 7,069 s (118 minutes) |

<!-- end of the written results -->

The sum, 118 minutes, is inside the 180 minutes that keep a two-core machine within CI's
two hours. The sign-off run of b030dcb had summed 188 minutes. Three cuts brought it down:
decks that start from initial conditions solve with KLU (the same waveforms for 12 to 29 %
less CPU), the lock bench's register writes before the release run at 1.6 ns, and the lock
bench fits its blocks only near its target (below). On this machine the same deck takes
more CPU the more runs share the machine (the lock bench at ss took 1,670 s on the code of b030dcb
with two other runs beside it, and 2,377 s in that commit's sign-off run), so the sum moves from run to run. The run took 2,322 s of
wall time on eight cores, with at most four sign-off jobs at once. The planted faults were
caught: the probe load on one ring output read a period step of 8.36 ps, and the swapped TDC
sign a lock time of 6.50 µs at 8.0 GHz.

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
the same first error, gives the agreement.

The lock bench fits its blocks only near its target, because the model bench already covers
the whole table. One transient scans every band at fine 64, a second measures fine 0 and 127
of the band that holds 8.0 GHz (and of its neighbour where 8.0 GHz lies near their boundary),
and the divider deck times the release alone. The model's cold start, whose calibration
chooses the gains, runs on that table with every other band estimated from the scan with the
measured band's span, and the bench fails if the cold start or the preset ends in an estimated
band. The open, closed and ten-cycle runs make their register writes before the release at a
1.6 ns reference period; the settling run, whose oscillator and dividers are behavioural, keeps
the 4 ns period throughout.

![Lock transient at tt](doc/lock_transient.png)

The plot is drawn by `knitclock.plots` from the tt lock run of the sign-off run above (its
per-cycle table, lock_all/cycles.csv), with the
model's phase step beside it.

The mismatch bench runs the DCO open-loop at tt at the band and fine code that give
8.0 GHz, which it finds on the nominal circuit, with a threshold offset on every transistor of
its leaves (sigma 12 mV × sqrt(2/nfin), seeds 1 to 30, one copy of each leaf per instance). It
gives the adjacent-period difference of clk_out after the output buffer with its 20 fF load,
and the fine DAC's step at every major transition from operating points per code with the
ring tails as the load. The code bits are ideal sources at the rails rather than kit buffers,
and the offsets move each seed's frequency at the fixed code (6.5 to 10.5 GHz), so the
figure is judged at the nominal 8.0 GHz code rather than at 8.0 GHz in every seed. The DC
steps are solved at ngspice's default relative tolerance, which is coarse against a 0.1 %
step (two runs of the same decks once read one nominal step as 1.00 and 1.17 LSB), and no
tighter tolerance found an operating point, so the step rows carry that uncertainty.

The jitter estimate and the total power are met since the tables above were written: the
bias generator and the tail DAC's first mirrors were widened for a quieter tail current
(4.66 ps at ss in `python3 benches/lock.py --mode model --corner ss` on 6cfe4f4, against at
most 5 ps), and the lock bench adds the routed logic's power. The crossings (doc/crossings.rst) found the oscillator's range
lost at every crossing that ran, because the bias generator's reference current follows
temperature over resistance. doc/wire_loads.rst gives every row at one and two times the
wire load, where the tt whole loop missed its settled error by 0.6 ps at 2x because the
TDC's zero window widens with the wire load (`benches/blocks/tdc_zero.py`, DR-19), and
doc/tuning_curves.png the tuning curves of the oscillator runs there.

The logic was routed by `make flow` on 7c973aa (the stock OpenROAD flow on ASAP7 LVT), and
`python3 benches/flow.py` read these figures from that run's reports. Every slack is timed
on the routed design with one corner's libraries loaded and the 5 % derate applied.

| Flow row (limit) | Figure |
|---|---|
| Clock period (at most 4.0 ns) | 4.0 ns |
| Least derate, early and late, on cells and nets (at least 5 %) | 5 % |
| Setup and hold slack at the slow corner (at least 0) | 39.7 ps, 40.7 ps |
| Setup and hold slack at the fast corner (at least 0) | 951 ps, 22.6 ps |
| Routing violations and unrouted nets (0) | 0 |
| Standard-cell area | 1,453 µm² (11,682 cells) |
| Logic power at typical, 250 MHz clock, toggle rate 0.2 | 1.05 mW |
| CPU time of the flow, 3 cores | 2,225 s |

The setup slack at the slow corner is set by the half period from the falling-edge capture
of the detector word to the loop filter's registers. doc/routed_logic.png shows the routed
metals of that run (`make routed-picture`).

Known departures from the plan, all measured on the benches named above:

| Item | Plan | Now |
|---|---|---|
| Ring and tail DAC power at 8.0 GHz, tt | about 10 mW | 2.2 mW (`benches/blocks/ring_power.sp`, first cut) |
| bias_generator power, tt | 0.3 mW | about 2.7 mW (three 1.27 mA branches and the bias branch in its block bench), and with the tail DAC's widened mirrors 4.8 mW more supply in all (10.05 against 3.26 mA at the oscillator deck's first operating point on 6cfe4f4 and a4aedf1) |
| Ring differential swing | near 0.35 V | 0.28 V (first cut) |
| TDC step over corners | 5 to 8 ps | 7.25, 9.19, 5.40 ps at tt, ss and ff in the sign-off run's block fits |
| Whole transistor loop at tt | under 30 minutes of CPU | 21 minutes for the open run (207 s) and the 28-cycle closed run (1,080 s) in the sign-off run, with the register writes before the release at a 1.6 ns reference period |
| TDC stage | one delay inverter | two inverters, so every sampler sees the same edge direction |
| Loop devices | about 550 | 772 |
| CPU time of the logic's flow | 8 minutes | 37 minutes (2,225 s on 7c973aa), 28 of them in the detailed router |
| Model oscillator | Verilog-A phase, XSPICE events | the Verilog-A oscillator integrates the phase, and Icarus makes the clk_out edges from the same law, because d_osc lost whole cycles; every run checks the two against each other |

## Using it

You need the tools named under Requirements. Two commands cover normal use:

| Command | What it does |
|---|---|
| `make lock` | netlists the schematics, builds the logic and the model, runs the lock bench with the whole transistor loop at one corner (CORNER=tt) and writes `doc/lock_transient.png` |
| `make check` | the unit tests, then `signoff run signoff/knitclock.toml` over every bench and corner (at most four jobs at once, `JOBS`), the pending list and each bench's CPU time with their sum |

Three sweeps run outside the sign-off and are recorded in doc/: `make crossings` (each
block's shortest bench at the crossings of process, supply, temperature and passives),
`make wire2` (every corner bench at tt, ss and ff with `wire_scale` at 1 and 2) and
`make tuning-curves` (the tuning curves from the oscillator runs of `make wire2`).

`make check` first routes the logic with `make flow`, which runs the stock OpenROAD flow
(ORFS under `$FLOW_HOME`, by default /opt/orfs/flow) on knitclock_logic for ASAP7 LVT through
`flow/run_flow.sh`, with 3 cores (`NUM_CORES`). It reruns only when the RTL or a file under
flow/ changes, and leaves its reports, the routed logic power and the flow's CPU time in
build/flow. `make routed-picture` then draws doc/routed_logic.png from the routed GDS.

`make test` runs the unit tests alone. A single bench runs at one corner with
`python3 benches/oscillator.py --corner ss`, `python3 benches/lock.py --mode model --corner ff`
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

The configuration adds three rows of the project's own: top_code_count (cml_to_cmos and both
dividers count band 15 at fine 127), restart_offset (the first divider edge after restart
within 0.25 ns of the next reference edge) and lock_time_high_typical, a typical-only copy of
the 8.0 GHz lock-time row on which the planted TDC sign fault is judged, so that the fault
reruns the model bench once. Four planted faults run in every sign-off: a lock detector that
drops lock after 4 saturated cycles (caught by the logic bench), a swapped TDC sign (caught
by the model's lock time), a 60 fF probe capacitor left on one ring output (caught by
the mismatch bench's period step) and a 5 % derate set on cell delays alone in the logic's
SDC (caught by the flow bench's derate row, which reads the derates that the flow wrote).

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
| doc/ | design review, failures, register map, plots |

