Doubled wire loads
==================

Nothing analog is drawn on ASAP7, so the build stands in for layout by adding 0.15 fF
times ``wire_scale`` to every net of every leaf cell. The sign-off runs with
``wire_scale`` at 1. This page gives every row of the corner benches with that load
doubled, beside the same row at the normal load from the same tree, so that you can see
which margins depend on the wire estimate.

Running the comparison
----------------------

``make wire2`` runs every bench of the sign-off configuration that has transistor
corners at tt, ss and ff, once with ``wire_scale`` at 1 and once at 2, through
``signoff sim ... --at wire_scale=1,2``. It keeps at most three simulations running
(``CORES``), and ``make wire2 WIRE=2`` runs the doubled load alone. The runs are
placed in ``build/sweeps/wire2``, and ``python3 -m knitclock.sweeps wire2 --read-only``
writes ``build/sweeps/wire2.csv`` with each row's figure and margin and every other figure
that the benches print. The logic bench has no transistor corner and is not run.

Runs
----

Every run below was made on the tree of 8f98a3d (segmented fine DAC and cascaded coarse
DAC) on 2026-12-23, in four commands instead of one ``make wire2``, so that they could share
the machine with other work. The mismatch runs were made on 1eb5ecd, which differs from
8f98a3d only in the lock bench's first guess of the in-loop fine code.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Benches
     - Command
   * - oscillator, model
     - ``signoff sim signoff/knitclock.toml oscillator model --corner tt,ss,ff --at
       wire_scale=1,2 -j 2 --out build/sweeps/wire2_more``
   * - lock at 2x
     - ``python3 -m knitclock.sweeps wire2 --wire 2 --benches lock -j 3``
   * - lock at 1x
     - ``python3 benches/lock.py --corner tt`` (and ``ss``, ``ff``), run directly, so
       these three are read from their logs and not from the CSV
   * - mismatch
     - ``signoff sim signoff/knitclock.toml mismatch --corner tt --at wire_scale=1,2 -j 1
       --out build/sweeps/wire2_mm``

The oscillator, model and mismatch folders were then copied into ``build/sweeps/wire2``
and tabulated with ``python3 -m knitclock.sweeps wire2 --read-only``.

Rows
----

Each margin is the distance inside the limit in the row's unit, positive where the row
holds. The change is the margin at 2x less the margin at 1x. The jitter and power rows
are left out, because no bench gives them yet.

.. list-table::
   :header-rows: 1
   :widths: 24 8 17 11 17 11 12

   * - Row
     - Corner
     - 1x
     - Margin
     - 2x
     - Margin
     - Change
   * - range_low
     - ff
     - 3.251 GHz
     - +1.75
     - 3.251 GHz
     - +1.75
     - -0.0002
   * - range_low
     - ss
     - 3.918 GHz
     - +1.08
     - 3.917 GHz
     - +1.08
     - +0.0012
   * - range_low
     - tt
     - 3.101 GHz
     - +1.9
     - 3.101 GHz
     - +1.9
     - +0.0004
   * - range_high
     - ff
     - 12.54 GHz
     - +4.54
     - 12.54 GHz
     - +4.54
     - +0.0004
   * - range_high
     - ss
     - 11.87 GHz
     - +3.87
     - 11.87 GHz
     - +3.87
     - -0.004
   * - range_high
     - tt
     - 11.34 GHz
     - +3.34
     - 11.33 GHz
     - +3.33
     - -0.001
   * - band_overlap
     - ff
     - 34.18 %
     - +9.18
     - 34.17 %
     - +9.17
     - -0.01
   * - band_overlap
     - ss
     - 31.26 %
     - +6.26
     - 31.25 %
     - +6.25
     - -0.01
   * - band_overlap
     - tt
     - 34.48 %
     - +9.48
     - 34.47 %
     - +9.47
     - -0.01
   * - period_step
     - tt
     - 4.471 ps
     - +0.529
     - 4.479 ps
     - +0.521
     - -0.008
   * - period_step_stretch
     - tt
     - 4.471 ps
     - -1.47
     - 4.479 ps
     - -1.48
     - -0.008
   * - lock_time_low
     - ff
     - 2.146 us
     - +2.85
     - 2.157 us
     - +2.84
     - -0.0115
   * - lock_time_low
     - ss
     - 2.233 us
     - +2.77
     - 2.453 us
     - +2.55
     - -0.22
   * - lock_time_low
     - tt
     - 2.228 us
     - +2.77
     - 2.283 us
     - +2.72
     - -0.054
   * - lock_time_high
     - ff
     - 2.289 us
     - +2.71
     - 2.318 us
     - +2.68
     - -0.029
   * - lock_time_high
     - ss
     - 2.389 us
     - +2.61
     - 2.454 us
     - +2.55
     - -0.064
   * - lock_time_high
     - tt
     - 2.395 us
     - +2.6
     - 2.401 us
     - +2.6
     - -0.0055
   * - bandwidth_min
     - ff
     - 5.243 MHz
     - +1.49
     - 5.141 MHz
     - +1.39
     - -0.103
   * - bandwidth_min
     - ss
     - 5.157 MHz
     - +1.41
     - 5.457 MHz
     - +1.71
     - +0.3
   * - bandwidth_min
     - tt
     - 5.172 MHz
     - +1.42
     - 5.198 MHz
     - +1.45
     - +0.0261
   * - bandwidth_max
     - ff
     - 5.434 MHz
     - +0.816
     - 5.294 MHz
     - +0.956
     - +0.141
   * - bandwidth_max
     - ss
     - 5.46 MHz
     - +0.79
     - 5.773 MHz
     - +0.477
     - -0.313
   * - bandwidth_max
     - tt
     - 5.276 MHz
     - +0.974
     - 5.411 MHz
     - +0.839
     - -0.135
   * - peaking
     - ff
     - 0.6692 dB
     - +0.331
     - 0.6241 dB
     - +0.376
     - +0.0451
   * - peaking
     - ss
     - 0.4425 dB
     - +0.557
     - 0.251 dB
     - +0.749
     - +0.192
   * - peaking
     - tt
     - 0.5611 dB
     - +0.439
     - 0.4007 dB
     - +0.599
     - +0.16
   * - lock_typical
     - tt
     - 15.92 ps
     - +4.08
     - 20.6 ps
     - -0.6
     - -4.68
   * - lock_corners
     - ff
     - 10.36 ps
     - +9.64
     - 12.72 ps
     - +7.28
     - -2.36
   * - lock_corners
     - ss
     - 9.954 ps
     - +10
     - 18.01 ps
     - +1.99
     - -8.06
   * - lock_corners
     - tt
     - 15.92 ps
     - +4.08
     - 20.6 ps
     - -0.6
     - -4.68
   * - lock_step
     - ff
     - 60.01 ps
     - +10
     - 59.98 ps
     - +9.98
     - -0.0204
   * - lock_step
     - ss
     - 60.05 ps
     - +10
     - 60.04 ps
     - +10
     - -0.0097
   * - lock_step
     - tt
     - 59.9 ps
     - +9.9
     - 60.02 ps
     - +10
     - +0.127
   * - lock_count
     - ff
     - 1
     - +0
     - 1
     - +0
     - +0
   * - lock_count
     - ss
     - 1
     - +0
     - 1
     - +0
     - +0
   * - lock_count
     - tt
     - 1
     - +0
     - 1
     - +0
     - +0
   * - lock_sign
     - ff
     - 1
     - +0
     - 1
     - +0
     - +0
   * - lock_sign
     - ss
     - 1
     - +0
     - 1
     - +0
     - +0
   * - lock_sign
     - tt
     - 1
     - +0
     - 1
     - +0
     - +0
   * - agreement
     - ff
     - 10.56 %
     - +9.44
     - 5.269 %
     - +14.7
     - +5.29
   * - agreement
     - ss
     - 5.346 %
     - +14.7
     - 9.947 %
     - +10.1
     - -4.6
   * - agreement
     - tt
     - 6.917 %
     - +13.1
     - 17.3 %
     - +2.7
     - -10.4
   * - reference_spur
     - ff
     - -59.31 dBc
     - +24.3
     - -55.33 dBc
     - +20.3
     - -3.98
   * - reference_spur
     - ss
     - -57.02 dBc
     - +22
     - -58.8 dBc
     - +23.8
     - +1.77
   * - reference_spur
     - tt
     - -61.29 dBc
     - +26.3
     - -62.85 dBc
     - +27.8
     - +1.56
   * - top_code_count
     - ff
     - 1
     - +0
     - 1
     - +0
     - +0
   * - top_code_count
     - ss
     - 1
     - +0
     - 1
     - +0
     - +0
   * - top_code_count
     - tt
     - 1
     - +0
     - 1
     - +0
     - +0
   * - restart_offset
     - ff
     - 30.3 ps
     - +220
     - 53.24 ps
     - +197
     - -22.9
   * - restart_offset
     - ss
     - 95.59 ps
     - +154
     - 134.4 ps
     - +116
     - -38.8
   * - restart_offset
     - tt
     - 31.28 ps
     - +219
     - 61.73 ps
     - +188
     - -30.4
   * - lock_time_high_typical
     - tt
     - 2.395 us
     - +2.6
     - 2.401 us
     - +2.6
     - -0.0055
   * - dac_step_min
     - tt
     - 0.6581 LSB
     - +0.158
     - 0.6895 LSB
     - +0.19
     - +0.0314
   * - dac_step_max
     - tt
     - 1.443 LSB
     - +0.0573
     - 1.312 LSB
     - +0.188
     - +0.13


The doubler
-----------

The doubler path is watched most closely, because its input is a small ripple on the
ring's common-source nodes. The oscillator bench measures it at every code, and the table
gives the least ripple and swing and the duty cycle furthest from 50 % over the 32 codes.
The adjacent-period difference is the systematic one of clk_out, with no mismatch, taken
by the driver from each run's waveforms, and the period step is the mismatch bench's row.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure
     - tt 1x
     - tt 2x
     - ss 1x
     - ss 2x
     - ff 1x
     - ff 2x
   * - bands counted
     - 16
     - 16
     - 16
     - 16
     - 16
     - 16
   * - least cs1 ripple (mV)
     - 166.8
     - 166.6
     - 92.7
     - 92.6
     - 208.2
     - 208.0
   * - least doubler swing (mV)
     - 451.5
     - 451.6
     - 215.9
     - 215.7
     - 586.3
     - 586.6
   * - converter duty, worst (%)
     - 51.19
     - 51.47
     - 51.75
     - 52.20
     - 51.29
     - 51.55
   * - clk_out duty, worst (%)
     - 52.36
     - 52.75
     - 53.36
     - 54.14
     - 52.17
     - 52.54
   * - adjacent-period difference, largest (ps)
     - 0.070
     - 0.070
     - 0.082
     - 0.085
     - 0.053
     - 0.060
   * - period step, 30 seeds (ps)
     - 4.471
     - 4.479
     -
     -
     -
     -
   * - TDC step (ps)
     - 7.25
     - 9.29
     - 9.19
     - 12.56
     - 5.40
     - 7.04
   * - restart offset (ps)
     - 31.3
     - 61.7
     - 95.6
     - 134.4
     - 30.3
     - 53.2

Findings
--------

Every row of the oscillator, model and mismatch benches holds at 2x at tt, ss and ff. The
oscillator hardly moves (under 0.005 GHz and 0.02 points of overlap), because the ring's
80 fF stage capacitors and the doubler's large devices dwarf 0.15 fF a net. At ss the
least cs1 ripple and doubler swing move by under 0.2 mV, the converter's duty cycle moves
0.5 points and clk_out's 0.8 points (to 54.1 %), and all 16 bands still count. The period
step moves from 4.471 to 4.479 ps, and the fine DAC's step bounds stay inside 0.5 to 1.5 LSB.

The time-to-digital converter is the block that the wire estimate moves. Its fitted step
grows by 28 to 37 % (7.25 to 9.29 ps at tt, 9.19 to 12.56 ps at ss and 5.40 to 7.04 ps at
ff), but most of that growth is a zero window that widens, not a slower line. The count-1
threshold is the start path's delay plus the sampler's setup less the stop path's delay,
and the start path's 2-fin inverters and the sampler's 1-fin front end are loaded mostly
by their wire, while the stop buffer drives 85 fins. The table gives the offsets at which
``python3 benches/blocks/tdc_zero.py --corner C --wire W`` first read each count on 75c9cf7 (the circuits of e6aa285)
(leading and lagging side, offsets of 0.5 to 24 ps and 60 and 90 ps). From 60 to 90 ps the
count still rises by three or four at every corner and load, so the line's own stages
change far less than the zero window.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner and load
     - Count 1 from (ps)
     - Count 2 from (ps)
     - Count at 60 and 90 ps
   * - tt, 1x
     - 8 and 8
     - 18 and 18
     - 8 and 12 (lagging 8 and 13)
   * - tt, 2x
     - 20 and 18
     - above 24
     - 5 and 9 (lagging 6 and 9)
   * - ss, 1x
     - 8 and 8
     - 24 and 22
     - 5 and 9 (lagging 6 and 9)
   * - ss, 2x
     - above 24
     - above 24
     - 3 and 6 (lagging 4 and 6)
   * - ff, 1x
     - 6 and 6
     - 14 and 14
     - 10 and 16 (lagging 11 and 16)
   * - ff, 2x
     - 14 and 14
     - 22 and 20
     - 8 and 13 (lagging 8 and 13)

A wide zero window reads every error inside it as half a step, so the loop's gain near
zero falls. The loop model with a uniform staircase settles the same at any step from 6.0
to 9.29 ps, but the whole transistor loop at tt and 2x held one fine code from 40.7 to
22.9 ps and read 19.9 and 20.6 ps at the first two of the last 16 comparisons, where the
1x run read 15.9 and 12.7 ps, so lock_typical (and lock_corners at tt) misses by 0.6 ps at
2x. The model gave 17.2 ps there, and the agreement row's margin fell from 13.1 to 2.7
points. Four resizings of the delay pair, the sampler's front end, the start path and the
stop buffer did not hold the threshold at both loads (Design failures, "TDC zero window at
doubled wire load"), and the case stands in signoff/pending. The two-run form at ss and ff
holds at 2x (18.0 and 12.7 ps), with the least margin at ss.

The restart offset at ss moves from 95.6 to 134.4 ps against a 250 ps limit. It moves
within one output period with the oscillator's phase at the release, so it changes with
any change of the loop's timing and is not a trend of the load.

Oscillator and mismatch rows on the Vgs/R reference
---------------------------------------------------

The rows above are of the circuits before the bias generator became a Vgs/R reference, the
widened core was undone, the tail DAC got its reference filter and the ring's stage
capacitance came from devices. The oscillator and mismatch benches were run again on those
circuits. 1x: ``signoff sim signoff/knitclock.toml oscillator --corner tt`` (and ``ss``,
``ff``) on bef0e21 and ``signoff sim signoff/knitclock.toml mismatch --corner tt`` on
c1f80b0. 2x: ``signoff sim signoff/knitclock.toml oscillator --corner tt,ss,ff --at
wire_scale=2 -j 3`` and ``signoff sim signoff/knitclock.toml mismatch --corner tt --at
wire_scale=2 -j 1`` on c4ef907, whose circuits and benches of these rows are those of
c1f80b0 (the ff oscillator at 1 ps largest step in both).

.. list-table::
   :header-rows: 1
   :widths: 26 8 16 16 16

   * - Row
     - Corner
     - 1x
     - 2x
     - Limit
   * - range_low
     - tt
     - 3.078 GHz
     - 3.077 GHz
     - at most 5.0 GHz
   * - range_low
     - ss
     - 3.341 GHz
     - 3.339 GHz
     - at most 5.0 GHz
   * - range_low
     - ff
     - 3.426 GHz
     - 3.425 GHz
     - at most 5.0 GHz
   * - range_high
     - tt
     - 11.074 GHz
     - 11.071 GHz
     - at least 8.0 GHz
   * - range_high
     - ss
     - 10.214 GHz
     - 10.209 GHz
     - at least 8.0 GHz
   * - range_high
     - ff
     - 13.020 GHz
     - 13.017 GHz
     - at least 8.0 GHz
   * - band_overlap
     - tt
     - 34.38 %
     - 34.37 %
     - at least 25 %
   * - band_overlap
     - ss
     - 32.64 %
     - 32.68 %
     - at least 25 %
   * - band_overlap
     - ff
     - 33.24 %
     - 33.24 %
     - at least 25 %
   * - period_step
     - tt
     - 3.786 ps
     - 3.796 ps
     - at most 5 ps (stretch 3 ps)
   * - dac_step_min
     - tt
     - 0.563 LSB
     - 0.701 LSB
     - at least 0.5 LSB
   * - dac_step_max
     - tt
     - 1.380 LSB
     - 1.301 LSB
     - at most 1.5 LSB
   * - tail_current_sigma
     - tt
     - 1.976 %
     - 1.976 %
     - at most 3 %
   * - mismatch_range_low
     - tt
     - 3.254 GHz
     - 3.253 GHz
     - at most 5.0 GHz
   * - mismatch_range_high
     - tt
     - 10.605 GHz
     - 10.603 GHz
     - at least 8.0 GHz

Every row holds at both loads. The DAC step bounds move by 0.14 LSB between the runs, more
than the wire load explains: the steps are differences of DC operating points solved at
ngspice's default relative tolerance, which is coarse against a 0.1 % step, and the 1x run
read one seed's current at band 15 fine 79 about 100 LSB off its neighbours, which the 2x
run did not (band 15 at 2x: 0.711 to 1.340 LSB). The step rows therefore carry that
uncertainty.
