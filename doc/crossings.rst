Crossings
=========

The three named corners move process, supply, temperature and the passives together.
The crossings below move them against each other, to find a block that works at the
named corners only because two spreads cancel. Each block's shortest bench is run once at
each crossing, outside the sign-off, and judged against the rows that it feeds or, where
no row applies, against the block's function.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 14 14

   * - Crossing
     - Models
     - Supply
     - Temperature
     - res_scale
     - cap_scale
   * - ss_cold
     - ss
     - 0.665 V
     - -40 C
     - 1.2
     - 1.2
   * - ff_hot_low
     - ff
     - 0.665 V
     - 125 C
     - 0.8
     - 0.8
   * - ff_slow_passives
     - ff
     - 0.735 V
     - -40 C
     - 1.2
     - 1.2
   * - ss_fast_passives
     - ss
     - 0.665 V
     - 125 C
     - 0.8
     - 0.8

Every net keeps its wire load at ``wire_scale`` 1.

Running the crossings
---------------------

``make crossings`` runs every case with at most three simulations at once (``CORES``).
The oscillator bench runs through ``signoff sim ... --at``, as the sign-off would run it
at that point, powered up from 0 V inside its own transient (section "The oscillator bench
at the crossings"), and the block benches under ``benches/blocks`` run through the project's
deck runner with the crossing's supply, temperature and scales in their header. Results
go to ``build/sweeps/crossings.csv``, one line a figure, with every failure.

The passive crossings leave out the divider, the detector and the logic co-simulation,
because neither their decks nor their cells hold an ideal resistor or capacitor, so those
runs would be the named corner's own. The logic co-simulation has no transistor, and its
run at the other crossings shows only that the deck reads the crossing's header.

Judgement
---------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Bench
     - Passes when
   * - oscillator
     - range_low, range_high and band_overlap hold, as ``signoff sim`` judges them
   * - ring
     - the ring oscillates and cs1 and cs2 differ
   * - doubler
     - clk_out swings rail to rail at the stimulus frequency at each of the six points
       from 3.5 to 12.6 GHz
   * - doubler_ring
     - clk_out swings rail to rail at twice the ring rate at band 0 fine 0, band 5 fine 64,
       band 10 fine 64 and band 15 fine 127, with the ring tails driven by the DCO's own
       bias_generator and tail_dac
   * - bias_generator
     - the reference current is there and reaches 90 % within 100 ns of enable
   * - divider
     - every check of the bench passes (restart latency, every M at 8.0 GHz, exact
       periods up to at least 8 GHz of clock)
   * - pfd_tdc
     - every check of the bench passes, including a TDC step of 5 to 8 ps
   * - logic_cosim
     - every PASS line and no FAIL line


The crossings bench
-------------------

The range at the crossings is a sign-off row of the project's own. The command bench
``crossings`` (benches/crossings.py) runs the oscillator deck at band 15 fine 127 and band 0
fine 0 at the four crossings and prints crossings.low_ghz (the highest band 0, at most
5.0 GHz, row crossing_range_low) and crossings.high_ghz (the lowest band 15, at least
8.0 GHz, row crossing_range_high), each crossing's figure in its log. The deck of ss_cold has
no operating point in the kit code buffers, so every crossing starts from a 6 ns power-up run
(supply, enable and code bits ramped from 0 V by uic, the tail DAC's reference filter at its
settled charge), powers up at band 15 fine 127 and reaches band 0 by a code change, 3.5 ns a
code, and counts a figure only where clk_out swings rail to rail.

``signoff sim signoff/knitclock.toml crossings --corner tt -j 1`` on bef0e21 (217 s of CPU):

.. list-table::
   :header-rows: 1
   :widths: 24 22 22 32

   * - Crossing
     - Band 0 fine 0
     - Band 15 fine 127
     - Span, high over low
   * - ss_cold
     - 2.428 GHz
     - 9.379 GHz
     - 3.86 : 1
   * - ff_hot_low
     - 4.258 GHz
     - 12.66 GHz
     - 2.97 : 1
   * - ff_slow_passives
     - 2.404 GHz
     - 9.471 GHz
     - 3.94 : 1
   * - ss_fast_passives
     - 4.511 GHz
     - 13.41 GHz
     - 2.97 : 1

Both rows are met: crossings.low_ghz 4.511 GHz (ss_fast_passives, 0.489 GHz inside) and
crossings.high_ghz 9.379 GHz (ss_cold, 1.379 GHz inside). The change from the table below is
the reference (Vgs/R of a weak-inversion device, falling about 23 % from 25 to 125 C, in
place of ΔVgs/R, which rose with temperature and fell with the resistors) and the ring's
stage capacitance from the drains of off devices in place of an ideal 80 fF capacitor that
followed ``cap_scale``.

The block benches on the new circuits
-------------------------------------

``python3 -m knitclock.sweeps crossings --blocks
ring,doubler,doubler_ring,bias_generator,band_step,oscillator -j 5`` on f8941c9 (circuits of
bef0e21; the oscillator at its new 1.5 ps largest step at ff), on 2026-12-24: 20 of 29 runs
passed. The divider, pfd_tdc, logic_cosim and boundary_flop benches hold none of the
changed cells and were not run again (a ``make crossings`` started on c1f80b0 was stopped
after an hour in the two pfd_tdc runs); their rows below are the earlier runs'.

.. list-table::
   :header-rows: 1
   :widths: 16 18 8 58

   * - Bench
     - Crossing
     - Result
     - Figures
   * - oscillator
     - ss_cold, ff_slow_passives
     - fail
     - no figure: no transient operating point (gmin stepping failed, then "timestep too
       small"), as before; the crossings bench, which starts from a power-up, meets both
       range rows there (above), and so does the oscillator bench since it powers up in its
       own transient (below)
   * - oscillator
     - ff_hot_low
     - pass
     - low 4.259 GHz, high 12.66 GHz, overlap 29.47 %, 16 bands (185 s of CPU)
   * - oscillator
     - ss_fast_passives
     - pass
     - low 4.519 GHz, high 13.43 GHz, overlap 32.59 %, 16 bands (195 s of CPU)
   * - ring
     - all five
     - pass
     - 4.22 (tt), 3.99, 4.78, 3.93 and 4.84 GHz, peak 0.219 to 0.341 V
   * - doubler
     - all five
     - pass
     - clk_out 3.50 to 12.60 GHz at every point
   * - doubler_ring
     - tt, ff_hot_low, ff_slow_passives
     - pass
     - clk_out at twice the ring rate at all four tail currents of the earlier bench
   * - doubler_ring
     - ss_cold, ss_fast_passives
     - fail
     - the earlier bench's 700 uA point is not rail to rail (0.087 to 0.642 V at 17.20 GHz,
       and 0.092 to 0.631 V at 19.02 GHz), a clock above the top code there; the bench now
       runs the DCO's own codes (below)
   * - bias_generator
     - all five
     - pass
     - iref 62.9 uA at tt, 58.5, 58.0, 55.3 and 70.0 uA at the crossings (6.3 to 17.8 uA on
       the ΔVgs/R reference); start 2.82 ns at tt, 0.82 to 2.12 ns at the crossings;
       disabled 51.7 nA at tt, 1.1 and 2.5 nA cold, 3,055 and 1,897 nA hot
   * - band_step
     - tt, ff_hot_low, ss_fast_passives
     - fail
     - the band step (band 7 fine 64 to band 8 fine 0, +1.97 % at tt) ends 0.54 uA from its
       new operating point after 20 ns (0.72 and 0.57 uA hot), 1.5 to 2.4 % of the step and
       about 0.2 fine LSB, against 1 %; the fine step settles in 0.96 ns (0.90 and 0.86 ns)
   * - band_step
     - ss_cold, ff_slow_passives
     - fail
     - no figure: no operating point at -40 C (ss_cold in the DC deck, ff_slow_passives in
       the step deck)

The band step's residue settles with the reference filter's 2 us: a band change moves the
drains of the band 0 mirror (ncoarse0, and x0 of the switched device) and their gate-drain
capacitance puts charge on the filtered gate. The residue is about 0.03 % of the tail
current, so a band trial reads the new band, but the band step is not as fast as a fine
step by the bench's 1 % measure. Cells that steer their current rather than switch it
(DR-32) would keep those drains still; they are not built, and the case stands in
signoff/pending (cell/band_step_settle).

The doubler chain at the DCO's own codes
----------------------------------------

The doubler_ring block bench (``benches/blocks/doubler_ring.py``) drives the two ring
stages from bias_generator and tail_dac, as in the DCO, so its clock spans the DCO's own
range at the point it runs at. It runs band 0 fine 0, band 5 fine 64, band 10 fine 64 and
band 15 fine 127, the top code of the band search. The code bits are static, each behind the
output resistance that the kit code buffer shows at that point, because the kit buffers find
no operating point at -40 C. Each code starts from rest by uic with the reference filter at
its settled charge, and is measured over the whole ring periods from 4.5 to 8.5 ns. The tail
current is the ring's own supply current. The bench takes 46 to 61 s of CPU at each corner or crossing.

``python3 -m knitclock.sweeps crossings --blocks doubler_ring -j 2`` and ``python3
benches/blocks/doubler_ring.py --corner ss`` (and ``ff``) on c82eafb passed at all seven
points. Each cell gives clk_out and the ring's tail current, and at the top code the lowest
and highest clk_out over the window.

.. list-table::
   :header-rows: 1
   :widths: 18 20 20 20 22

   * - Point
     - Band 0 fine 0
     - Band 5 fine 64
     - Band 10 fine 64
     - Band 15 fine 127
   * - tt
     - 3.074 GHz, 0.87 mA
     - 4.878 GHz, 1.53 mA
     - 7.198 GHz, 2.52 mA
     - 11.058 GHz, 4.42 mA, -0.008 to 0.710 V
   * - ss
     - 3.341 GHz, 0.76 mA
     - 4.943 GHz, 1.26 mA
     - 6.961 GHz, 1.99 mA
     - 10.208 GHz, 3.38 mA, 0.011 to 0.658 V
   * - ff
     - 3.418 GHz, 1.14 mA
     - 5.540 GHz, 2.03 mA
     - 8.296 GHz, 3.35 mA
     - 12.988 GHz, 5.94 mA, -0.013 to 0.750 V
   * - ss_cold
     - 2.429 GHz, 0.70 mA
     - 3.997 GHz, 1.25 mA
     - 6.025 GHz, 2.06 mA
     - 9.393 GHz, 3.57 mA, -0.006 to 0.673 V
   * - ff_hot_low
     - 4.257 GHz, 1.15 mA
     - 6.232 GHz, 1.86 mA
     - 8.709 GHz, 2.91 mA
     - 12.655 GHz, 4.91 mA, -0.008 to 0.676 V
   * - ff_slow_passives
     - 2.409 GHz, 0.75 mA
     - 3.937 GHz, 1.34 mA
     - 5.961 GHz, 2.22 mA
     - 9.481 GHz, 3.96 mA, -0.010 to 0.747 V
   * - ss_fast_passives
     - 4.512 GHz, 1.11 mA
     - 6.684 GHz, 1.88 mA
     - 9.354 GHz, 2.99 mA
     - 13.416 GHz, 4.99 mA, 0.009 to 0.663 V

The narrowest swing is at the top code at ss with fast passives, 0.009 to 0.663 V against
the bench's 0.067 and 0.599 V. The duty cycle of clk_out reads 51.3 to 53.6 % at every
code. Both end codes agree with the crossings bench and the oscillator bench within 0.3 %.

Headroom at ss cold
-------------------

Every mirror and tail must keep at least 50 mV of Vds beyond saturation (Vds less the larger
of Vdssat and 4 kT/q, 80 mV at -40 C) at ss, 0.665 V and -40 C. ``python3 -m
knitclock.headroom --corner ss --temp -40`` runs the DCO's analog core (bias_generator,
tail_dac, both ring stages, doubler_amp and cml_to_cmos) from rest at band 15 fine 127 and at
band 0 fine 0, and prints each tail's least margin over the last 2.5 ns, Vdssat read from the
device (about 21 s of CPU). The ``--device`` option adds any device of the core, for example
``--device xbias.N6``. A device that carries less than 0.1 uA at a code is switched off there
and is not listed.

The table gives the least margin over both end codes, before this change (the circuits of
b2d2547) and after it (9ee361b, and bd641e3, which changes only the start-up device N14 and
reads the same figures within 0.1 mV). Diode-connected devices and coarse mirrors that keep more
than 100 mV are left out. Most figures are at band 15 fine 127. The doubler's tail keeps
least at band 0 fine 0, where its cs inputs sit highest.

.. list-table::
   :header-rows: 1
   :widths: 26 30 22 22

   * - Device
     - Role
     - Before
     - After
   * - bias_generator N2
     - feeds Ra
     - 130.1 mV
     - 257.8 mV
   * - bias_generator N3
     - feeds the reference device N1
     - 32.2 mV
     - 164.2 mV
   * - bias_generator N4
     - mirror diode
     - 212.0 mV
     - 179.1 mV
   * - bias_generator N5
     - loop stage
     - 55.1 mV
     - 219.5 mV
   * - bias_generator N6
     - reference output (iref)
     - -43.2 mV
     - 75.9 mV
   * - bias_generator N7
     - doubler bias branch
     - -102.9 mV
     - 264.4 mV
   * - bias_generator N8
     - doubler bias diode
     - 304.4 mV
     - 180.2 mV
   * - tail_dac Ngain
     - gain stage
     - 78.3 mV
     - 70.3 mV
   * - tail_dac Nmain
     - main copy
     - 96.5 mV
     - 91.1 mV
   * - tail_dac Nfine0
     - fine bit 0
     - 83.0 mV
     - 76.9 mV
   * - tail_dac Nfine3
     - fine bit 3
     - -54.5 mV
     - -62.8 mV
   * - tail_dac Nunary1 to 7
     - unary fine cells
     - 47.5 mV
     - 37.0 mV
   * - ring_stage N7
     - ring tails
     - -41.5 mV
     - -44.4 mV
   * - doubler_amp N1
     - mirror
     - -55.0 mV
     - 289.4 mV
   * - doubler_amp N3
     - tail
     - -173.1 mV
     - 58.6 mV

The bias generator's PMOS mirrors now drop 50 mV across their source resistors, with four
times the fins, so the reference output N6 sees the tail DAC's reference diode and its
2.5 kOhm with 156 mV of Vds. The doubler's bias is matched by area with no source resistor
(N8 and N1 of 1024 fins at 80 nm, a 512-fin diode into a 2048-fin tail at 0.2 uA a fin),
and its 512-fin pair keeps the common node low enough for the tail. Two items stay short
and stand in signoff/pending: the ring tails at band 15 fine 127 (cell/ring_tail_headroom)
and the tail DAC's fine bit 3 and unary cells there (cell/tail_dac_fine_headroom).

``knitclock.headroom`` also prints each device's margin on the cycle mean beside its least
margin. The ring tails keep the following at band 15 fine 127, at ss cold and at each
corner's own temperature and supply. The runs at tt, ss and ff had the tail DAC's fine
switches at 6 fins an LSB, a change that moved the ring tails' margin at ss cold by 0.1 mV
and was not kept, because it moved the DAC's steps at fine 95 to 96.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - ring_stage N7
     - ss cold
     - tt
     - ss
     - ff
   * - least
     - -44.4 mV
     - 28.4 mV
     - 43.4 mV
     - 36.0 mV
   * - on the cycle mean
     - 59.6 mV
     - 111.1 mV
     - 91.3 mV
     - 143.1 mV

The ring tails still miss the rule at the top code. Their drain is the cs node, which
carries the doubled signal (about 0.06 to 0.27 V at ss cold), so the least margin falls at
the trough of each cs cycle while the margin on the cycle mean meets 50 mV at every corner. The rule is judged at the least margin.
Raising the cs trough is limited from both sides. A wider pair or wider loads raise cs but
also lower the doubler tail's margin at band 0 fine 0, because the doubler's PMOS pair puts
its common node one Vsg above the lower cs input. Wider loads also add capacitance, which
cuts the top code's frequency, and a wider tail filters the cs signal that the doubler
needs. The attempts are listed in signoff/pending under cell/ring_tail_headroom.

The doubler chain runs had read 13 % less ring current per microampere of iref at ss cold
than at tt, at both end codes. The headroom runs place the shortfall stage by stage. At
band 0 fine 0 every mirror of the chain is saturated, and yet each source-degenerated
mirror of the tail DAC copies 0.8 to 2.9 % less than at tt (the gain stage, the band 0 to
band 2 mirrors, the band level and the main copy), about 10 % in all. Their measured ratios
stand 1.6 to 6 % above the fin ratios at tt and less at -40 C, which points to the output
devices' Vds, higher than their diodes'. The ring tails then copy the DAC's output diode
3.7 % less. At
band 15 fine 127 the DAC loses 7.3 % and the ring tails, 44 mV short of saturation, 6.4 %.
So the shortfall is a ratio fault of the DAC's mirrors at both codes and a headroom fault
of the ring tails at the top code. Neither cell is changed here. The reference output N6,
out of saturation before, had cut iref itself from 61.7 uA in N2 to 58.5 uA, and now
delivers 60.4 uA.

The doubler chain after the headroom change
-------------------------------------------

``python3 -m knitclock.sweeps crossings --blocks doubler,doubler_ring -j 2`` and
``python3 benches/blocks/doubler_ring.py --corner ss`` (and ``ff``) on 9ee361b passed at all
seven points, and so did the doubler block bench at every point from 3.5 to 12.6 GHz. The
doubler_ring bench took 31 to 40 s of CPU at each point.

.. list-table::
   :header-rows: 1
   :widths: 18 20 20 20 22

   * - Point
     - Band 0 fine 0
     - Band 5 fine 64
     - Band 10 fine 64
     - Band 15 fine 127
   * - tt
     - 3.352 GHz, 0.86 mA
     - 5.281 GHz, 1.52 mA
     - 7.733 GHz, 2.50 mA
     - 11.739 GHz, 4.39 mA, -0.008 to 0.710 V
   * - ss
     - 3.526 GHz, 0.75 mA
     - 5.226 GHz, 1.25 mA
     - 7.346 GHz, 1.98 mA
     - 10.700 GHz, 3.37 mA, 0.015 to 0.653 V
   * - ff
     - 3.744 GHz, 1.12 mA
     - 6.007 GHz, 2.01 mA
     - 8.916 GHz, 3.31 mA
     - 13.786 GHz, 5.88 mA, -0.013 to 0.750 V
   * - ss_cold
     - 2.750 GHz, 0.71 mA
     - 4.483 GHz, 1.28 mA
     - 6.687 GHz, 2.10 mA
     - 10.201 GHz, 3.63 mA, -0.005 to 0.672 V
   * - ff_hot_low
     - 4.469 GHz, 1.14 mA
     - 6.551 GHz, 1.85 mA
     - 9.136 GHz, 2.89 mA
     - 13.198 GHz, 4.88 mA, -0.008 to 0.676 V
   * - ff_slow_passives
     - 2.637 GHz, 0.74 mA
     - 4.267 GHz, 1.32 mA
     - 6.403 GHz, 2.19 mA
     - 10.064 GHz, 3.90 mA, -0.010 to 0.747 V
   * - ss_fast_passives
     - 4.804 GHz, 1.12 mA
     - 7.113 GHz, 1.88 mA
     - 9.912 GHz, 3.00 mA
     - 14.054 GHz, 4.99 mA, 0.013 to 0.659 V

At the same tail current the ring now runs 6 to 13 % faster than in the earlier table,
because the doubler's 512-fin pair puts its gate capacitance on cs1 and cs2. The same bench
with the pair at its old 64 fins and every other change kept read 3.062 and 11.004 GHz at
tt for band 0 fine 0 and band 15 fine 127, against 3.074 and 11.058 GHz before. The
crossings bench on 9ee361b (``signoff sim signoff/knitclock.toml crossings --corner tt``)
meets both rows, crossings.low_ghz at 4.803 GHz (ss_fast_passives, 0.197 GHz inside) and
crossings.high_ghz at 10.057 GHz (ff_slow_passives). The oscillator bench on 9ee361b meets
range_low, range_high and band_overlap at tt, ss and ff (3.352, 3.526 and 3.744 GHz, 11.74,
10.70 and 13.79 GHz, 34.29, 32.71 and 33.12 %).

The bias generator's start devices were resized after those runs (Design failures, section
"Start sense of 1 and 16 fins at the smaller source drop"). On bd641e3 the oscillator bench
meets its three rows at tt, ss and ff again (range_low 3.352, 3.525 and 3.744 GHz,
range_high 11.74, 10.70 and 13.79 GHz, band_overlap 34.30, 32.77 and 33.16 %), the mismatch
bench meets
every row it met before, and the bias generator block bench passes at tt and the four
crossings, with iref at 62.45 uA at tt and 60.35 uA at ss_cold and a start of 1.4 to 2.9 ns.
The band step bench's fine step settles in 0.96 ns at tt and 0.90 ns at ff_hot_low, but at
ss_fast_passives it ends 0.54 uA from its new operating point after 20 ns.

The oscillator bench at the crossings
-------------------------------------

The oscillator bench needs no operating point. One transient starts by uic from 0 V, with
the supply, enable and code bits rising in 100 ps and the tail DAC's reference filter at
its settled charge. The ring starts at band 15 fine 127, where it starts fastest (full
swing within 2.5 ns at the cold crossings), runs two segments there and one at band 0
fine 0, and the 32 codes follow 7.5 ns after the start, each measured as before. The bench
writes its waveforms with time counted from the first code, and it fails where clk_out does
not swing rail to rail at the end of band 15 fine 127.

The power-up adds 9 % to the time points at tt (58,554 against 53,538 for the deck that
solved an operating point, which took 195 s of ngspice CPU on this machine). At the named
corners the figures move by at most 0.25 % from the sign-off run of ed313ab: range_low 3.074,
3.341 and 3.418 GHz, range_high 11.06, 10.21 and 12.99 GHz, and band_overlap 34.31, 32.68 and
33.21 % at tt, ss and ff (``signoff sim signoff/knitclock.toml oscillator`` on 9a6520e and
432e083).

``python3 -m knitclock.sweeps crossings --blocks oscillator -j 2`` on 9a6520e, and
ff_slow_passives again on 432e083, which moved the start check from band 0 fine 0 to band 15
fine 127 and leaves the deck unchanged: all four runs pass.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 12 10 10

   * - Crossing
     - range_low
     - range_high
     - band_overlap
     - Bands
     - CPU
   * - ss_cold
     - 2.651 GHz (band 1)
     - 9.393 GHz
     - 32.44 %
     - 15
     - 246 s
   * - ff_hot_low
     - 4.257 GHz
     - 12.65 GHz
     - 29.46 %
     - 16
     - 253 s
   * - ff_slow_passives
     - 2.610 GHz (band 1)
     - 9.481 GHz
     - 34.32 %
     - 15
     - 233 s
   * - ss_fast_passives
     - 4.512 GHz
     - 13.42 GHz
     - 32.58 %
     - 16
     - 254 s

At the two cold crossings band 0 fine 0 runs (2.429 GHz at ss_cold) but is not counted,
because the bench's 1.5 ns window is short for a ring of about 1.2 GHz. At ff_slow_passives
the ring crosses zero rising only once in the window, and at ss_cold clk_out rises only once
in one half of it, so the drift cannot be read. The lowest counted code is then band 1
fine 0, and range_low still holds, because band 0 fine 0 runs lower. The crossings bench, with
3.5 ns a code, reads band 0 fine 0 at 2.428 and 2.404 GHz there (section "The crossings
bench"). The item stands in signoff/pending (crossing/oscillator_band0_window).

Drift over temperature
----------------------

``make drift`` (``python3 -m knitclock.drift -j 3``) on c4ef907 finds the 8.0 GHz code at
25 C at each corner, then runs that code and its band's fine 0 and 127 at -40, 0, 25, 85
and 125 C, each deck from its own power-up (903 s of ngspice CPU). These figures are not
rows.

.. list-table::
   :header-rows: 1
   :widths: 10 16 14 12 12 12 12 12

   * - Corner
     - Lock code
     - -40 C
     - 0 C
     - 25 C
     - 85 C
     - 125 C
     - Held from 25 C
   * - tt
     - band 11 fine 98
     - 7.870 GHz (-1.59 %)
     - 7.943 (-0.68 %)
     - 7.997
     - 8.269 (+3.40 %)
     - 8.598 (+7.51 %)
     - -40 to 118 C
   * - ss
     - band 13 fine 77
     - 7.733 (-3.31 %)
     - 7.907 (-1.13 %)
     - 7.998
     - 8.297 (+3.74 %)
     - 8.621 (+7.80 %)
     - -40 to 103 C
   * - ff
     - band 9 fine 91
     - 7.840 (-1.99 %)
     - 7.924 (-0.93 %)
     - 7.999
     - 8.324 (+4.06 %)
     - 8.710 (+8.89 %)
     - -40 to 117 C

"Held from 25 C" is the span over which the band's fine range still holds 8.0 GHz after a
lock at 25 C, read between the five temperatures. The code still rises with temperature,
about 0.7 % per 10 K above 25 C, so a lock held from -40 to 125 C without a band change
needs a reference that falls about 35 % from 25 to 125 C; this one falls about 23 %.

Earlier results
---------------

The crossings were run with ``python3 -m knitclock.sweeps crossings -j 2 --cases
ss_cold,ff_hot_low,ff_slow_passives,ss_fast_passives`` and the typical block benches with
``python3 -m knitclock.sweeps crossings -j 1 --cases tt --blocks
ring,doubler,doubler_ring,bias_generator,logic_cosim``, on the tree of 811685b
(circuits and benches of 4aeddfd), on 2026-12-22. In that tree the doubler benches still
gave cml_to_cmos a bias port that the cell no longer has, so the driver dropped that port
from the instance; the benches have since been corrected. The divider and detector were not
run at tt.

The oscillator is the only bench that holds the tail DAC, so it alone was run again after
the segmented fine DAC and the cascaded coarse DAC came in, with ``python3 -m
knitclock.sweeps crossings --cases ss_cold,ff_hot_low,ff_slow_passives,ss_fast_passives
--blocks oscillator -j 2`` on the tree of 8f98a3d, on 2026-12-23. Its rows below are from
that run, and its tt figures are the wire-load run's at 1x (low 3.101 GHz, high 11.34 GHz,
overlap 34.5 %). The other blocks' rows are from the first run.

After restart was retimed at the analog boundary and the detector lines were registered in
the logic, the divider and logic co-simulation block benches were run again with ``python3
-m knitclock.sweeps crossings --blocks divider,logic_cosim -j 2`` on the tree of 03013eb, on
2026-12-24. All six runs passed: the divider at tt, ss_cold and ff_hot_low (701, 718 and
639 s of CPU), and the logic co-simulation at the same three points (the passive crossings
leave both out, as before). The divider block bench drives restart through a kit buffer, not
through the boundary flop, so the flop's hold has a block bench of its own
(``benches/blocks/boundary_flop.py``). It drives the restart chain of the top level (BUFx2,
HB1xp67, DFFHQNx1 on the buffered reference, INVx2) with the logic's output moved from 60 ps
before to 10 ps after the clock edge, finds the earliest move that the flop still ignores, and
gives the clearance of d_cosim's own move, about 2 ps after the clock, beyond it. ``python3
-m knitclock.sweeps crossings --blocks boundary_flop -j 5`` on the tree of 03013eb passed at
every point, with clearances of 19.6 ps at tt, 25.5 ps at ss_cold, 22.0 ps at ff_hot_low,
16.9 ps at ff_slow_passives and 28.6 ps at ss_fast_passives (about 30 s of CPU each).

.. list-table::
   :header-rows: 1
   :widths: 14 16 8 62

   * - Bench
     - Crossing
     - Result
     - Figures
   * - oscillator
     - ss_cold
     - fail
     - no figure: the bench stopped at its first code with "timestep too small" at the initial time point in the band3 kit buffer; signoff sim judged no row (exit 1)
   * - oscillator
     - ff_hot_low
     - fail
     - low 7.370 GHz, high 20.61 GHz, overlap 29.9 %, 16 bands, ripple 91 mV, swing 219 mV, clk_out duty 54.6 %; range_low missed
   * - oscillator
     - ff_slow_passives
     - fail
     - low 2.687 GHz, high 7.115 GHz, overlap 34.8 %, 11 bands, ripple 213 mV, swing 685 mV, clk_out duty 51.9 %; range_high missed
   * - oscillator
     - ss_fast_passives
     - fail
     - low 6.697 GHz, high 17.57 GHz, overlap 26.1 %, 15 bands, ripple 101 mV, swing 176 mV, clk_out duty 56.7 %; range_low missed
   * - ring
     - tt
     - pass
     - 4.24 GHz, peak 0.290 V, cs1 - cs2 0.379 V pp
   * - ring
     - ss_cold
     - pass
     - 3.36 GHz, peak 0.334 V, cs1 - cs2 0.469 V pp
   * - ring
     - ff_hot_low
     - pass
     - 5.74 GHz, peak 0.211 V, cs1 - cs2 0.218 V pp
   * - ring
     - ff_slow_passives
     - pass
     - 3.55 GHz, peak 0.320 V, cs1 - cs2 0.460 V pp
   * - ring
     - ss_fast_passives
     - pass
     - 5.42 GHz, peak 0.233 V, cs1 - cs2 0.234 V pp
   * - doubler
     - tt
     - pass
     - clk_out 3.50 to 12.60 GHz, duty 50.8 to 52.6 %
   * - doubler
     - ss_cold
     - pass
     - clk_out 3.50 to 12.60 GHz, duty 51.0 to 53.7 %
   * - doubler
     - ff_hot_low
     - pass
     - clk_out 3.50 to 12.60 GHz, duty 51.0 to 52.5 %
   * - doubler
     - ff_slow_passives
     - pass
     - clk_out 3.50 to 12.60 GHz, duty 50.4 to 52.1 %
   * - doubler
     - ss_fast_passives
     - pass
     - clk_out 3.50 to 12.60 GHz, duty 51.2 to 54.0 %
   * - doubler_ring
     - tt
     - pass
     - clk_out 5.08 to 19.79 GHz, duty 51.6 to 55.3 %
   * - doubler_ring
     - ss_cold
     - pass
     - clk_out 3.90 to 15.37 GHz, duty 51.9 to 57.4 %
   * - doubler_ring
     - ff_hot_low
     - pass
     - clk_out 7.38 to 24.20 GHz, duty 51.9 to 56.4 %
   * - doubler_ring
     - ff_slow_passives
     - pass
     - clk_out 4.11 to 18.31 GHz, duty 51.7 to 54.9 %
   * - doubler_ring
     - ss_fast_passives
     - fail
     - clk_out 6.91 to 21.21 GHz, duty 52.2 to 61.7 %; point 700u is not rail to rail (0.144 to 0.621 V, 21.21 GHz)
   * - bias_generator
     - tt
     - pass
     - iref 10 uA, start 0.9 ns, off 42.9 nA
   * - bias_generator
     - ss_cold
     - pass
     - iref 6 uA, start 1.3 ns, off 1.1 nA
   * - bias_generator
     - ff_hot_low
     - pass
     - iref 17 uA, start 0.7 ns, off 2540.3 nA
   * - bias_generator
     - ff_slow_passives
     - pass
     - iref 6 uA, start 1.1 ns, off 2.5 nA
   * - bias_generator
     - ss_fast_passives
     - pass
     - iref 18 uA, start 0.8 ns, off 1581.7 nA
   * - divider
     - ss_cold
     - pass
     - 0 of 19 checks failed, exact to 28 GHz of clock
   * - divider
     - ff_hot_low
     - pass
     - 0 of 19 checks failed, exact to 28 GHz of clock
   * - pfd_tdc
     - ss_cold
     - pass
     - step 7.60 ps, range 122 ps
   * - pfd_tdc
     - ff_hot_low
     - fail
     - step 6.86 ps, range 110 ps; count zero near zero; count zero out to
   * - logic_cosim
     - tt
     - pass
     - 8 PASS, 0 FAIL
   * - logic_cosim
     - ss_cold
     - pass
     - 8 PASS, 0 FAIL
   * - logic_cosim
     - ff_hot_low
     - pass
     - 8 PASS, 0 FAIL

In the first run the oscillator bench stopped at ss_cold and ff_slow_passives, at band 0
fine 0, where the ring ran near 0.87 GHz and the window of 1.5 ns held fewer than two ring
periods. The bench now leaves that figure unmeasured. In the second run ff_slow_passives
finished and missed range_high (7.11 GHz, with 11 bands counted), and ss_cold stopped at the
initial time point of its first code in the kit buffer of band3, so its range is not known.
range_low was missed at ff_hot_low (7.37 GHz) and at ss_fast_passives (6.70 GHz), where the
overlap held at 26.1 %.

The bias start at the crossings
-------------------------------

The bias start bench (``benches/bias_start.py``) powers up bias_generator and tail_dac with
enable low and the filter capacitor uncharged, raises enable through a kit buffer, and drives
filter_boost and filter_bypass through a kit buffer each at the window's counts (75 boost
cycles in 150, so filter_boost falls 0.308 us and filter_bypass 0.608 us after enable). It
runs at band 8 fine 64 with the ring tails held at 0.4 of the supply, at reltol 1e-5, and
reads the ring's and the doubler's tails from a 16 ns run of the analog core at band 15 fine
127 and band 0 fine 0 (``knitclock.headroom``). It takes about 30 s of CPU at each point.
``make crossings`` runs it through ``signoff sim ... --at`` at the four crossings and judges
it on its two rows. The figures below are from ``signoff sim signoff/knitclock.toml
bias_start`` at tt, ss and ff on 9c3c36a, and from ``python3 -m knitclock.sweeps crossings
--blocks bias_start -j 1`` on 4331049 (the same circuits), where all four crossings pass. The
step is the tail current's distance from its final value when the bypass opens, and the gate
current is that of the band mirrors on pfilter. The margins are Vds less the larger of
Vdssat and 4 kT/q, the least over the bias and DAC mirrors (diodes included) and over the
ring and doubler tails.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 14 14 16 14

   * - Point
     - Settled (us)
     - Step (LSB)
     - Boost offset (LSB)
     - Gate current (nA)
     - Mirrors (mV)
     - Tails (mV)
   * - tt
     - 0.142
     - 0.057
     - +0.028
     - -0.59
     - 84.5
     - 28.4
   * - ss
     - 0.311
     - 0.088
     - -0.154
     - -0.82
     - -29.1 (Nband)
     - 17.7
   * - ff
     - 0.312
     - 0.007
     - +0.037
     - -0.35
     - 150.5
     - 36.0
   * - ss_cold
     - 0.223
     - 0.070
     - +0.034
     - -0.40
     - -63.3 (Nfine3)
     - -44.4
   * - ff_hot_low
     - 0.333
     - 0.011
     - -0.274
     - -0.67
     - -31.3 (Nband)
     - 10.6
   * - ff_slow_passives
     - 0.167
     - 0.014
     - +0.039
     - -0.28
     - 146.0
     - 55.8
   * - ss_fast_passives
     - 0.124
     - 0.109
     - -0.091
     - -1.20
     - -12.1 (Nband)
     - -16.9

Both rows are met at every point. The gate current of the band mirrors across Rfilter
moves the tail current by at most 0.11 LSB (ss_fast_passives), so the step is set mostly by
that current and by the switches' charge. The boost offset at the hot points comes from the
boost sink's leakage through the off pass devices into pgain, and the gain diode removes it
before the window ends.

The headroom rule binds at ss, 0.665 V and -40 C (ss_cold), and there two groups miss it,
both in signoff/pending: the tail DAC's fine bits 2 and 3 (-63.3 mV) and unary cells
(cell/tail_dac_fine_headroom) and the ring tails at band 15 fine 127 (-44.4 mV at the trough
of the cs cycle, cell/ring_tail_headroom). The negative figures at the 125 C points are the
band diode Nband and the bias generator's mirror diode N4, which are diode-connected and so
saturated by construction, judged against 4 kT/q (137 mV at 125 C).

The bias start after a reset and under mismatch
-----------------------------------------------

rst_n is also the bias enable, so a reset in the middle of the window turns the reference
off and raises filter_boost and filter_bypass at once, and the logic counts a whole new
window from the release. You can run that case with ``python3 benches/bias_start.py --corner
CORNER --reset-us LENGTH --reset-at-us START``, which drops enable for LENGTH microseconds
from START after the first enable and judges the tail current from the second enable. These
runs are not rows. The table gives them at 0818e72 (5 to 7 s of CPU each) with the sequencer's window of 100 boost
cycles in 150, beside the single start of the sign-off bench.

.. list-table::
   :header-rows: 1
   :widths: 10 24 22 22 22

   * - Corner
     - Reset
     - Tail current at the second enable (LSB)
     - Settled from the second enable (us)
     - Step at the opening (LSB)
   * - tt
     - none
     -
     - 0.412
     - 0.079
   * - tt
     - 40 ns from 0.3 us
     - -563
     - 0.412
     - 0.079
   * - tt
     - 1 us from 0.3 us
     - -810
     - 0.412
     - 0.079
   * - ss
     - none
     -
     - 0.468
     - 0.241
   * - ss
     - 40 ns from 0.3 us
     - -391
     - 0.463
     - 0.234
   * - ss
     - 40 ns from 0.5 us
     - -406
     - 0.463
     - 0.234
   * - ss
     - 1 us from 0.3 us
     - -708
     - 0.467
     - 0.238

A reset of 40 ns already drops the filtered gate most of the way to the disabled state, and
one of 1 us takes the tail current to zero. In every case the boost slews the gate again and
the second start settles as the first, within 5 ns. A channel write in the middle of the
window does nothing to the analog side, because the logic's window runs on through it. The
logic bench's case "channel write in the bias window" writes on reference edge 133, and
filter_boost still falls on edge 102 of the window and filter_bypass on edge 152, as in the
case without a write.

The start path's offset under mismatch
--------------------------------------

The boost diode and its sink are matched to the gain diode and its sink only as well as the
devices allow, so each die ends the boost with its own offset on the filtered gate, and the
main diode's phase then shrinks it with the diode's C/gm. ``make bias-start-mismatch``
(``python3 -m knitclock.start_mismatch --corners tt,ss --seeds 20 -j 2``) runs the bias start
of 20 seeds at tt and ss, with delvtrand on every device of bias_generator and tail_dac
(sigma 12 mV x sqrt(2/nfin)). Each seed runs once with the window under test and once with
the bypass held for 600 cycles, and its error is taken against its own final value. The long
run gives the error at every shorter window's opening, and from it the fewest window cycles
whose mean plus three sigma over the seeds is within 0.5 LSB. The command fails where the
window under test is shorter than that.

The table gives the figures before and after the gain branch (Ngain, Ngaindiode and their
source resistors) was made four times as wide at the same current density and source drop.
Before is the circuit of 99f3a23 (361.5 s of ngspice CPU for both corners), after is 3dd10a1
(390.5 s). The boost offset is the difference of the operating points with the boost on and
with the bypass alone.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure, over 20 seeds
     - tt, before
     - tt, after
     - ss, before
     - ss, after
   * - Fine LSB
     - 2.496 uA
     - 2.4990 uA
     - 1.921 uA
     - 1.9235 uA
   * - Boost offset, mean and sigma
     - +3.20 and 7.87 LSB
     - +1.59 and 3.10 LSB
     - +2.73 and 7.20 LSB
     - +1.31 and 2.89 LSB
   * - Error at the opening after 100 boost cycles in 150, mean and sigma
     - +0.67 and 1.84 LSB
     - +0.062 and 0.013 LSB
     - +1.06 and 3.14 LSB
     - +0.134 and 0.134 LSB
   * - Mean plus three sigma at that opening
     - 6.18 LSB
     - 0.100 LSB
     - 10.46 LSB
     - 0.535 LSB
   * - Mean plus three sigma 0.1 us after that opening
     -
     - 0.117 LSB
     -
     - 0.474 LSB
   * - Fewest window cycles for 0.5 LSB, with 100 boost cycles
     - 241 (0.972 us)
     - 129 (0.524 us)
     - 345 (1.388 us)
     - 152 (0.616 us)

The wider branch helps twice. Its diode now carries a larger share of the boosted gate
(240 of 840 uA at tt, where it was 60 of 660 uA) and its own mismatch is halved, so the boost
offset's sigma falls about 2.5 times. Its impedance is about a quarter of the old one, so the
50 cycles of the main diode cut the offset more than 100 times at tt and about 20 times at
ss, where they cut it 4.3 and 2.3 times before.
With the sequencer's 100 boost cycles in 150 the mean plus three sigma still misses 0.5 LSB
at ss by 0.035 LSB at the opening.

The boost itself settles within 75 cycles, so the better split of the same window gives the
main diode more of it. ``python3 -m knitclock.start_mismatch --corners tt,ss --seeds 20
--cycles 75,150 -j 2`` on 3dd10a1 (455.1 s of ngspice CPU) reads the same error at the end of
the boost as with 100 cycles (mean plus three sigma 10.94 LSB at tt and 10.04 LSB at ss). At the opening
after 150 cycles the mean plus three sigma is then 0.061 LSB at tt and 0.187 LSB at ss, and
0.084 and 0.142 LSB 0.1 us later. The fewest window cycles with 75 boost cycles are 104 at tt
and 127 at ss (0.516 us after enable).
A boost of 75 cycles in the window of 150 therefore meets 0.5 LSB at both corners with
margin, and the logic's BIAS_BOOST_CYCLES is 75.

A gain branch eight times the old width (Ngain 1920 fins with 312.5 ohm, Ngaindiode 2048 fins
with 97.66 ohm) also meets 0.5 LSB with the 100-cycle boost. ``python3 -m
knitclock.start_mismatch --corners ss --seeds 20 -j 2`` on that variant of 3dd10a1, which is
not kept, reads a boost offset of +0.77 and 1.70 LSB in mean and sigma and a mean plus three
sigma of 0.115 LSB at the opening (196.5 s of ngspice CPU). It costs about 0.30 mW at tt
against 0.13 mW for four times, so the shorter boost is the cheaper remedy.

The wider branch draws about three times the reference current more from vdd, about 0.19 mA
or 0.13 mW at tt (an estimate from the reference current, not a run). Its own headroom is
unchanged, because the current density and the source drop are the same. ``python3 -m
knitclock.headroom --corner ss --temp -40 --device xdac.Ngain --device xdac.Ngaindiode`` on
5bc8d49 reads 70.3 mV beyond saturation for Ngain (Vds 150.7 mV) and 197.9 mV for Ngaindiode.
Because the branch's mismatch is halved, ``signoff sim signoff/knitclock.toml mismatch --corner
tt`` reads a tail_current_sigma of 1.952 % on 5bc8d49 against 2.122 % on 5a5e741, and DAC
steps of 0.679 to 1.316 LSB against 0.609 to 1.387 LSB (434 and 489 s of CPU).

The single start of the sign-off bench on 3dd10a1 (``signoff sim signoff/knitclock.toml
bias_start --corner CORNER``, and ``python3 -m knitclock.sweeps crossings --blocks bias_start``
for the crossings) gives these figures.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Case
     - Within 0.5 LSB from enable
     - Step at the opening
     - CPU
   * - tt
     - 0.140 us
     - 0.056 LSB
     - 28.2 s
   * - ss
     - 0.235 us
     - 0.067 LSB
     - 28.6 s
   * - ff
     - 0.412 us
     - 0.007 LSB
     - 33.1 s
   * - ss_cold
     - 0.223 us
     - 0.067 LSB
     - 27.8 s
   * - ff_hot_low
     - 0.433 us
     - 0.010 LSB
     - 26.4 s
   * - ff_slow_passives
     - 0.167 us
     - 0.019 LSB
     - 30.3 s
   * - ss_fast_passives
     - 0.124 us
     - 0.109 LSB
     - 28.3 s

At ff and ff_hot_low the tail current is within 0.3 LSB of its final value from 0.2 us after
enable, and its last excursion beyond 0.5 LSB is the transient when the boost is switched off
at 0.408 us.

Ring loads of 480 fins at the crossings
---------------------------------------

The ring's diode loads went from 512 to 480 fins (Design failures, section "Jitter at ss
after the doubler's resizing"). The blocks that hold the ring were run again at tt and the
four crossings on f3a4911: ``python3 -m knitclock.sweeps crossings --blocks oscillator -j 2``
(4 of 4 runs pass) and ``python3 -m knitclock.sweeps crossings --blocks ring,doubler_ring
-j 3`` (10 of 10 runs pass), on 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Case
     - Oscillator bench, lowest and highest output
     - Least overlap
     - Doubler chain at band 15 fine 127
   * - ss_cold
     - 2.613 to 9.810 GHz
     - 32.3 %
     - 9.811 GHz
   * - ff_hot_low
     - 4.222 to 12.471 GHz
     - 29.4 %
     - 12.473 GHz
   * - ff_slow_passives
     - 2.498 to 9.616 GHz
     - 34.2 %
     - 9.619 GHz
   * - ss_fast_passives
     - 4.539 to 13.296 GHz
     - 32.6 %
     - 13.297 GHz

The lowest output at ss_cold and ff_slow_passives is band 1's, as before (crossing/
oscillator_band0_window in signoff/pending). ``python3 -m knitclock.headroom --corner ss
--temp -40 --vdd 0.665`` on f3a4911 gives the doubler's tail 51.3 mV beyond saturation at
band 0 fine 0 and the ring's tail -45.4 mV at band 15 fine 127 (cell/ring_tail_headroom).

Bias start at the crossings on the final circuits
-------------------------------------------------

``python3 -m knitclock.sweeps crossings --blocks bias_start -j 4`` on 4245cad (the circuits of
the sign-off run of bc091e3, transistors), on 2026-12-25: 4 of 4 runs pass their rows. The
margins are Vds less the larger of Vdssat and 4kT/q; the 50 mV rule is set at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Case
     - Within 0.5 LSB from enable
     - Step at the opening
     - Least bias or DAC mirror margin
     - Least ring or doubler tail margin
   * - ss_cold
     - 0.223 us
     - 0.070 LSB
     - -63.3 mV (fine bit 3)
     - -45.4 mV (ring tail, band 15 fine 127)
   * - ff_hot_low
     - 0.333 us
     - 0.011 LSB
     - -31.3 mV (Nband)
     - 7.2 mV (doubler tail, band 0 fine 0)
   * - ff_slow_passives
     - 0.167 us
     - 0.014 LSB
     - 146.0 mV
     - 48.3 mV
   * - ss_fast_passives
     - 0.124 us
     - 0.109 LSB
     - -12.1 mV (Nband)
     - -18.8 mV (ring tail, band 15 fine 127)

At ss_cold the two misses are cell/tail_dac_fine_headroom and cell/ring_tail_headroom in
signoff/pending, and every other mirror, the doubler's tail among them, keeps 50 mV. At the
hot and fast-passive crossings no row is set; the first band mirror and the tails read as
printed above, and they are findings, not mended.

Findings on the earlier circuits
--------------------------------

These findings are of the ΔVgs/R reference and the ideal stage capacitors; the sections
above give the circuits that replaced them.

The oscillator's range follows the bias generator's reference current, which rises with
temperature and falls with res_scale. The named corners pair ss with 125 C and
res_scale 1.2, and ff with -40 C and res_scale 0.8, so the two spreads cancel there. The
reference current measured by the bias_generator bench is 9.9 uA at tt, 6.3 uA at
ss_cold, 17.2 uA at ff_hot_low, 6.4 uA at ff_slow_passives and 17.8 uA at
ss_fast_passives. Across the crossings the range moves by about 2.7:1 (lowest output
2.69 to 7.37 GHz), far beyond the 3.6:1 span's margin, so no resizing of the bands can
hold range_low, range_high and band_overlap at every crossing. The reference had to track
neither temperature nor the resistor spread; the Vgs/R reference above is that redesign.

At ff_hot_low the TDC reads count 1, not 0, from -12.5 to +12.5 ps of offset, so the
bench's zero checks fail. With every word read as sign × (count + ½) steps this gives a
jump of three steps across zero.

At ss_fast_passives the doubler chain driven by the ring does not swing rail to rail at
the 700 uA tail point (0.144 to 0.621 V at 21.2 GHz), a clock above every code that the
oscillator gives at the named corners.

Of these cases the range is mended by the Vgs/R reference (sections above). The TDC zero
and the doubler chain's 700 uA point are not, and stand in signoff/pending under
``crossing/`` keys with the figures of the new runs.
