Design failures
===============

Each entry is a first cut that did not work, why, and what replaced it. Entries are grouped
by block and kept short, so that you can see why a size or a bench setting looks as it does.

Oscillator core
---------------

Ring of 64-fin devices with no load capacitor
   The ring ran near 50 GHz, because ASAP7 pre-layout device capacitance is tiny. An
   80 fF differential capacitor between each stage's outputs then set the frequency with
   the tail current; the drains of off devices replaced it later (section "Flat, matched
   and quiet bias").

Loads and cross-coupled pair of equal size
   The two-stage ring settled to its balanced point and did not oscillate. The cross-coupled
   pair is now larger than the diode loads (768 against 512 fins), which gives the stage the
   hysteresis a two-stage ring needs.

Pairs of 512 fins
   At the top band `cs` fell to 0.08 V, the tail went toward triode and the fine-code gain
   spread 1.4:1 over the bands. Pairs of 1024 fins keep `cs` above 0.2 V, and the spread is
   1.16:1.

Coarse units stepped 10.7 % in fins
   The band current stepped only about 10 %, because the band mirror's gate falls 50 mV over
   the bands and the small units lose current. The span was 3.26:1. Units stepped 11.7 % and
   a main copy of 743 fins restored it.

Tail filter of 1 kOhm and 300 fF
   The tail settled with a 0.5 ns time constant, so the frequency drifted up to 0.3 % during
   a 3 ns measurement. 300 Ohm and 100 fF bring the drift under 0.03 %.

Range centred for typical
   At ss, bands 13 to 15 (above 10.7 GHz out) compressed and the overlap fell to 22.6 %.
   The reference diode grew from 143 to 164 fins, which moves the whole range down 13 % and
   brings the ss overlap to 28.8 %.

Binary fine DAC with one-fin units
   The fine DAC had binary cells of 1 to 64 one-fin PMOS devices in weak inversion (gm/Id
   about 28 /V), and the mismatch bench read 3-sigma step bounds of -13.9 and +14.9 LSB at
   the 8.0 GHz band. The fine DAC is now segmented: seven unary cells of 16 LSB, each with one
   switch, four binary cells, 48 fins per LSB and a source resistor on every copy of the band
   mirror, which brings the effective gm/Id near 9 /V. It read 0.55 to 1.42 LSB in the
   mismatch bench. The loop needs 4.8 to 5.5 LSB more fine code than the band table with it,
   against 1.0 to 1.8 with the binary DAC.

Ten-cycle run from the oscillator's phase at the release
   With the segmented fine DAC the ss lock bench's ten-cycle run read sign_ok 0 and
   agreement 25.7 %. That run was preset from the band table and the in-loop offset with no
   reference shift, so its first error was only the oscillator's phase at the release
   (13.5 ps), and the typed offset left it 0.33 LSB below lock, so the error grew before the
   loop acted. The ten-cycle run now follows an open run and moves the reference for a 60 ps
   first error, as the whole loop at tt does. On fae5af4 the ss lock bench then read a first
   error of 60.0 ps falling to 24.8 ps over ten comparisons, sign_ok 1 and agreement 7.6 %.

Coarse gate capacitance on iref
   Once the coarse units grew for the larger DAC current, their gate capacitance sat on
   `iref`, and every band or fine step kicked that node for nanoseconds. The oscillator bench
   read -1.2 to -1.6 % drift in every segment and a negative overlap. A gain stage of 6 and 9
   now feeds the coarse units from their own stiff diode.

Thermometer decoder of kit cells
   With kit gates decoding the fine MSBs inside tail_dac, the oscillator bench at ff found no
   transient operating point ("trouble with node" in a code buffer). The same logic built
   from two-fin devices of the cell's own starts at every corner.

Coarse levels through shared pass switches
   The coarse DAC summed 15 unit cells through a tree of 38 pass switches that decoded the
   band bits, so a unit's current crossed two to four switches in series. It is now four
   cascaded mirrors, one a band bit, each with a fixed device and one extra device switched in
   by its bit, so the levels are geometric by construction and every cell has one switch. The
   coarse path went from 59 to 18 transistors.

Cascaded band mirrors without source resistors
   With the r^8 mirror first and no degeneration, the band3 gain came out at 0.89 of its fin
   ratio and the 7 to 8 step at 1.06, because the output resistance at l=40n is low (gm/gds
   70 to 150) and the drain voltages shift along the chain. The r^8 mirror now sinks the band
   diode last, every mirror device has an ideal source resistor of a fixed value times fins,
   and the extra devices are trimmed at tt.

Band2 switch of 64 fins
   At ss band 15 it dropped 166 mV, which put its extra device in triode (gm/gds 3) and made
   the 7 to 8 step 1.160. At 256 fins it drops 25 mV.

Doubler output chain
--------------------

Doubler loads of 1.0 to 1.2 kOhm
   The output rose to 0.37 to 0.47 V, which pushed the PMOS pair out of saturation and cut
   the gain from 2.1 to 0.8. Loads of 750 Ohm hold the output near 0.23 V with a gain of
   about 2.

Equal PMOS and NMOS fins in the converter and buffer
   Rise and fall were 23 and 17 ps and the duty cycle 0.47 at ss. A 4:3 ratio evens the
   edges and gives 0.51 to 0.52.

Doubler tail of 48 fins at 20 nm behind 2-fin mirrors
   The tail ran below saturation at every corner. At ss, 0.665 V and -40 C it kept 66 to
   124 mV of Vds against a Vdssat of 238 mV, so its current followed the cs level, and the
   2-fin mirror device N1 was 55 mV short of saturation too. The mirror is now matched by
   area with no source resistor (1024-fin N8 and N1 at 80 nm, a 512-fin diode into a 2048-fin
   tail), and the tail runs at 0.2 uA a fin, where its Vdssat is near 4 kT/q.

Doubler pair of 640 and 768 fins
   A 768-fin pair kept the tail 85 mV beyond saturation at ss cold, but the doubler block
   bench's 12.6 GHz point failed at ss with fast passives (the doubled swing fell to 53 mV
   and clk_out stopped toggling), and a 640-fin pair failed there too. A 512-fin pair passes
   with 71 mV of doubled swing and keeps the tail 59 mV beyond saturation at ss cold.

Divider
-------

Measuring edges of a dead divider
   The first sweep measured the divider's edges directly, so a dead divider failed a measure,
   which the runner treats as fatal, and the bench stopped without saying which M failed. It
   now counts the rising edges first and records a missing edge as a failed check.

Plain operating point
   The TSPC cells leave dynamic nodes floating at DC, and the operating point failed to
   converge at ff. Every deck with the divider starts at power-up with `restart` held
   (`uic`).

Phase detector
--------------

One delay inverter a stage
   The stage samplers take rising and falling data at different instants, so alternate
   stages read one stage early and the count rose in steps of two. Each stage now holds two
   inverters, so every sampler sees the same edge direction, and the polarity gates are gone.

Plain gate-loaded inverters
   The step spread 1.84:1 from ss to ff. Inverters loaded mostly by their wire load bring it
   to 1.70:1 (8.85 ps at ss, 5.21 ps at ff), which is still more than the 1.6:1 that a 5 to
   8 ps window allows. The ss step stays above 8 ps in this first cut.

Start and sign paths
   One kit buffer on the start path read two steps at zero offset, and two read one step
   late. One buffer and a one-fin inverter pair, with the AND inputs swapped, put the zero
   between 4 and 11 ps. A buffer on the sign sampler's clock put its threshold at +10 ps, and
   a two-fin inverter pair moved it within 2.5 ps of zero.

Start, stop and sign gates moved into leaves
   With the gates in leaves, the build's port loads put the sign flip at tt between +2.5 and
   +4.0 ps. Larger sign-delay inverters did not move it, because they load `up` as much as
   they speed up the delayed copy. A 4-fin gate load on the delayed `dn` (`sign_data`) puts
   the flip between +0.5 and +2.5 ps at tt, ss and ff. The same port loads slowed `up` and
   `dn`, so at ss the NOR fired well ahead of the AND and the count read 1 from -17.5 to
   +17.5 ps. A 1-fin gate load on `start_mid` restores a zero count within 2.5 ps at every
   corner (2 fins gave zero out to -8 ps at tt, more than one step).

Offset grid of the TDC fit
   A 10 to 15 ps offset grid lines up with the TDC step and biased the zero-window centre by
   up to half a step. The fit now sweeps a 16.3 ps grid and fits the whole staircase by least
   squares, which finds the centre within 1.4 ps and the step within 3.3 % on synthetic
   sweeps.

Kit-cell symbol of type subcircuit
   xschem wrote an empty subcircuit for the kit cell into the leaf netlist, which would have
   hidden the kit's own. Every kit symbol is now of type primitive.

Loop logic
----------

Serial error path
   The first filter counted the word's ones in a chain and then multiplied, shifted and
   added three times in series, about 3.8 ns against the 2 ns half period. A balanced
   ones-count tree, precomputed signed gain steps and one clamped sum replaced it, with a
   bit-identical result.

Calibration that read K 10 to 13 % low
   A probe that ramped one way only took the drift left by the frozen integrator as part of
   K and chose a ramp step of one LSB. The ramps then filled about 4 steps, and the TDC's
   truncation biased every pair the same way. The probe now ramps up and then down, and
   every other pair ramps down first.

Saturated calibration pairs in a row
   After one pair saturated, the loop did not come back within one step before its time-out,
   and the next pairs saturated too. The ramp step now falls after a saturated pair, and K
   is divided by the sum of the steps of the pairs kept.

Ramp step sized with the latency taken twice
   The ramp step was sized from (up cycles + down cycles - 4) / 12, which took the probe's
   word latency off a count that already excluded it. At ff (5.4 ps TDC step, K near 0.73)
   the step came out as one LSB, each ramp moved about 6 steps, and the dithered fine code
   and the word truncation read K 9.5 % low in the loop model at 5.0 GHz. The step now
   rounds 1.5 / K from the mean of the two probe rates, which also cancels a steady
   frequency error, and the model's calibrated K stays within 3.7 % at tt, ss and ff.

Slope rule that dropped lock after a phase step
   After a 70 ps step the integrator settles slowly, so the error stayed on one side, inside
   three steps, for more than 64 cycles, and the slope rule dropped lock. The rule now counts
   only words outside the three-step window.

Band search with a narrow fine span
   With K = 0.25 made by a narrow fine span, the fifth band trial at fine 106 was no longer
   halfway between bands, the fine search ended at code 0 and the loop never locked. A fine
   result within 6 codes of either end now moves one band and searches the fine code again.

Coincident edges in the logic bench's detector model
   A reference edge and a divider edge in the same femtosecond left both detector lines high
   with no reset in the testbench model. Its state is now updated with blocking assignments,
   so coincident edges pair up and reset. This was a testbench fault, not a design fault.

Logic flow
----------

Adders from the platform's full-adder map
   The first flow run mapped the loop filter's sums to ripple chains of FAx1 and HAxp5
   cells. From the falling-edge capture of the detector word to the integrator registers the
   slow corner then missed the 2 ns half period by 0.26 to 0.30 ns, and the repair after the
   clock tree ran for minutes at a worst slack near -264 ps without progress, so the run was
   stopped. The flow now leaves the adders to Yosys' own parallel-prefix mapping
   (ADDER_MAP_FILE empty) and gives ABC a 2000 ps target. The routed logic then met setup
   at the slow corner with 40 ps to spare.

No clock period for ABC
   The flow takes ABC's delay target from the SDC only where the period is a literal number
   after -period or a variable named clk_period. With `-period $period` it wrote an empty
   clock_period.txt, and ABC mapped with no target. ABC_CLOCK_PERIOD_IN_PS now sets it.

CPU time of the routed flow
   One run of the flow takes 37 minutes of CPU with 3 cores (2,225 s with make flow on
   7c973aa), against the 8 minutes that the plan gives the flow, and 28 of them are the
   detailed router's. Its first pass leaves about 3,000 violations, mostly
   end-of-line keep-outs on M2, and three more passes clear them. A core utilisation of 30 %
   in place of 45 % still left 2,751 violations after the first pass, which took 10.2
   minutes of CPU against 8.4. The router on one thread took 8.2 minutes of CPU for the same
   first pass. Area mapping in ABC gave more cells (12,387 against 12,111), and
   OMP_WAIT_POLICY=PASSIVE changed nothing, so none of these was kept. The flow and its planted
   fault each take one such run.

   The trials below ran make flow on 5de7128 with NUM_CORES=2, each with its own settings,
   and the CPU is the cpu_s that the flow bench printed. Every one met every flow row.

   ===============================================  ========  ===========  =========
   Settings                                         CPU (s)   First pass   Router
   ===============================================  ========  ===========  =========
   PLACE_DENSITY 0.50                               stopped   2,883        stopped
   Cell padding (2 sites global, 1 detailed)        1,850     2,794        23.5 min
   Padding, global-route reserve 0.6 M2, 0.5 M3     1,694     2,128        20.5 min
   Padding, global-route reserve 0.7 M2, 0.6 M3     1,472     2,048        17.2 min
   ===============================================  ========  ===========  =========

   The PLACE_DENSITY run was stopped in its third router pass, with 309 violations left
   after the second, because its first two passes took as long as those of the padded run.
   Padding cut the pin-access step from about 2 minutes of CPU to 12 s. A larger reserve on
   M2 and M3 moved wiring to M4 and M5 and left fewer end-of-line keep-outs on M2. The flow
   keeps the last row's settings, which are 34 % below the 2,225 s run, with slow-corner
   setup and hold slack of 35.4 and 34.4 ps and fast-corner hold slack of 15.6 ps. Note
   that the baseline used 3 cores, and it was not rerun with 2.

Flow CPU with a smaller logic
   The logic was cut from 12,111 routed cells to 7,203 (aab7f89 with the detector stage of the
   boundary branch): the loop filter multiplies the count's odd number by the 8-bit mantissa
   and shifts after, in place of two multipliers by the 40-bit shifted gains, its sums are 34
   bits with a flag for a term past the code range, and the hold offset and the dither residue
   share one carry-save pair. The calibration runs one divider twice and forms Kp and Ki a bit
   a cycle, and registers that are always written before they are read take no reset (242
   plain flops, 324 with set or reset, against 646). Icarus equivalence runs against the
   earlier modules found no difference (tests/test_equivalence.py). The flow still took
   1,297 s of CPU against the plan's 8 minutes, because detailed routing alone takes 884 to
   1,034 s and hardly falls with the cell count. Its first pass is about 330 s, and a second
   whole pass follows. The four trials below each met every flow row with 0 violations.

   =========================  ===============  ========  ==========  =========  =========
   Trial                      Cells routed     CPU (s)   Setup slow  Hold slow  Hold fast
   =========================  ===============  ========  ==========  =========  =========
   69193e9                    8,401            1,721     7.1 ps      49.5 ps    15.9 ps
   780958a                    7,540            1,686     3.9 ps      24.8 ps    1.0 ps
   fe9d7bf                    7,454            1,452     1.9 ps      25.4 ps    2.7 ps
   e3a4e5d with b290783       7,203            1,297     22.2 ps     30.7 ps    5.9 ps
   =========================  ===============  ========  ==========  =========  =========

   The miss stands in signoff/pending (ci/flow_cpu). Reaching 8 minutes would take a logic of
   about a third of this size or a faster detailed router, by estimate, not by a run.

Repair after the clock tree under the new constraints
   With the clock uncertainty and the duty-cycle range the repair after the clock tree took
   399 s of CPU on 69193e9. It stalled near -2.4 ps on a half-period path for about 200
   iterations and inserted 215 hold buffers at a 20 ps hold margin. ABC now maps for 1,700 ps,
   the hold margin is 10 ps over the SDC's uncertainty, and the repair runs on one thread, so
   it took 54 s on the last trial. A 5 ps margin left the fast-corner hold slack at 1.0 ps,
   because routing took about 4 ps from it.

Asynchronous detector lines as a false path
   A false path from tdc_up and tdc_dn left two unconstrained endpoints, which the flow
   bench's check_setup rejects. The lines keep their input delays, their wire to the capture
   register is bounded at 500 ps, and their hold is not checked.

Router fault that still routed twice
   The first planted router fault set the last iteration to 1, which still runs two whole
   passes, so its rerun cost as much as the flow's own routing. It now stops after iteration
   0 and reruns from detailed routing in 483 s of CPU (1,539 violations left).

Equivalence benches that compared unknown values
   The first equivalence benches never reset the units, so unknown outputs compared equal on
   both sides. They now reset both units and count an unknown output as a mismatch.

Logic boundary
--------------

Hold of the boundary flop in the decks
   With only the BUFx2 that stands for the logic's output buffer in front of the restart
   flop's D, the divider deck read a hold clearance of 15.9 ps at tt and about 3 ps of margin
   at ff, where the BUFx2 takes 8.8 ps, because d_cosim drives the logic's outputs 1 ps after
   the clock. An HB1xp67 hold buffer behind the BUFx2 raised the clearance to 23.6 to 37.7 ps
   over tt, ss and ff, against a hold time of at most 12.5 ps found for the flop by a sweep of
   a standalone deck.

Logic cases that assumed the release on restart's own edge
   The loop filter testbench's top-level cases (preset and track, status read, error decode,
   channel change) failed once the boundary flop moved the release one cycle, because they
   expected the release and the first word on restart's own edge. They now expect the
   retimed release.

Open run that stopped before its first comparison
   The lock bench's open run ended at a time set from a release on the logic's own edge, so
   with the boundary flop it stopped before the first comparison. It now ends a period after
   the boundary flop's release (``loop.boundary_release_time``).

Loop model
----------

Oscillator edges from XSPICE d_osc
   With d_osc making the clk_out edges, one whole cycle was lost one to three times in an
   11 us run whenever a code moved. The loop read each loss as a 250 ps phase step, which
   showed as 4.7 dB of peaking at 8.0 GHz. The edges are now made in Icarus from the same
   frequency law, and every run compares their phase cycle by cycle with the Verilog-A
   oscillator's integrated phase and fails above 0.01 cycles.

Frequency law that fell back to band 0
   The Icarus law function tested its arguments for unknown bits and then overwrote them, so
   it sometimes returned the band 0, fine 0 frequency for known codes. The phase comparison
   with the Verilog-A oscillator caught it at ss, 4 cycles slow. The function now works on
   local copies and has a unit test.

Reference made inside Icarus
   A reference generated in the Icarus image made every code change arrive in the past for
   d_cosim, which cut the analog step each time. The reference is now an XSPICE d_source.

Benches and simulator settings
------------------------------

Kit cells at the default current tolerance
   Kit buffers with static inputs took twenty Newton iterations a time point, and the DCO
   with its twelve code buffers took 98 s of CPU for 4 ns. The kit's milliohm parasitic
   resistors cannot settle to 1 pA. Every deck then set `abstol=1e-9`, which brought the
   same run to 4 s with the frequency unchanged within 0.01 %. The decks now set 1e-10
   (see the CI time-out below).

One transient a code
   Solving a new operating point for each code failed at some codes, because the
   converter's AC-coupled latch has an ill-conditioned DC solution. The oscillator bench
   steps through every code in one transient, and the lock bench starts with `uic`.

Bring-up of the closed loop
---------------------------

The loop was closed first on the behavioural DCO, divider and detector around the RTL, and
then the DCO and the divider were put on transistors one at a time
(`python3 benches/lock.py --transistors none`, `dco`, `dco,divider`, then `all`).

Two picosecond step in the whole loop
   With every block on transistors and a 2 ps largest step, the closed run stopped at
   48.3 ns with a time step too small, after the co-simulation had fallen behind ngspice
   twice. Gear integration passed that point but moved the first divider edge by 19 ps in
   4 ns. Trapezoidal integration at 1 ps passed, so the first loop ran at 1 ps, and its
   lock bench took 1000 to 1400 s of CPU a corner.

CI time-out of the lock bench
   CI runs the stock ngspice 45 build, which took 4.8 times the CPU of the build used
   while designing on the same oscillator deck (139 s against 29 s); the oscillator bench
   took 259 s of CPU in CI against 84 to 92 s in the design runs, and each lock bench
   passed its 60-minute limit. The 1 ps step was the cost to cut. Each stop
   at 2 ps came 115 to 150 ps after the phase detector's reset, as the start edge reached
   the end of the TDC line. There the dummy inverter that loads the last stage like the
   others drove nothing, and its output, switching in a fraction of a picosecond, rang
   above the supply under trapezoidal integration until Newton failed. The dummy is now a
   gate load with its drains tied to its sources, the level's own nets carry the 0.15 fF
   wire load of the leaves, and abstol is 1e-10 (at 1e-9 the samplers' floating dynamic
   nodes also stopped a 2 ps run). The loop decks then run at a 2 ps largest step, half
   the points at the same CPU a point. The bench also dropped one of its three loop runs:
   a single open run measures the in-loop frequency at two codes and the first error, and
   it gives the oscillator the same band and fine-code writes in the same cycles as the
   closed run, so the oscillator's phase at the release is the same in both.
   The oscillator bench at 2 ps passed at tt and ss but stopped at ff after 0.92 ns in the
   stock build, with a time step too small at an internal gate node of a kit code buffer;
   it stays at 1 ps, where it passed in CI before.

Wire load on the TDC's own nets
   The TDC level holds its own start-path and sign-path inverters, whose nets had no wire
   load. With 0.15 fF on each, as in the leaves, the one-fin start pair ran about 8 ps
   slow, so the count stayed zero out to 12.5 ps of offset instead of one step, and the
   sign threshold moved above +2.5 ps at tt (`benches/blocks/pfd_tdc.py`). The start pair
   is now two fins and the sign's up-path inverters three; the count is zero only within
   one step and the sign flips between -2.5 and +2.5 ps at tt, ss and ff.

Block bench out of memory
   With three TDC block benches and the sign-off runs at once, the ff run was killed for
   lack of memory at 8 GB: the deck saved every node over 273 ns. It now saves only the
   vectors it writes.

Release phase of a shorter closed run
   A closed run with fewer writes than the open run released 12 ns earlier and came out
   with an 84.6 ps first error against the 60 ps aimed for (ss). The divider counts from
   the first output edge after the release, so the first error depends on the
   oscillator's phase at that moment, which a different history moves by up to a period
   (125 ps). The open and closed runs now share that history, as above.

Unloaded TDC outputs
   While the step was searched, the TDC samplers' outputs dipped to 0.34 V at every
   comparison where a held one stayed one: the last stage of the TSPC sampler pulls its
   output down until the precharged node falls, and the outputs drove only 0.15 fF of
   wire. The top level now loads each output with its real next stage, the logic's capture
   flop (0.59 fF in the kit's Liberty) and about 5 um of route; the dips fall to about
   0.06 V, and the bit that resolves at the comparison still dips to about 0.37 V.

Preset from the DCO alone
   With the transistor DCO the error fell from 60 ps through zero in ten cycles and then
   held near -34 ps (and -41 ps with the divider on transistors). The preset, interpolated
   between fine codes 0 and 127 of the DCO alone, was one LSB fast in the loop, where the
   divider loads clk_out and shares the supply. The proportional path then carries the
   frequency error as a standing phase error, and an integral gain of 0.0017 LSB a step
   needs about a hundred cycles to take it over. The bench now measures the frequency in
   the loop at the preset code and one LSB above, and presets the integrator with a
   fraction through a new FRACTION register. The error then settles within 8 ps.

Reset held from time zero
   With every block on transistors the logic's outputs sat at half supply and restart was
   never released. rst_n was low from time zero, so Icarus saw no falling edge and no
   register was reset. The bench now pulses rst_n high, low and high again in the first
   nanosecond.

Open and closed runs with different writes
   The open run that measures the first error wrote two more registers than the closed
   run, so the release fell on another reference edge and the phase step came out wrong.
   Both runs then made the same writes in the same cycles, with zero gains in the open run.
   They now make the same count of writes, with the same band and fine-code writes in the
   same cycles (see the release phase above), and the closed run checks its release
   against the open run's.

Frequency windows one cycle early
   The in-loop frequency was measured from the cycle in which the register took the write,
   but the codes follow one cycle later, so the window mixed two codes and the higher code
   read slower. The windows now start one cycle after the codes change.

Two-run form of the lock bench
------------------------------

Settling run that hung the phase detector at zero error
   The first settling deck fed the model's reference and divider edges to the transistor PFD
   through identical bridges and identical kit buffers. Once the loop settled the PFD saw two
   identical edges, and its reset loop held `up` and `dn` near 0.3 V for over 2 ns at ss and
   ff, so the capture read a saturated word and the fine code jumped 2 to 5 LSB. The divider
   edge now passes the output stage of divider_m, as on the chip, the reference keeps its
   30 ps source behind 200 Ohm and the two kit buffers, and the errors are read at the PFD
   inputs. A sweep of -2 to +2 ps in 0.1 ps steps then never held `up` or `dn`.

Settling run at a 5 ps largest step
   At ff it stopped with a time step too small just after the release, and at ss its first
   word read one step low, which moved the errors by up to 3.6 ps. It stays at 2 ps.

Settling run of 28 comparisons
   The settling run settles more slowly than the whole transistor loop (26.8 ps at the tenth
   comparison at ff, where the transistor run read 15.2 ps), and after 28 comparisons the
   first of the last 16 was still 20.2 ps on its slope. It now runs 32.

Open runs that missed the bracket
   The first open run's guess came from the band table of the oscillator alone, which the
   loop runs 1.0 to 1.8 LSB below, so at ss and ff a second open run of about 590 s was spent.
   The guess now adds the in-loop offset seen in those runs.

CPU of the two-run form
   Each transistor run replays the 48 ns of register writes before the release, so an open
   run and a ten-cycle run at ss and ff cost about as much as the whole loop at tt, and the
   lock bench took 53 to 63 minutes of CPU a corner. The writes before the release now run
   at a 2 ns reference period in every transistor run, the block fits sweep 18 TDC offsets in
   place of 25 and count the top code at M = 11 alone.


Mismatch bench
--------------

Two DCO copies in one deck
   Two copies with their own offsets in one deck found no transient operating point
   ("timestep too small"). Every seed now has a deck of its own, spread over the workers.

DAC steps from a slow transient
   Stepping the code in a transient and reading the current after 0.5 ns still left it
   moving by 0.4 %, which is too coarse for a step of 0.1 %. The steps now come from
   operating points per code.

Settling check on an odd count of periods
   Splitting the window at an odd number of periods put the alternation itself into the
   difference of the two halves, so settled seeds failed the check. The window is now split
   on whole pairs of periods.

Code for 8.0 GHz from short scan segments
   The band scan's segments are short, so band switching had not settled and the first
   estimate of the 8.0 GHz code was 1.3 % low. The bench now corrects the code from one
   nominal transient at that code.

Crossings and run time
----------------------

Named corners that hide the bias spread
   The bias generator's reference current rises with temperature and falls with the
   resistors, so at the named corners the two spreads cancel. At the crossings it moved from
   6.3 to 17.8 uA (9.9 uA at tt), and the oscillator's range moved with it: the lowest output
   rose to 7.56 GHz at ff, 0.665 V and 125 C. The Vgs/R reference and the device stage
   capacitance mend it (section "Flat, matched and quiet bias").

Register writes at the reference rate
   Every transistor run of the lock bench replayed 48 ns of register writes before the
   release. The writes before the release first ran at a 2 ns reference period, and the
   release cycle and every later one at 4 ns, which brought the release to 26 ns and cut the
   tt lock bench by a quarter. They now run at 1.6 ns (release near 21.7 ns). At 1 ns the
   first reference edge came within 30 ps of the end of the rst_n pulse, and the open run at
   ss put the in-loop code 0.03 LSB lower than at 2 ns.

Bench CPU of 188 minutes
   The sign-off run of b030dcb summed 188 minutes of bench CPU, over the 180 that keep a
   two-core machine inside CI's two hours. The same decks took about 1.4 times their CPU
   alone when four sign-off jobs ran at once (the lock bench at ss 1,670 s alone, 2,377 s in
   that run), and the model and lock benches each ran the whole band table. Three cuts
   followed. Decks that start from initial conditions solve with KLU, which gave the same
   waveforms for 12 % less CPU in the loop decks and 29 % less in the TDC sweep. The
   preset writes run at 1.6 ns. The lock bench's fits scan every band at fine 64 and measure
   the ends of the band that holds its target alone (with its neighbour where the target lies
   near their boundary), and time the divider's release without the top-code count, which
   is the model bench's row. The sign-off run of 3549e48 then summed 118 minutes.

Band scan of the lock bench's fits
   A scan that started at band 0 fine 64 found no operating point at ff (gmin and source
   stepping both failed), and at ss band 0 read 1.8 % low while the ring was still starting.
   The scan now starts with a segment of its own at band 0 fine 0, the oscillator bench's
   first code. A measured band entered straight from the start read fine 0 0.05 % low at tt,
   which moved the preset from fine 75 to 76, so the ends deck enters it from the code that
   precedes it in the band table.

KLU on a deck that solves an operating point
   With KLU the oscillator bench at ff found no operating point ("timestep too small" at
   the initial time point in a code buffer, after a singular matrix). Decks that solve an
   operating point (the oscillator and mismatch benches) keep Sparse 1.3.

Larger time steps in the block fits
   At a 2 ps step the TDC sweep at ff lost one count at four offsets and read the step 5 %
   long, so it runs at 1.5 ps, where every count matches a 1 ps run. The band table stopped
   at ff with "timestep too small" in a kit code buffer at 2 ps and stays at 1 ps.

Oscillator segments of 2 ns
   A 1 ns window held fewer than two periods of the slowest ring and the ripple measurement
   stopped the bench. Each code now holds 2.5 ns and is measured from 1 ns, and a window too
   short for the ripple leaves that figure unmeasured.

Band table read by position
   The block fits unpacked the oscillator deck's saved vectors by position, so when the
   oscillator bench began to save the doubler's nodes too, the model and lock benches
   stopped at their band table. The fits now read each vector by name.

Sign-off netlist without a final line break
   signoff's netlist can end without a line break, so the first line of the mismatch
   bench's deck was glued to its last include and ngspice stopped on a broken subcircuit.
   Deck assembly now ends that netlist with a line break.

Crossing runs in one process
   The first crossings driver ran its jobs on threads of one process, so each job's CPU
   time counted the others'. Every job now runs in a process of its own.

Whole loop at doubled wire load
   With ``wire_scale`` at 2 the TDC step at tt grew from 7.25 to 9.29 ps, and the whole
   transistor loop's error after the 60 ps step fell more slowly: 19.9 and 20.6 ps at the
   first two of the last 16 comparisons, against at most 20. The first reading of the cause,
   a coarser detector, was wrong (next note).

TDC zero window at doubled wire load
   The fitted step of the previous note is not the delay of a stage. The staircase fit
   absorbs a zero window that widens with the wire load: in ``benches/blocks/tdc_zero.py``
   on 75c9cf7 (the circuits of e6aa285) the count of 1 is first read at 8 ps at tt with ``wire_scale`` at 1 and at 18
   to 20 ps at 2, and at ss at 2 no count is read up to 24 ps (Doubled wire loads,
   Findings). A stage of the line itself slows only from 6.5 to 7.9 ps at tt. The loop model
   with a uniform staircase and every other fit held settles the same at a 6.0, 7.25, 8.3 or
   9.29 ps step (15.7 ps at the first of the last 16 comparisons). The transistor loop at 2x
   instead held fine code 81 from 40.7 to 22.9 ps and took 15 more comparisons from 19.9 to
   3.3 ps, because a wide zero window reads every error inside it as half a step. The
   count-1 threshold is the start path's delay plus the sampler's setup less the stop path's
   delay, and the start path's 2-fin inverters and the sampler's 1-fin front end are loaded
   mostly by wire, while the stop buffer drives 85 fins. Doubling the wire of one group of
   nets at a time at tt, from a threshold of 8 ps, moved it to 14 ps for the start path's
   nets, 14 to 16 ps for the sampler's inner nets, 10 to 12 ps for the line's nets and below
   0.5 ps (a count of 1 at 0.5 ps) for the stop nets, and left it at 6 to 8 ps for the PFD's
   nets and for up and dn. Four resizings were run on copies of e6aa285 (the delay pairs
   with the fits' TDC deck, the rest with the deck of tdc_zero.py), and none holds the
   threshold at both loads. Delay pairs of 6, 7 or 8 fins moved the fitted tt 2x step from
   9.29 to 8.62 to 8.73 ps (at 8 fins the count fell back below full scale past 17 steps)
   and left the zero window at tt 2x at ±16 ps. A 2-fin sampler front end moved the
   threshold to 12 ps at tt 2x and 14 to 16 ps at ss 2x, but at tt and ff 1x the count never
   fell to zero (a count of 1 at 0.5 ps). Start inverters of 4 fins, alone and with that
   sampler, left the tt 2x thresholds at least 8 ps above their 1x values. A BUFx2 in place
   of the stop path's BUFx4, with 1 to 3 fins of gate load on the start path's middle node,
   moved the threshold to 12 to 14 ps at 1x and 20 to 22 ps at 2x. The mend, a start path
   and sampler whose nodes carry several times the wire estimate in device load and are
   matched again at every corner, is not built, and wire2/lock_typical stays in
   signoff/pending.

Jitter budget
-------------

Tail current from an unfiltered mirror chain
   The noise budget at ss (``python3 benches/lock.py --mode model --corner ss`` on 302d44a)
   estimated 22.0 ps rms against at most 5 ps, 21.7 ps of it from the tail DAC and the bias
   generator. The ring tails carry 2.85 mA mirrored about 250 times from the bias generator's
   11.3 uA reference, and nothing filters that chain below the loop bandwidth. The tail
   current noise is 838 pA/rtHz from 1 to 100 MHz, a relative 3e-7 per root hertz, which at
   1.89 GHz per mA is white frequency noise the loop cannot remove above 5 MHz. A copy of the
   DAC deck with an ideal 11.3 uA reference left 9.5 of the 18.3 nV/rtHz at ``tail``, so the
   bias generator gives about three quarters of the noise power and the DAC's own mirrors the
   rest. The ring devices alone give 3.4 ps. A tail current that is quiet above the loop
   bandwidth is not built, and knitclock:spec:jitter stays in signoff/pending.

Wide bias core whose operating point fails at tt and ff
   The per-device noise of the DAC deck at ss (``.noise`` with one point a summary) put
   90 % of the tail current noise power in the stages at 11.3 uA: the core mirror diode N4
   31 %, R1 18 %, Nref 18 %, N5 11 % and N1 to N3 12 %. The gain stage gave 4 %, the code-step
   filter's R1 2.5 % and the band0 to band2 mirrors, mostly their source resistors, 3 %.
   Scaling a stage's fins and current by k (its resistors by 1/k) keeps every node voltage
   and lowers its noise power k times, and a later stage that is scaled no more than the
   one before it settles as fast as before. The bias core, N5 and Nref by 128, the gain
   stage by 16, the band0, band1 and band2 mirrors by 8, 4 and 3, and R1 by 1/32 with C1
   32 times larger (d6c7d18, with N8, N10 and N11 by 128) gave 118 pA/rtHz at ``tail`` and
   a jitter estimate of 4.72 ps at ss (tail DAC and bias 3.05 ps), with every model row
   met (``python3 benches/lock.py --mode model --corner ss``). The analog supply current
   at ss rose from 5.6 to 13.8 mA in the DAC deck, about 5.4 mW. The bias generator's block
   bench started in 0.4 to 1.6 ns at every crossing, but with N8 at 2 fins the disabled core
   kept running, so N8 was scaled too. The oscillator bench then found no operating point
   at tt or ff (gmin and source stepping failed), and the DAC deck alone showed why: its
   operating point converged or failed by the start-up and disable sizes (N8 by 16, 32, 64
   or 128), not by the circuit's function, at tt, ff and the cold crossings. The change was
   reverted (848332a). The mend, a wide bias core whose start-up and disable devices give
   a well-conditioned operating point at every corner, is not built.

Start-up and disable sizes of the wide bias core
   The scaled circuit of d6c7d18 was applied again and only N8, N10 and N11 were sized. A
   short copy of the oscillator deck (its first code, 0.3 ns, in a scratch script not kept)
   reaches the same initial operating point in 3 s, so a grid of sizes was solved at tt, ss,
   ff and the crossings. The hot cases (ss, ff at 0.665 V and 125 °C, ss with fast passives)
   converged at every size tried. The cold ones (tt, ff, ff with slow passives, ss at
   -40 °C) converged or failed with no trend in N8 from 8 to 256 fins and N10 and N11 from 2
   to 64, and a neighbour of a converging size (N8 at 120 or 136, N10 and N11 at 3 or 5)
   often failed. A DC sweep of the enable input from 0 V shows the cause. The core starts
   with a jump where the enable buffer switches (0.338 V at tt), which the old 16-fin core
   crossed with gmin stepping and the wide one does not. With an ideal enable source three
   of five failing cases converged and one converging case failed, so the enable buffer is
   not the whole cause. A footer device under N1 and R1, raising N9 and lowering R2, and a
   core left at 16 fins with N5 at 2048 fins did not remove the cold failures either.

   N8 must have 64 fins or more, because at 16 and 32 fins the disabled core kept running at
   ff at 125 °C (2.9 mA of supply at 32 fins). N8 at 128 fins with N10 and N11 at 4 fins
   (6cfe4f4) converged at tt, ss, ff, ff at 0.665 V and 125 °C and both passive crossings,
   and the oscillator bench met its rows at tt, ss and ff. The ss cold crossing still stops
   at its first code's initial point, as it did before the change. Because neighbouring
   sizes fail at cold corners, the operating point of this circuit is fragile, so any later
   change to the bias generator or tail DAC must be checked on the oscillator bench at tt
   and ff. This core was later replaced by the Vgs/R reference (section "Flat, matched and
   quiet bias").

   On 6cfe4f4 the results are these. The oscillator bench (``python3 benches/oscillator.py
   --corner tt``, and ss and ff) gave 3.10, 3.92 and 3.24 GHz at the bottom, 11.32, 11.87
   and 12.50 GHz at the top and 34.6, 31.2 and 34.2 % overlap at tt, ss and ff, with 224,
   226 and 223 s of CPU. The model bench at ss (``python3 benches/lock.py --mode model
   --corner ss``, 459 s of CPU) estimated 4.66 ps of jitter (ring devices 3.35 ps, tail DAC
   and bias 3.02 ps) and met every model row. The model bench at tt and ff (328 s of CPU
   each) met every model row as well, with restart offsets of 42.2 and -22.0 ps. The
   mismatch bench (``python3 benches/mismatch.py --workers 2``, 314 s of CPU) gave a period
   step of 4.21 ps and fine DAC steps of 0.55 to 1.41 LSB. The bias generator's block bench
   started the core in 0.68 to 2.45 ns at tt, ss, ff and every crossing, and its disabled
   supply current, which is leakage of the wide devices, rose from 43 nA to 2.1 uA at tt and
   from 2.5 to 122 uA at ff with 0.665 V and 125 °C. The supply current at the oscillator
   deck's first operating point at tt rose from 3.26 to 10.05 mA, about 4.8 mW. The jitter
   row is met, and knitclock:spec:jitter has left signoff/pending.

Loop transfer on the whole .noise sweep
   The first budget applied the z-domain loop to every offset of the device sweep, which
   runs to 1 GHz. At 250 MHz z is 1, the loop filter's integrator divided by zero and the
   integration refused the result. The budget now keeps the offsets up to 100 MHz, the top
   of the integration band and below the reference's Nyquist rate.

Bench CPU sum of 203 minutes
----------------------------

The sign-off run of ``.ci/run`` on 1d2b0d6 summed 12,163 s of bench CPU, against 180
minutes. The logic's flow ran twice, once for the flow bench (1,883 s on three threads) and
once for the planted derate fault (1,612 s), and with four sign-off jobs and the router's
threads at once every deck took more CPU than it does alone (the model bench at tt 454 s
against 328 s). The flow now routes on two threads, which took 1,472 s on the same settings
in a copy. No sign-off run has measured the sum since, so the item stays in signoff/pending
(ci/bench_cpu_sum).

The fix has four parts. (1) The model bench and the lock bench at one corner measured the
same block fits twice, and the model bench measured the oscillator's band table that the
oscillator bench of the same run had just measured on the same deck: about 290 s a corner
each, seen in single runs at tt and ss. The first bench at a corner now measures the fits
and leaves them in the run's folder under a lock, keyed by a hash of the corner, the
netlists, the decks and the fitting code, and the others read them; the oscillator bench
leaves its band table the same way (``knitclock/fits.py``, ``shared_blocks`` and
``band_table``). A run of the oscillator bench then the model bench at tt took the model
bench from 485.6 s to 235.2 s of CPU. The oscillator bench's band segments are 2.5 ns, not
the model's 2 ns, so the model figures at tt moved a little (lock 2.2305 to 2.2600 us at the
low end, peaking 0.6113 to 0.6072 dB). (2) ``make check`` runs at most two sign-off jobs
and the mismatch bench two workers, so that no more decks run at once than a two-core
machine holds. (3) A loop filter that multiplied the 6-bit odd count by the 8-bit
mantissa and shifted the product, in place of multiplying by the 40-bit shifted gain, gave
the same words cycle by cycle in an Icarus run against the filter of e7a0dfb (every count,
mantissa and shift, then a million random cycles from seed 12345: 1,262,144 cycles, no
mismatch) and cut the logic from 12,111 to 10,526 cells, but its shifter sat in the
falling-edge capture path: ``make flow`` missed setup at the slow corner by 25.6 ps, and the
flow took 2,170.56 s of CPU against 2,080.66 s for the filter it replaced, so it was dropped.
(4) Trials of a larger routing reserve (80 % on M2 and 70 % on M3, against 70 and 60 %)
and of that reserve with 38 % utilisation in place of 45 % did not cut the detailed
router's first pass (2,229 and 1,908 violations against 2,048) and were stopped there.

The sign-off run of ``.ci/run`` on 46a6e07, with parts (1) and (2), summed 11,050 s (184.2
minutes), so the item stays open. The flow took 1,595 s and its planted fault 1,817 s. The
band tables were shared as meant, but the lock bench measured its own block fits at every
corner (212, 166 and 194 s), because signoff writes each bench its own netlist whose first
line names the bench, and the fits' digest took in that line. The digest now leaves the
netlist's comment lines out, and a unit test gives the two benches netlists that differ only
in that line. With the netlists of that run the model and lock benches at tt now get one
digest. A run of ``signoff run -j 2 --only spec`` on a clean clone of 606c9e3, with the
routed logic of the run of 46a6e07 copied in (the RTL and flow files are the same), passed
every row, the lock bench read the model bench's fits at every corner, and its benches took
7,541 s against 8,360 s for the same benches in the run of 46a6e07. With that run's fault
benches (2,690 s) the sum would be 10,231 s (170.5 minutes), but no whole ``.ci/run`` has
measured it, so the item stays open.

Benches that share nothing
--------------------------

The sharing of block fits and band tables described above made each bench's CPU figure drop
work that another bench had done, and the two-job limit kept the measured sum down rather than
the work. Both were removed. The model bench measures its own band table at 2.0 ns segments
again, and the lock bench its near-target fits, as in 3549e48. With its own table the model
moved a little (at ss the greatest bandwidth read 5.19 MHz against 5.58 MHz with the
oscillator bench's 2.5 ns table), and without the shared whole-table fits the ss agreement
read 10.2 % against 7.2 % in a run of the lock bench alone on 8200ce2, the figure of the
near-target fits of 1d2b0d6. Every row held. The settling run now takes its register writes
at the 1.6 ns preset period too, and every deck removes its earlier outputs before it runs, so
a run that ngspice ends early with exit code 0 can no longer read an earlier run's file.

Run alone beside other work, the benches still summed about 176 minutes by estimate, so more
work was removed: the flow of the smaller logic and its router fault (above), and a 1.5 ps
largest step in the oscillator deck at tt and ss, where the bench took 205 s against 267 s
at tt with every figure within 0.01 %. The fast corner kept 1 ps then (it takes 1.5 ps since
f8941c9). Two cuts were tried and
not kept: register writes at a 1.2 ns preset period held every row but moved the tt settled
error from 14.2 to 17.5 ps, and would have needed two unit tests that hold the design's
timing margins eased. An open run that measures three or four codes was not built. The
closed run must replay the open run's code history up to the release, so such a run would
still need a second one whenever its bracket missed, and the first open run already
bracketed the in-loop code at every corner, so no second open run was spent. The sign-off run of ``.ci/run`` on 03013eb, with 8 jobs on 8 cores, summed
10,066 s (168 minutes) and took 3,065 s of wall time.

Flat, matched and quiet bias
----------------------------

Ideal stage capacitors that follow the passives
   Each ring stage held an ideal 80 fF capacitor, so ``cap_scale`` moved the ring by up to
   20 % and, with the ΔVgs/R reference, the range held only where the two spreads cancelled.
   MOS capacitors in inversion (NMOS and PMOS, 20 and 40 nm) were tried first, and every one
   stopped the oscillator deck with singular-matrix warnings on the device's internal nodes
   during gmin stepping. The stage capacitance now comes from the drains of two off NMOS
   devices of 14,336 fins (7231833), within 6 % over tt, ss at 125 C and ff at -40 C; a short
   deck at tt read 3.12, 7.09 and 11.21 GHz at bands 0, 10 and 15 against 3.10, 7.10 and
   11.32 GHz with the ideal capacitor.

Reference that rises with temperature
   At a fixed reference current the ring and the tail DAC alone rise with temperature (tt,
   band 10 fine 32: 7.09 GHz at 25 C and 9.28 GHz at 125 C), so a flat reference is not
   enough and the ΔVgs/R reference, which rises with temperature, made it worse (-4.5 % per
   10 K at ss read from the cold side). Summed ΔVgs/R and Vgs/R branches collapsed at -40 C
   in the short decks tried. The reference is now Vgs/R of a weak-inversion device (N1,
   128 fins, into 3,619 ohm), 63 uA at tt, falling about 23 % from 25 to 125 C (b7bcbbd), and
   the drift at the tt 8.0 GHz code fell from +5.1 % to +0.72 % per 10 K from 25 to 125 C.
   A fall of about 35 % would be needed for a flat code; it is not built.

Slow first start of the new reference
   The first start-up of the Vgs/R core lifted the loop's inner node too little, and the
   enabled operating point converged only by source stepping. The start-up now senses the
   mirror gates by a one-fin PMOS copy into a 500 kohm pull-down and drives node b by a
   start PMOS (e3ca3db); the bias generator's block bench starts within 2.8 ns at tt and at
   every crossing, and the disabled current is 52 nA at tt (3.1 uA at ff hot and low).

Reference filter with no start
   The 20 kohm and 100 pF filter between the gain diode and the first band mirror's gates
   (c4c8078) made every deck that starts by uic, the divider fit's deck first, start with an
   empty capacitor and no tail current for microseconds ("no divider edge after the release"
   in the model bench at ss). The filter was taken out (b4cb245), and the model bench at ss
   then estimated 10.05 ps of jitter against at most 5 ps, 9.37 ps of it from the tail DAC and
   bias, because the narrow front end is unfiltered. The filter is back, and each deck that
   starts by uic holds the capacitor at vdd less the gate voltage that the bias settles to
   before the loop leaves reset, under the deck's own header (bef0e21). That voltage came
   first from an operating point of the bias generator and tail DAC, which failed at tt and
   -40 C in ``make drift``; it now comes from 20 ns of the two from rest, read on the gain
   diode and repeated with the capacitor started at the last reading until two readings
   agree within 0.2 mV, since the charging current through Rfilter moved the first reading
   by 18 mV (c4ef907). The readings equal the operating point's within 0.01 mV at tt, ss and
   ff. In the product the tail current still
   settles in about 10 us after enable (time constant 2 us at tt, 2.9 us at ss); a start path
   that charges the filter quickly and then opens is not built, and the item stands in
   signoff/pending (cell/bias_filter_start).

Kit code buffers with no cold operating point
   At ss, 0.665 V, -40 C and passives at 1.2 the oscillator deck found no operating point
   ("timestep too small" at the initial point in the band3 code buffer), with an ideal
   reference and with the ring removed as well, and with only the code and enable buffers
   left ngspice stopped in gmin stepping. The crossings bench therefore starts each crossing
   from a 6 ns power-up run (supply, enable and code bits ramped with uic) and measures from
   its final node state. The band step bench and the mismatch bench's seed transients drive
   their static code bits through the code buffer's measured output resistance (939 ohm
   down and 1,244 ohm up at tt), since their decks with kit buffers found no operating point.

Power-up state carried into a uic deck
   The oscillator bench's first start (not committed) reused the crossings bench's two runs,
   a 6 ns power-up at band 0 fine 0 and then the bench's deck started by uic from the
   power-up's last node voltages with the ring's own start lines. At tt band 0 fine 0 read
   4.161 GHz with a drift of -42 % across its window and was not counted, so the lowest
   output fell to band 1 (3.325 GHz), and at ss with -40 C band 0 fine 0 was not counted
   either. ngspice cannot set the devices' internal nodes ("IC on non-existent node" for the
   BSIM-CMG drain and thermal nodes), and their charges start from zero, so the first time
   point drew 8.5 A from the supply and left both ring nodes near 0.13 V, with the kick
   gone. The ring then started again from a 0.3 mV imbalance, which takes more than 1 ns at
   band 0. The same state given as node sets did not help the operating point at ss cold
   (gmin stepping, source stepping and the transient operating point failed). The bench now
   powers up inside its own transient (9a6520e): supply, enable and code bits rise from 0 V
   in 100 ps with the reference filter at its settled charge, the ring starts at band 15
   fine 127 (full swing within 2.5 ns at the cold crossings), runs one segment at band 0
   fine 0, and the codes follow 7.5 ns after the start, so nothing passes between runs. With
   the power-up at band 15 fine 127 alone (c751d11), band 0 fine 0 followed the largest code
   change straight away and read 0.8 % higher at ss (3.366 against 3.341 GHz) and 0.4 %
   higher at ss cold, with a drift of -1.6 and -1.4 % across its window. A start check on
   band 0 fine 0 (9a6520e) failed at ff with slow passives, where that code's 1.5 ns window
   holds one rising crossing of the ring, so the bench checks the end of band 15 fine 127
   (432e083). The crossings bench and ``make drift`` still start their decks by uic from a
   power-up state and lose it in the same way at their first time point. The crossings bench
   starts at band 15 fine 127 and reads within 0.2 % of the oscillator bench at every code
   that both count.

Band 0 not counted at the cold crossings
   Started at band 0, the crossings bench's power-up left too few periods of band 0 in its
   window at ss cold and ff with slow passives, so the low row read "not measured". The bench
   now powers up at band 15 fine 127 and reaches band 0 by a code change, 3.5 ns a code
   (ce069b8).

Quiet tail current without power
   The jitter stretch row (4 ps at ss) has had three recorded attempts. The widened bias
   core and front mirrors (6cfe4f4) gave 4.67 ps at about 4.8 mW of extra supply. The narrow
   core with no filter (b4cb245) gave 10.05 ps. The narrow core with the filter ahead of the
   band mirrors (bef0e21) gave 4.75 ps at ss (model bench at ss in a run of ``signoff sim``
   of bef0e21), the DCO ring devices 3.47 ps and the tail DAC and bias 3.05 ps. The tail
   current noise is 95 pA/rtHz at 100 MHz, flat above the filter's corner, and the per-device
   ``.noise`` of the DAC deck spreads it over the cascaded band0 to band3 mirror devices and
   their source resistors (2 to 5 % each), which the filter does not reach. A coarse DAC
   whose cells all steer from the one filtered gate (DR-32) is the fix and is not built; the
   stretch miss stands in signoff/pending (stretch/jitter).

Bench CPU on the new bias
   Run beside each other outside the sign-off, the benches took more CPU on the new circuits
   than in the sign-off run of 03013eb: the lock bench 2,930, 2,462 and 2,671 s at tt, ss and
   ff (1,921, 1,627 and 1,684 s), the mismatch bench 603 s (410 s, with DAC steps at three
   bands now), and the new crossings bench 217 s. Part of the lock bench's rise was a second
   open run at every corner, because its first guess of the in-loop fine code still used the
   offsets of the widened core (9.28, 10.75 and 7.60 LSB) where the loop now needs 5.70, 4.11
   and 6.06 LSB; the guess now uses the new offsets (76e058d), which saves one open run of
   about 330 s a corner. Its ten-cycle run took as many time points as before (36,218
   against 36,225 at ss) but 1.34 times the CPU, and its behavioural settling run, whose
   deck holds none of the changed cells, took 1.51 times the CPU of the earlier run for the
   same time points, so much of the rise is the load of the machine. The oscillator deck
   takes 1.5 ps as its largest step at ff as well (f8941c9). The mismatch bench's DC decks
   were tried as one DC sweep of an index with the code bits as piecewise-linear sources,
   so each code would start from the last: ngspice still took gmin stepping at every point
   and stopped with a singular matrix, so that was not kept.

Loop runs bound by their largest step
   The rise per time point was measured on the first 12 ns of the tt closed-run deck of the
   sign-off runs of 03013eb and ed313ab, each run alone: 6,125 and 6,126 time points, 19,393
   and 19,850 Newton iterations, 150 and 146 s of CPU, four fifths of it in loading the
   devices. The new circuits cost no more a point, so the sign-off run's rise came from the
   machine's load. Nearly every step of a loop run is the largest one (70,470 of 71,452 in the
   tt closed run of ed313ab), so the loop runs' CPU goes with that step. At 3 ps the lock
   bench took 1,406 s at ss against 2,013 s at 2 ps, and every row held (settled error
   10.3 ps against 7.1, agreement 3.8 % against 6.7 %, the fine code's staircase landing a
   comparison earlier). At ff (0.735 V, -40 C) the open run stopped at 3 ps with a time step
   too small 4.70 ns into the register writes (the node was not recorded), so ff runs at
   2.5 ps: 1,732 s against 2,144 s, settled error 11.6 ps, agreement 6.2 %. The divider
   release deck of the block fits and the settling run's transistor detector take the same
   steps. The mismatch bench's seed transients run at 1.5 ps, where the period step read
   3.7821 against 3.7858 ps at 1 ps and the bench took 555 against 593 s.

Settled window on the settling slope
   The whole transistor loop at tt took its settled error from the last 16 of 28 comparisons,
   on the bench's estimate that a 5 MHz loop is within 20 ps after 10 to 13. The transistor
   loop lags the model by one to two comparisons, and comparison 12, the first of the window,
   was still on the slope: 19.9, 18.3 and 20.7 ps at largest steps of 2, 2.5 and 3 ps, where
   the model read 14.4 to 14.6 ps. The figure then followed where the fine code's staircase
   stepped rather than the settled error. The closed run now runs 32 comparisons, as the
   settling run of the two-run form does, and read 12.0 ps at 3 ps (1,866 s of CPU for the
   whole bench). The limit and the 16-comparison window are unchanged.

Planted probe load no longer caught
   In the sign-off run of ``.ci/run`` on 2a589d4 the planted 60 fF probe on ring1p moved
   the mismatch bench's period step from 3.79 to 4.65 ps, under its 5 ps limit, so the fault
   check failed (SIGNOFF FAIL). On the circuits with the 80 fF differential stage capacitor
   it read 7.05 to 7.12 ps. The ring outputs now carry their stage capacitance to ground
   from the drains of off devices, about 242 fF a node by the noise budget's kick estimate at
   ss against about 108 fF before, so the same probe moves alternate periods about half as
   much. The planted case is kept as it is and stands as a listed miss in signoff/pending
   (knitclock:faults:ring_probe_load); a circuit fault that the benches catch on this ring is
   not built. Every spec row of that run passed (38 of 38). Its bench CPU summed 12,408 s
   (207 minutes) and ``make check`` took 3,745 s of wall time, over the 180 and 60 minute
   aims; the lock bench took 2,289, 1,874 and 2,233 s at tt, ss and ff, and at ff its first
   open run missed the code because the 1.5 ps band table moved the table's code, so the ff
   offset was taken from that run (0a89e76).
   With the wider doubler pair of the cold start, whose gate capacitance sits on the cs
   nodes, the nominal period step rose from 3.79 to 4.04 ps, and the same planted probe
   read 5.013 ps on a patched copy at tt (``signoff sim signoff/knitclock.toml mismatch
   --corner tt``), just over the limit, so the fault is caught again and its listed miss left
   signoff/pending. The margin is 0.013 ps, so a later change to the ring or the doubler can
   turn it back into a miss.

Band step residue on the filtered gate
   With the filter ahead of the band mirrors, the band step bench in ``make crossings`` on
   f8941c9 read a band step that ends 0.54 uA (about 0.2 fine LSB, 1.5 % of the step) from its
   new operating point after 20 ns at tt, against the bench's 1 %, while the fine step settles
   in 0.96 ns. A band change moves the drains of the band 0 mirror, whose gate-drain
   capacitance puts charge on the filtered gate, and that charge leaves with the filter's
   2 us. Cells that steer their current rather than switch it would hold those drains still;
   they are not built (cell/band_step_settle in signoff/pending).

Doubler chain's 700 uA point at ss cold
   On the device stage capacitance the doubler_ring block bench at ss, 0.665 V and -40 C ran
   its 700 uA point at 17.20 GHz and the chain did not swing rail to rail (0.087 to 0.642 V),
   where the ideal capacitor gave 15.37 GHz and passed. The point lies far above the top
   code there (9.38 GHz), so no code reaches it. The bench now drives the ring tails from the
   DCO's own bias and tail DAC at band 0 fine 0, two middle codes and band 15 fine 127, and
   passes at tt, ss, ff and the four crossings (Crossings, section "The doubler chain at the
   DCO's own codes"), so the case and its twin at ss with fast passives left signoff/pending.

Bias mirrors at 150 mV of source drop
   The reference's output device N6 kept 53 mV of Vds at ss, 0.665 V and -40 C, after its
   150 mV source drop and the tail DAC's reference diode with its 2.5 kOhm, against a Vdssat
   of 96 mV, and iref read 58.5 uA against 61.7 uA in N2. The PMOS mirrors now drop 50 mV
   with four times the fins, which keeps the ratio's sensitivity to a threshold offset about
   where it was, and N6 keeps 76 mV beyond saturation with iref at 60.4 uA.

Start sense of 1 and 16 fins at the smaller source drop
   With the mirror gates 100 mV nearer vdd, the 1-fin start sense N13 no longer lifted
   ``start`` far enough, and the start-up device N14 fed 2.6 uA into N1 at tt and 18.5 uA at
   ss, so iref rose 16 % at ss. A 16-fin sense leaked enough at 125 C to lift ``start``
   before the core ran, and the bias started 7.1 ns after enable at ss (2.6 ns before the
   change), which stopped the oscillator bench's power-up there, whose check begins 3.5 ns
   into the run. A 4-fin sense with a 6-fin N14 starts in 1.9, 2.5 and 1.8 ns at tt, ss and
   ff and in 1.4 to 2.9 ns at the crossings, and is kept.

   The operating point of the bias block bench from a disabled core is ill-conditioned at
   -40 C: with a 4-fin N14 it failed at ff (a singular matrix at ``start``), and with an 8 or
   12-fin N14 gmin stepping met a singular matrix in the enable buffer at ss cold or at tt.
   The kept sizes leave N14 0.13 uA on at ss and 125 C (iref 0.1 % high), and the band step
   bench's fine step then ends 0.54 uA from its new operating point after 20 ns at ss with
   fast passives. A 6-fin sense with a 10-fin N14 removes that and starts in 2.2 ns at ss,
   but the mismatch bench then read dac_step_min at 0.471 LSB, because seed 30's tail DAC
   at band 10 fine 16 solved to 2.31251 mA against 2.31436 mA with the kept sizes, with the
   same bias node voltages, so that its fine 15 to 16 step read 0.24 LSB instead of 0.86 LSB.
   The DAC's operating point there has two nearby solutions, and the bias start devices
   only decide which one the solver finds.

Headroom read inside the bias start
   The first headroom runs read the DCO's analog core from 5 to 7 ns after the supply, inside
   the bias generator's start at ss and 125 C (about 7 ns), so the bias currents were read
   while still rising. The window now runs from 13.5 to 16 ns.

Cold start of the DCO
---------------------

Floating boost pass device
   A single PMOS pass device between the boost branch and the gain diode's node sat at a
   Vgs of about 0 V when off and leaked 0.19 uA into pgain at ss and 125 C, a static shift
   of 2.8 fine LSB that the gain diode then had to remove. The pass is now two PMOS devices
   in series whose middle node is clamped to vss while the boost is off. The boost joins
   pgain, and reaches pfilter only through the bypass, so the boost sink's off-state leakage
   (about 2 uA at ss and 125 C) stays off the filtered gate.

Boost of 50 cycles in a 150-cycle window
   At ss the boost phase settles with about 36 to 40 ns and the gain diode alone afterwards
   with about 240 ns, so 50 boost cycles left about 1.1 fine LSB at the opening and the
   tail current took 3.4 us to come within half an LSB. 100 boost cycles of the 150 met
   half an LSB at ss for the nominal circuit (0.47 us), but under mismatch the gain diode
   alone needed 345 cycles at ss to remove the boost offset (see the next note).

Boost offset under mismatch
   With 20 seeds of threshold offset on bias_generator and tail_dac the boost branch put
   the filtered gate 7 to 8 fine LSB sigma from the gain diode's own point, and the gain
   diode alone, behind its 781 Ohm source resistor, removed only a quarter of that at tt
   and less than half at ss in its 50 cycles, so mean plus three sigma read 6.2 and 10.5
   LSB at the opening. A longer window would have pushed the worst cold start of the logic
   bench's sweep past 5 us. The gain branch is now four times wider at the same density and
   source drop (Ngain 960 fins with 625 Ohm, Ngaindiode 1024 fins with 195.3 Ohm, about
   0.13 mW more at tt), and the boost runs for 75 of the 150 cycles: mean plus three sigma
   at the opening reads 0.06 LSB at tt and 0.19 LSB at ss (Crossings, section on the start
   path under mismatch).

Bias start with no operating point at ff and -40 C
   The disabled circuit had no operating point at ff and -40 C, and a transient started at
   the full supply stopped with a time step too small in the enable buffer. The bias start
   deck ramps the supply over 20 ns by uic with the filter capacitor uncharged and enable
   low, and its DC points take nodesets from the transient's end state.

Model phase check on a straight line
   The model's check that the Icarus edges follow the Verilog-A law failed at ff by 0.019
   cycles in one cold start, because it compared the law's phase by a straight line between
   1 ns time points while the tail current's settling moved the frequency by about 1 GHz in
   7 ns. The check now interpolates the phase as the quadratic that the saved frequency
   gives, and reads 0.002 cycles there.

Wider fine switches and the DAC steps
   Fine and unary switches at one current density (6 fins a LSB) gave every fine cell 71 mV
   beyond saturation at ss, 0.665 V and -40 C, where bit 3 had -63 mV, but the mismatch
   bench's step at band 10 fine 95 to 96 moved to 0.40 to 1.51 LSB, outside 0.5 to 1.5. The
   cause was not analysed, and the switches went back to their sizes (cell/tail_dac_fine_headroom).

Ring tails at the top code
   The ring tail's least margin falls at the trough of the cs ripple. A tail of 2048 fins
   with the output diode widened to keep the ratio read -31 mV at ss cold, a wider pair and
   loads 7 mV, and a 4096-fin pair with 4096-fin tails 32 mV, while wider loads lost the
   top code (7.15 GHz) or took the doubler's tail below 50 mV at band 0, because the
   doubler's common node sits one Vsg above the lower cs input. The ring cells were left as
   they were (cell/ring_tail_headroom).

Tail margins under an inverted start path
   The bias start bench read the ring's and the doubler's tails from a deck whose filter gate
   came from a separate settling iteration of the gain diode with the start path tied off. On
   the copy with the bypass switch's control inverted (fault bias_bypass_inverted) that
   iteration did not settle (readings 55 to 241 mV below vdd), so in the sign-off run of
   ``.ci/run`` on 2a2b57a the bench printed no figure and the fault was not counted as caught,
   although its start read 0.934 us to half an LSB and 814 LSB at the opening at tt. The
   tails now start from the gate that the bench's own start settled to, and the patched copy
   gives both rows their failing figures (``python3 benches/bias_start.py --corner tt`` on a
   patched copy of eaaf9d4).

Jitter at ss after the doubler's resizing
   The sign-off run of ``.ci/run`` on 2a2b57a estimated 5.031 ps at ss against at most 5 ps
   (DCO ring devices 3.924 ps, tail DAC and bias 2.943 ps), where bef0e21 had 4.75 ps. With
   the resized doubler on the cs nodes the ring reached 8.0 GHz at ss with 2.185 mA of tail
   current (band 11 fine 89), and the ring's noise rises as its current falls. Noise budgets
   at ss on block fits near 8.0 GHz, with the loop's K times KP held at the calibrated 0.101
   (``python3 -m knitclock.fits --near`` and ``python3 -m knitclock.noise``), read: stage
   capacitors of 16,384 fins 4.68 ps, but the oscillator bench at ss then stopped at its
   power-up check of the top code; 18,432 fins 4.45 ps; ring loads of 448 fins 4.16 ps with
   the doubler's tail 45.8 mV beyond saturation at band 0 fine 0 at ss, 0.665 V and -40 C;
   464 fins 4.28 ps with 48.4 mV; 480 fins 4.61 ps with 51.3 mV. The loads are 480 fins: a
   larger swing and a slower ring put 2.376 mA at 8.0 GHz at ss (band 12 fine 73), and the
   model bench at ss on f3a4911 estimated 4.618 ps (ring devices 3.318 ps, tail DAC and bias
   3.012 ps).

No operating point at ff and -40 C with the 480-fin loads
   The lock bench's band scan at ff (0.735 V, -40 C, passives at 0.8) found no operating
   point on f3a4911: gmin stepping, source stepping and the transient operating point failed
   at a kit buffer's gate node. The same deck with 500 Newton iterations a gmin step in place
   of the default 100 converged by dynamic gmin stepping, so every oscillator deck that
   solves an operating point takes that limit.
