Design review
=============

knitclock multiplies a 250 MHz reference by N = 2M to give 5.0 to 8.0 GHz from a
two-stage ring whose tail nodes are subtracted to double its rate. Before any
circuit was drawn, the architecture plan was worked through by hand and with
small numerical models for ordinary operation, for limits, errors and mode
changes, and for the budgets. Eight findings came out of it (DR-1 to DR-8).
A second reading of the plan, again with no simulation, brought five more
(DR-9 to DR-13), and the review of the first loop that locked on transistors
brought DR-14 to DR-18. Each changed the plan, and none eased a limit. The study
of doubled wire loads brought DR-19, which is still open. The review of the
self-calibrating loop and of the revised plan brought DR-20 to DR-29, and each has a row
below. The review of the first routed design brought DR-30 to DR-40, and the rows below give
those that have work built (DR-30, DR-31, DR-33, DR-34, DR-35, DR-38, DR-39 and DR-40).
The reviews of the plan as revised for the flat, matched and quiet bias brought DR-41 to
DR-55. The rows below give those that the cold start of the DCO has built (DR-44, DR-45,
DR-47, DR-48 and DR-52 to DR-55).

For each finding you can see the case that failed, how serious it was, what
was changed, and which test or run shows that the change holds. A finding is
closed only when its run has passed at every corner it names.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-1
     - With a ring span of 1.8 to 5.5 GHz at typical, band 15 at fine code 127
       reached only 3.85 GHz in the ring at ss (7.70 GHz at clk_out). Bands
       1.33 spacings wide overlapped by 24.8 %, which is under the 25 % limit.
     - Serious
     - The ring spans about 3.6:1 at typical (1.75 to 6.3 GHz) in 16
       near-geometric bands about 8.2 % apart. The fine span is 1.5 band
       spacings, so adjacent bands overlap by 33 %.
     - Oscillator bench at tt, ss and ff and at the slow-cold and
       fast-hot-low-supply crossings. It prints the margin to 5.0 and
       8.0 GHz and the least overlap, and counts a band only where clk_out
       swings rail to rail.
     - Run at tt, ss and ff on the first cut: lowest output 3.18, 4.01 and
       3.33 GHz, highest 11.75, 12.21 and 13.00 GHz, least overlap 31.8, 28.8
       and 31.9 %. The crossings were run later; on the Vgs/R reference the
       crossings bench meets its range rows at all four (DR-20).
   * - DR-2
     - A fine LSB of fixed current made the DCO gain K spread from 0.28 (ss,
       8.0 GHz) to 1.6 (ff, 5.0 GHz), beyond the reach of the calibration and
       its ±8 % budget.
     - Serious
     - The fine DAC unit is a fixed fraction of the band current and the
       coarse levels are near-geometric, so K moves with corner only (0.5 to
       0.8). The calibration still accepts 0.25 to 1.6.
     - Model bench, printing calibrated against true K at ss 8.0 GHz and ff
       5.0 GHz. Logic bench cases at K = 0.25 and K = 1.6.
     - Run in the sign-off run: the model bench logs the calibrated and
       true K side by side for each of its 19 cold starts a corner, and
       calibrated K lies within -3.7 to +1.8 % of the true K at tt, -1.1 to
       +1.1 % at ss and -3.1 to +1.5 % at ff. The logic bench's cold starts
       at K = 0.25 and 1.6 pass, and a K read above 1.6 is refused by
       design.
   * - DR-3
     - Calibrating with the proportional path still active measured 0.59 to
       0.77 of K, which set the loop bandwidth at 6.1 to 8.1 MHz against a
       6.25 MHz limit. The TDC range held each ramp to about 13 steps, so a
       single reading was off by 15 to 37 %.
     - Serious
     - The whole filter output is frozen during calibration. The fine step D
       is taken from a first short ramp so that each ramp fills about ±12
       steps, and several up and down pairs are averaged. Measurement starts
       after the error has stayed within ±3 steps for 16 cycles.
     - Logic bench case that checks the calibrated K within ±6 %. Bandwidth
       rows of the model bench at every corner.
     - Run: the logic bench reads K within 3.1 % from starting errors of -3
       to +3 steps, and the model bench's bandwidth is 5.17 to 5.49 MHz at
       tt, ss and ff in the sign-off run.
   * - DR-4
     - Ki of 0.0007 to 0.002 lies below one LSB of an 8-bit fraction. Rounded
       to zero the loop becomes type I, and rounded up it gives ζ near 1 and
       1.24 dB of peaking at typical.
     - Serious
     - The integrator and the Ki product carry 16 or more fractional bits, and
       the gains are multipliers with at least 6 mantissa bits.
     - Logic bench case that checks Ki within 3 % at K = 0.4, 0.8 and 1.6.
       Peaking row of the model bench.
     - Ki case run in the logic testbench (``make test``) and passing. The
       model bench's peaking is 0.43 to 0.65 dB at tt, ss and ff in the
       sign-off run.
   * - DR-5
     - Without a reset the PFD could pair a reference edge with the wrong
       divider edge after ``restart`` and read a fast DCO as slow. The first
       divider edge fell anywhere in 250 to 400 ps against ±80 ps of TDC
       range, so the searches could end 12 LSB off. The pull-in that followed
       took 1.7 to 3.5 µs and brought the 5.0 GHz lock time to 5.45 µs.
     - Serious
     - ``restart`` holds both dividers and resets pfd and tdc. Each search
       trial is decided by its last TDC words, and the fine search stops
       within ±3 LSB. Pull-in uses an acquisition gear with its own 0.5 µs,
       for 3.0 µs in all.
     - Model bench cold starts at 5.0 and 8.0 GHz at every corner, with the
       target on decision boundaries and the restart phase swept across one
       output period. The worst case is reported.
     - Run in the sign-off run: the worst of eight reference phases locked
       in 2.06 to 2.39 µs at 5.0 GHz and 2.13 to 2.38 µs at 8.0 GHz over tt,
       ss and ff. A target placed on a search decision boundary is not yet
       swept.
   * - DR-6
     - With 16 fins on the input pair alone, the mean plus three sigma of the
       adjacent-period difference was 6 to 10 ps against 5 ps, and the loads
       and cross-coupled pair add about as much again.
     - Serious
     - The pair, loads and cross-coupled pair get 64 to 128 fins each, chosen
       from the mismatch bench, with a ring swing near 0.35 V. The ring
       power budget rises to 10 mW (20.3 mW in all).
     - Mismatch bench at typical with 30 seeds, one run per device group,
       and a check that a 5 mV shift on one pair device gives about 1.9 ps.
     - Not yet run. The first cut uses 1024-fin pairs, 512-fin loads and a
       768-fin cross-coupled pair, sized to keep ``cs`` above 0.2 V.
   * - DR-7
     - At ff a TDC step of 3.85 ps gave only ±62 ps of range. An 80 ps phase
       step saturated four cycles, and a four-cycle rule then restarted the
       whole sequence.
     - Moderate
     - Lock drops after 16 saturated cycles or a sustained phase slope. The
       TDC step is 5 to 8 ps so that ±16 steps cover ±80 ps at ff, and the
       lock bench applies a 60 ps step.
     - Logic bench case with six saturated cycles that must not restart.
       Lock bench at ff.
     - The TDC step measured 6.80, 9.04 and 5.26 ps at tt, ss and ff
       (``benches/blocks/pfd_tdc.py`` on the design build of ngspice), so ss
       is above the 8 ps the plan allows. The lock bench at ff settles to
       9.7 ps after the 60 ps step (CI's stock build). The logic bench's
       case with six saturated cycles keeps lock, and its planted fault (a
       four-cycle rule) is caught by it.
   * - DR-8
     - With sixteen kit flip-flops as TDC samplers the loop held about 850
       devices at about 7.5 ms a time point. A 180 ns run at a 1 ps step
       then took about 22 minutes before the model fit, close to the
       30-minute bench limit.
     - Moderate
     - The TDC uses its own samplers (about 550 devices in all), every bench
       prints its CPU time, and a corner that would pass 30 minutes uses the
       two-run form.
     - CPU time of the lock bench at every corner, printed in the CI log of
       the first landing.
     - Run, and still open. The loop holds 757 devices. At a 1 ps step the
       lock bench took 1,344 to 1,393 s of CPU a corner on the design build
       of ngspice, but CI runs the stock build, about five times slower, and
       there every corner passed its 60-minute limit. At a 2 ps step, with
       one open run and one closed run, it took 2,106, 1,983 and 2,232 s at
       tt, ss and ff in ``.ci/run`` on a clean clone with the stock build:
       each corner is past 30 minutes, so the two-run form is due at ss and
       ff. It needs the model bench's fits and comes with it.

   * - DR-9
     - From band 8 reading slow the band search tries band 12, near 9.5 to
       10.9 GHz, and band 15 at fine 127 reaches 11.75 GHz at tt and 13.0 GHz
       at ff. A converter or TSPC divider that drops edges there makes the
       clock look slow and sends the search higher still.
     - Serious
     - cml_to_cmos, tspc_divide2 and divider_m must count every code the
       search can try, up to band 15 at fine 127 at every corner.
     - The block fits of the model bench count clk_out periods in each
       divider period at band 15, fine 127 and M = 11, and the project's own
       row top_code_count holds that count at every corner.
     - Run at tt, ss and ff: every divider period held 22 periods at 11.72,
       12.15 and 12.96 GHz, so the search needs no confining.
   * - DR-10
     - With no divider edge the TDC samplers keep their last small word, so
       neither the saturation count nor the slope rule fires, and lock stays
       asserted with no output clock.
     - Serious
     - The logic captures `up` and `dn` with the word on the falling
       reference edge. Either still high means a comparison without an edge,
       which counts as saturated, with the sign of the line that is high.
     - Logic bench case that stops the divider clock while locked, with a
       detector model that holds its last word as the transistor TDC does.
     - Run in the logic bench: lock dropped 18 cycles after the stop and the
       sequence restarted.
   * - DR-11
     - The plan did not say where the first divider edge falls after
       restart. An offset of 3.8 ns reads a 2 % slow oscillator as fast.
     - Serious
     - restart is released on a rising reference edge, so the first divider
       edge falls within 0.25 ns of the next reference edge. The offset is
       measured on transistors and used in the model.
     - The block fits measure the offset at 8.0 GHz at every corner, and the
       project's own row restart_offset holds it within ±250 ps. The model's
       cold starts use it.
     - Run at tt, ss and ff: 59.4, 2.6 and 43.6 ps. It moves by up to one
       output period (125 ps) with the oscillator's phase at the release,
       which stays inside 0.25 ns.
   * - DR-12
     - With the filter output frozen, a one-step error drifts 0.13 steps a
       cycle, and over 200 cycles the ramps clip and K reads low.
     - Serious
     - Between ramp pairs the loop closes until the error is back within
       ±1 step, and a pair that saturates is dropped.
     - Logic bench calibration from starting errors of -3 to +3 steps.
     - Run in the logic bench: K within 3.1 %. The model's cold starts at
       tt, ss and ff, M = 10, 13 and 16 and 16 reference phases calibrated K
       within 3.7 % of the true K.
   * - DR-13
     - A binary fine DAC with one-fin units can step backwards under
       mismatch, and the step at lock is the loop's local gain.
     - Serious
     - Unary upper bits, one switch a current cell, and every major step
       within 0.5 to 1.5 LSB at 3 sigma.
     - The mismatch bench's step at every major transition.
     - Closed. The fine DAC has seven unary cells of 16 LSB and four binary
       cells, each with one switch, and the coarse DAC four cascaded band
       mirrors, each cell with one switch. The mismatch bench at the 8.0 GHz
       band read 0.66 to 1.44 LSB over 30 seeds (the rows dac_step_min and
       dac_step_max in the sign-off runs of ``.ci/run`` on b030dcb and on
       3549e48), and the lock bench held every row at tt, ss and ff with it
       in the same runs. The mismatch bench now prints band 0 and band 15
       as well, and band 0 reads 0.365 to 1.648 LSB on c1f80b0, outside
       the window (DR-24, signoff/pending).
   * - DR-14
     - The loop filter multiplied the TDC count by the gain, so inside the
       first step nothing acted and the tt lock run ended drifting to
       -10 ps.
     - Moderate
     - Every word is read as sign × (count + ½) steps in the RTL, in the
       logic bench's detector model and in the ngspice model. Bandwidth is
       measured with 30 ps tones of reference phase.
     - Logic bench, model bench bandwidth rows, lock bench at tt.
     - Run in the sign-off run: the model bench gave 5.17 to 5.49 MHz and at
       most 0.65 dB of peaking at tt, ss and ff, and the whole transistor
       loop at tt settled with no standing drift (see the README).
   * - DR-15
     - The lock run cost 33 to 37 minutes of CPU a corner on the ngspice
       that CI runs, and the plan's benches summed past 180 minutes.
     - Moderate
     - The whole transistor loop stays at tt, ss and ff take the two-run
       form, and CI prints the sum of bench CPU.
     - The CPU lines of the CI log and their sum.
     - Closed. The sign-off runs of d4ad649 and b030dcb summed 180.6 and
       188 minutes. In the sign-off run of ``.ci/run`` on 3549e48 the
       benches summed 7,069 s (118 minutes), and the tt whole loop (open run
       and 28 closed cycles) took 1,287 s, inside the plan's 30 minutes. The
       lock bench took 1,488, 1,278 and 1,327 s at tt, ss and ff.
   * - DR-16
     - The TDC level added 0.15 fF by hand to nets that were also leaf
       ports, and cml_to_cmos had an unused bias port.
     - Minor
     - The start, stop and sign gates became the leaves tdc_start_stop and
       tdc_sign_delay, so the build adds each net's load, and cml_to_cmos
       lost its bias port.
     - TDC block bench and the fits at tt, ss and ff.
     - Run: the count is zero within 2.5 ps and the sign flips between
       +0.5 and +2.5 ps at tt, ss and ff. The build still adds one load a
       leaf on a net that is a port of several leaves (`up`, `dn`).
   * - DR-17
     - One LSB moves the phase about 3.7 ps a cycle, so a fine search
       decided on words 21 to 24 cannot reach ±3 LSB inside the 0.25 ns
       restart window.
     - Moderate
     - The fine search's result is ±5 LSB, and the acquisition gear and its
       time are sized for that error plus the window.
     - Model cold starts with the reference phase swept.
     - Run in the sign-off run: the worst of eight reference phases locked
       in 2.06 to 2.39 µs at 5.0 GHz and 2.13 to 2.38 µs at 8.0 GHz over tt,
       ss and ff.
   * - DR-18
     - A fine DAC bit of the wrong weight is absorbed by the model's fit and
       by the calibration, so it moves no model row.
     - Moderate
     - The planted model-row fault swaps the TDC's sign, and the fit records
       a signed slope.
     - The fault's own sign-off run (tdc_sign_swap).
     - Run outside the sign-off at tt: the fit read slope sign -1 and the
       model's 8.0 GHz cold start did not lock in its 6.5 µs.
   * - DR-19
     - With every wire load doubled, the TDC's count of 1 is first read at
       18 to 20 ps at tt (8 ps at 1x) and at none up to 24 ps at ss, so
       errors inside that window read as half a step and the whole
       transistor loop at tt settles to 20.6 ps against 20.
     - Moderate
     - Not built: a start path and sampler whose nodes carry several times
       the wire estimate in device load, matched again at every corner.
       Four resizings did not hold the threshold at both loads.
     - ``benches/blocks/tdc_zero.py`` at tt, ss and ff with ``--wire`` 1
       and 2, and the lock bench at tt with ``wire_scale`` 2.
     - Open: run on e6aa285, the case stands in signoff/pending
       (wire2/lock_typical).
   * - DR-20
     - The reference was ΔVgs/R, so the range held only where temperature
       and resistance cancelled. At ff with 0.665 V, 125 °C and passives at 0.8,
       band 0 at fine 0 runs at 7.37 GHz, and at ff with 0.735 V, -40 °C
       and passives at 1.2, band 15 at fine 127 reaches 7.12 GHz.
     - Serious
     - The ring's stage capacitance comes from the drains of off devices, so
       ``cap_scale`` no longer moves it (7231833). The reference is Vgs/R
       of a weak-inversion device, 63 uA at tt, falling about 23 % from 25
       to 125 °C, because the ring and DAC alone rise with temperature
       (b7bcbbd, e3ca3db). A reference that falls the 35 % a flat code needs
       is not built: the tt 8.0 GHz code still moves +0.72 % per 10 K.
     - The crossings bench (rows crossing_range_low and
       crossing_range_high, its four crossing points set by itself), and
       ``make crossings`` and ``make drift``.
     - Closed for the range: ``signoff sim`` of the crossings bench on
       bef0e21 read a highest band 0 of 4.511 GHz (ss with fast passives)
       and a lowest band 15 of 9.379 GHz (ss cold). The drift stands in
       the README and doc/crossings.rst.
   * - DR-21
     - The tail current's sigma is near 17 % by DC sensitivities at tt, so
       one code runs from 6.5 to 10.5 GHz over 30 seeds of the mismatch
       bench, and at 3 sigma band 15 at fine 127 falls near 6.7 GHz.
     - Serious
     - The reference and the DAC's front mirrors are degenerated (150 mV
       source resistors on the bias generator's PMOS mirrors, 2.5 kOhm and
       781 ohm on the tail DAC's reference and gain devices) rather than
       widened, at 0.22 mW for the bias generator. doubler_amp's 2-fin bias
       mirrors are not resized (cell/doubler_amp_bias_mirror in
       signoff/pending).
     - Mismatch bench rows tail_current_sigma, mismatch_range_low and
       mismatch_range_high (30 seeds at tt, DC operating points through each
       end band's nominal law).
     - Closed for the tail: ``signoff sim`` of the mismatch bench on c1f80b0
       read a tail-current sigma of 1.98 % and 3.254 to 10.605 GHz at 3
       sigma.
   * - DR-22
     - A true K of 0.25 read as 0.246 and 1.598 read as 1.680 are refused,
       and the reset gains then run the loop at about 18.5 MHz or at
       2.1 MHz with 1.45 dB.
     - Moderate
     - Not built: a read up to 6 % outside the window clamped to its edge.
     - Logic bench cases at K = 0.25 and 1.6, which still accept a refusal
       whose read lies outside the window.
     - Open.
   * - DR-23
     - A three-cycle reference gap with the divider edge 10 ps late drops
       lock and reruns the whole sequence, which relocks 2.6 µs later. From
       the edge of the restart window the calibrated loop at ff saturates
       for 18 cycles.
     - Moderate
     - Not built: a warm relock with the acquisition gear that fails on a
       time-out of about 300 cycles or a fine code at a rail.
     - Logic bench case of the three-cycle gap, which accepts either
       outcome.
     - Open.
   * - DR-24
     - At lock the sigma-delta dithers across one DAC step, which sets the
       local loop gain. A step of 0.5 LSB gives 2.9 to 3.1 MHz and one of
       1.5 LSB gives 7.2 to 7.7 MHz by a z-domain estimate.
     - Serious
     - Not built: major steps within 0.75 to 1.1 LSB at 3 sigma, or a
       modulator that spreads the fine code, with the bandwidth run at the
       smallest and largest 3 sigma step.
     - Mismatch bench rows dac_step_min and dac_step_max, which still hold
       the wider window of 0.5 to 1.5 LSB.
     - Open: the mismatch bench on c1f80b0 reads 0.563 to 1.380 LSB at
       band 11 and prints band 0 (0.365 to 1.648 LSB) and band 15 as
       figures of their own; the end bands stand in signoff/pending
       (cell/tail_dac_low_band_steps).
   * - DR-25
     - A target beyond the bands ends the search at band 15 fine 127 or
       band 0 fine 0, calibration fails, and the sequence restarts every
       3.55 µs with no status saying why.
     - Minor
     - Not built: a status bit and a logic-bench case on each side.
     - None yet.
     - Open.
   * - DR-26
     - ``lock`` is asserted within three TDC steps, which is 27.6 ps at
       ss, and a count of at most 1 can still mean more than 20 ps.
     - Moderate
     - Not built: ``lock`` asserted only within 20 ps at every corner and
       load, judged against the true phase at the PFD inputs.
     - None yet.
     - Open.
   * - DR-27
     - The lowest model tone is 1.0 MHz while the response peaks at 0.7 to
       0.9 MHz, so 0.96 dB reads as 0.87 dB, and the model adds a mean
       62.5 ps to the divider's measured delay.
     - Minor
     - Not built: tones down to 0.5 MHz with one settle of at least 300
       cycles, and the measured delay.
     - Model bench bandwidth and peaking rows, with tones from 1.0 MHz.
     - Open.
   * - DR-28
     - The period step is judged at one code, which runs from 6.5 to
       10.5 GHz over the seeds, with the code bits from ideal sources at
       the rails.
     - Moderate
     - Not built: each seed at its own code for 8.0 GHz, with the code bits
       through kit buffers or their measured output resistance.
     - Mismatch bench (period_step at tt).
     - Open.
   * - DR-29
     - The sum of bench CPU was 188 minutes before the crossings bench, the
       low tones, the kit buffers in the mismatch bench and the scaled-step
       bandwidths were added.
     - Serious
     - Every addition comes with a cut. Built so far: decks that start from
       initial conditions solve with KLU, the preset writes run at 1.6 ns in
       every run that starts from preset codes, each planted fault is judged
       on a row of one corner, the flow routes on two threads, the logic is
       smaller, the planted layout fault reruns detailed routing only, the
       oscillator deck runs at a 1.5 ps largest step at every corner, and
       the loop runs, whose steps are nearly all their largest, take 3 ps
       at tt and ss and 2.5 ps at ff in place of 2 ps. The
       sharing of block fits and band tables between benches, and the limit
       of two sign-off jobs, were removed again (DR-30). The other cuts (low
       tones once a corner, scaled steps at tt, crossing runs outside the
       sign-off) come with their additions, which are not built.
     - The sum printed by CI.
     - Held: 172.0 minutes in the sign-off run of ``.ci/run`` on 642a35f
       with 8 jobs, after the loop runs' larger steps (184.7 minutes on
       efb4ed3, on a machine that ran slower during it); 202.8 minutes
       on ed313ab after the crossings bench, the mismatch bench's three-band
       DAC steps and the new bias, 168 on 03013eb, 184.2 on 46a6e07 with two
       jobs and shared fits, 203 on 1d2b0d6.
   * - DR-30
     - The model bench read the oscillator bench's band table and the lock
       bench the model bench's block fits, through files keyed by a digest
       that outlived the run, and ``make check`` ran two sign-off jobs on
       eight cores to keep the measured CPU sum down.
     - Serious
     - Every bench measures what it needs at its own corner: the model
       bench its band table, TDC sweep and divider release, the lock bench
       its near-target fits. The digests, file locks and the shared folder
       are gone, each deck removes its earlier outputs before it runs and
       fails when ngspice writes none, and ``make check`` runs a sign-off
       job a core. The routed logic's reports are the one input that
       crosses from the build into a bench.
     - A whole ``.ci/run`` with no shared file, its CPU sum and wall time
       printed.
     - Closed: the sign-off run of ``.ci/run`` on 03013eb ran 8 jobs with
       no shared file, summed 10,066 s (168 minutes) of bench CPU and took
       3,065 s of wall time.
   * - DR-31
     - The tail DAC and bias add 3.02 ps at ss only after 4.8 mW of
       widening; their mirrors sit at gm/Id of 33 to 37 and nothing filters
       the reference (118 pA/rtHz at the tail, 22 times its shot noise).
     - Serious
     - The widening is undone, and a 20 kOhm, 100 pF low-pass sits between
       the gain diode and the gates of the first band mirror, ahead of every
       coarse and fine cell (bef0e21); the bias generator takes 0.220 mW at
       tt (``make power-split`` on c1f80b0). The cascaded band mirrors after
       the filter are not filtered, and a coarse DAC whose cells all steer
       from the filtered gate (DR-32) is not built. Decks that start by uic
       hold the filter at its settled charge; in the product the tail
       current settles in about 10 us after enable, and a fast start is not
       built (cell/bias_filter_start in signoff/pending).
     - The model bench's noise budget at ss (rows jitter and
       jitter_stretch).
     - Open: 4.75 ps at ss on bef0e21 against 5 ps (met) and the 4 ps
       stretch (missed, stretch/jitter in signoff/pending); the ring
       devices give 3.47 ps and the tail DAC and bias 3.05 ps against the
       plan's 1.5 ps.
   * - DR-33
     - The routed restart leaves the logic 186 to 333 ps after the clock
       port, while the decks drove it with 1 ps, so restart_offset would
       read about 390 ps at ss.
     - Serious
     - restart is retimed at the analog boundary by a kit flop
       (DFFHQNx1 on the buffered reference, behind a BUFx2 and an HB1xp67
       hold buffer, with an INVx2 to the resets) in the top level and in
       every deck that drives the resets. A register in knitclock_logic
       mirrors the flop, so the words are used from the first comparison
       after the release and m loads only while both are high. The SDC
       gives restart one whole period to the flop.
     - restart_offset at tt, ss and ff (model bench's block fits).
     - Closed: 41.6, 57.4 and -22.4 ps at tt, ss and ff in the sign-off
       run of 03013eb. The flop's D changes at least 19, 25 and 15 ps
       after its hold time in the divider deck.
   * - DR-34
     - up and dn were captured on the falling edge and fanned out to the
       filter, search, calibration and lock detector unsynchronised, and
       the half-period paths carried no uncertainty.
     - Serious
     - up and dn pass one register stage and set only the saturation flag,
       which the sequencer, calibration and lock detector read a cycle
       late; the filter and search take count and sign from the word and
       the sign sampler. The SDC holds the lines as asynchronous, with
       20 ps of clock uncertainty on every path and 200 ps more on every
       half-period path for a reference duty cycle of 45 to 55 %, which the
       datasheet states.
     - The flow's slack rows with those constraints, and the logic bench's
       stopped-divider cases.
     - Closed: setup and hold slack 22.2 and 30.7 ps at the slow corner,
       182.5 and 5.9 ps at the fast corner, and 58 logic-bench cases with
       no failure, in the sign-off run of 03013eb.
   * - DR-35
     - The logic's flow took 27 minutes of CPU for 12,111 cells, and the
       planted derate fault reran the whole flow.
     - Moderate
     - The loop filter multiplies the count by the 8-bit mantissas and
       shifts after, the calibration runs one divider twice and forms its
       products a bit a cycle, and registers that are always written before
       use take no reset (7,203 routed cells). The planted layout fault
       stops the detailed router after its first pass and reruns the flow
       from detailed routing only, on the copied global route.
     - The flow's CPU in the sum, and the fault's rerun.
     - Open for the CPU: the flow took 1,135 s in the sign-off run of
       03013eb against the plan's 8 minutes (ci/flow_cpu in
       signoff/pending); the fault's rerun took 412 s and was caught with
       1,539 violations.
   * - DR-38
     - ``make lock`` stopped at once on a fresh clone, because the routed
       logic's power was missing.
     - Serious
     - ``make lock`` builds the routed logic first.
     - ``make lock`` on a fresh clone with an empty HOME.
     - Closed: ``make lock`` on a fresh clone of 03013eb with an empty HOME
       ran to its plot in 2,409 s of wall time, on ed313ab in 3,159 s, and
       on efb4ed3 in 2,554 s.
   * - DR-39
     - One more cycle of loop delay would move the bandwidth to 6.2 MHz at
       nominal gain and 7.1 MHz at the calibration's +10 %.
     - Serious
     - The word is still captured on the falling edge and used by the
       filter on the next rising edge. The new register stage holds only
       the detector lines, and the half-period path is met by the filter's
       structure (34-bit sums, one carry-save pair, clamp compares beside
       the adders).
     - The bandwidth rows, and the flow's setup slack at the slow corner.
     - Held: least and greatest bandwidth 4.87 and 5.32 MHz and peaking
       at most 0.68 dB over tt, ss and ff in the sign-off run of 03013eb.
   * - DR-40
     - A filter of 2 to 3 us placed after the band selection would make a
       band trial read the previous code, and a band hand-over while
       tracking would start 8 % off and slip cycles.
     - Serious
     - The filter sits on the common reference gate ahead of every band
       mirror, so a band change is a switch move and the filter has no
       bypass.
     - ``benches/blocks/band_step.py`` in ``make crossings``: the band
       current's transient at a band change against a fine step.
     - Open: on f8941c9 the band step ends 0.54 uA (0.2 LSB, 1.5 % of the
       step) from its new point after 20 ns at tt, against 1 %, while the
       fine step settles in 0.96 ns; the residue is charge that the band 0
       mirror's drains put on the filtered gate (cell/band_step_settle in
       signoff/pending); at the cold crossings the bench finds no operating
       point.
   * - DR-44
     - The lock-time rows held only because every deck and the model started with the tail
       DAC's reference filter at its settled charge. From a discharged filter the tail
       current settles for about 10 us at tt and 15 us at ss, while the sequencer started
       its first band trial 0.1 us after reset.
     - Serious
     - A start path in tail_dac, driven by the logic's filter_boost and filter_bypass in a
       counted bias window of 150 reference cycles after every reset. The sequencer holds
       its first band trial until BIAS_READY (STATUS bit 11). The model bench runs the
       start transient at its own corner and gives the model's oscillator the tail
       current's error from enable, so the lock times count from enable.
     - The bias start bench at tt, ss and ff (row bias_start), the model bench's
       lock_time_low and lock_time_high at tt, ss and ff, the logic bench's window cases.
     - Closed in the sign-off run of ``.ci/run`` on bc091e3: bias_start 0.142, 0.311 and 0.312 us at tt, ss and ff against the 0.6 us window; lock_time_low 2.85, 2.92 and 2.91 us and lock_time_high 2.64, 2.92 and 2.73 us from enable, the first band trial released 0.619 us after enable with the tail current 0.09, 0.05 and 0.10 LSB off.
   * - DR-45
     - The 100 pF filter capacitor is 95 % of the analog area.
     - Serious
     - As revised by DR-53, the capacitor stays an ideal capacitor, counted at 2 fF/um2 in
       the area estimate. It is not made smaller, because for the same time constant the
       resistor's noise grows and the tail DAC and bias are already the second share of
       the jitter.
     - The area table of the datasheet (``make area``).
     - Closed as revised: the capacitor is stated at its density; no smaller capacitor.
   * - DR-47
     - The reference's output device kept about 68 mV of Vds at ss, 0.665 V and -40 C, the
       doubler's bias was 2-fin devices into a 48-fin tail, and the doubler chain read 13 %
       less ring current per microampere of reference at ss cold.
     - Serious
     - The bias generator's PMOS mirrors drop 50 mV on their source resistors with four
       times the fins. The doubler's mirror is matched by area with no source resistor
       (1024-fin N8 and N1, a 512-fin diode into a 2048-fin tail). The 13 % is placed stage
       by stage: a ratio fault of the tail DAC's degenerated mirrors at both end codes and
       the ring tails' headroom at the top code (Crossings, section on headroom).
     - ``python3 -m knitclock.headroom --corner ss --temp -40``, the bias start bench's
       margins, the mismatch bench's doubler tail sigma.
     - Open in part: the doubler's tail keeps 51.3 mV at ss, 0.665 V and -40 C (``knitclock.headroom`` on f3a4911) and its sigma is 4.62 % (mismatch bench, bc091e3); the ring's tails (-45.4 mV) and fine bits 2 and 3 (-62.8 mV) miss the rule there (cell/ring_tail_headroom, cell/tail_dac_fine_headroom in signoff/pending); the tail DAC's ratio fault is placed, not mended.
   * - DR-48
     - Only one circuit fault (the TDC sign swap) was caught. The probe load on a ring output
       is a listed miss.
     - Serious
     - A second circuit fault, bias_bypass_inverted: the bypass switch's control inverted in
       tail_dac, so the filter is bypassed in normal operation and never at start. The
       probe-load miss is kept as it is.
     - The fault list of the sign-off run (fault bias_bypass_inverted on row bias_start).
     - Closed in the sign-off run of ``.ci/run`` on bc091e3: bias_bypass_inverted and tdc_sign_swap caught; the probe load on ring1p reads 4.10 ps of period step with the 480-fin ring loads and stays a listed miss (knitclock:faults:ring_probe_load).
   * - DR-52
     - Shorting the filter's resistor alone settles the gate to half an LSB in about
       1.3 us at tt and 2.1 us at ss.
     - Serious
     - A boost branch of ten times the reference current at the gain branch's density for
       the first 75 cycles of the window, then the gain diode, four times the reference
       current, alone through the bypass for 75 cycles, which removes the boost branch's
       offset.
     - The bias start bench's settle_us at tt, ss, ff and the four crossings.
     - Closed: settle_us 0.142, 0.311 and 0.312 us at tt, ss and ff (sign-off run on bc091e3) and 0.124 to 0.333 us at the four crossings (``knitclock.sweeps crossings --blocks bias_start`` on 4245cad).
   * - DR-53
     - A MOS filter capacitor leaks through its gate, and the gate current of the cells on
       the filtered node crosses the resistor, so the gate steps when the start path opens.
     - Serious
     - The capacitor stays ideal. The gate current of the band mirrors on the node is
       measured, and the step when the bypass opens is a row (bias_open_step, at most 0.5
       fine LSB).
     - The bias start bench at ss (125 C) and at the 125 C crossings.
     - Closed: bias_open_step 0.057, 0.088 and 0.007 LSB at tt, ss (125 C) and ff in the sign-off run on bc091e3, 0.011 LSB at ff_hot_low (125 C) on 4245cad; the gate current on the filtered node reads -0.82 nA at ss.
   * - DR-54
     - The headroom rule was checked where it does not bind, and the doubler's tail could not
       meet it.
     - Moderate
     - The bias start bench prints every mirror's margin and the ring's and doubler's tails,
       and ``make crossings`` runs it at ss_cold. The doubler's pair and bias were resized.
     - The bias start bench at the ss_cold crossing, ``knitclock.headroom`` at ss cold.
     - Open in part: the margins are printed at every corner (sign-off run on bc091e3) and at ss_cold; the doubler was resized and meets 50 mV there, while the ring's tails and the fine bits 2 and 3 do not (signoff/pending).
   * - DR-55
     - The bias start bench's pass mark (60 uV on the gate) is below ngspice's default
       tolerance.
     - Moderate
     - The bench runs at reltol 1e-5 and judges the settling against its own final value,
       taken from the end of a 10 us run and checked against its operating point.
     - The bias start bench's log of its options.
     - Closed: every bias start run is at reltol 1e-5.

Measurements behind the runs
----------------------------

The benches above read their figures through ``knitclock.measure``. Its unit
tests run on synthetic signals of known period, jitter, phase error and spur,
and they pass (run with ``python3 -m pytest tests/test_measure.py``). A passing
unit test shows only that a figure is measured correctly. It does not close a
finding.

.. list-table::
   :header-rows: 1
   :widths: 34 30 14

   * - Figure
     - Function
     - Findings
   * - Output frequency and swing of each band
     - ``frequency``, ``swing``
     - DR-1
   * - Adjacent-period difference (even and odd alternation)
     - ``adjacent_period_difference``
     - DR-6
   * - Detector phase error, positive when the divider edge is late
     - ``phase_errors``, ``worst_abs``
     - DR-5, DR-7
   * - Lock time to 20 ps of phase error
     - ``settle_time``
     - DR-5
   * - Reference sideband at 250 MHz from the 8.0 GHz carrier
     - ``sideband_dbc``
     - Locked run
