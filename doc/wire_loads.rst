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
placed in ``build/sweeps/wire2``, and ``build/sweeps/wire2.csv`` holds each row's figure
and margin with every other figure that the benches print. The logic bench has no
transistor corner and is not run.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Benches
     - Command
     - Tree and date
   * - oscillator
     - ``signoff sim signoff/knitclock.toml oscillator model lock --corner tt,ss,ff
       --at wire_scale=1,2 -j 3 --out build/sweeps/wire2``, tabulated by
       ``python3 -m knitclock.sweeps wire2 --read-only``
     - 4aeddfd, 2026-12-22
   * - model
     - ``python3 -m knitclock.sweeps wire2 --benches model -j 1``
     - 65bfa96 with the band-table fix below, 2026-12-22
   * - lock
     - ``signoff sim signoff/knitclock.toml lock --corner tt --at wire_scale=2 -j 1``
       was started and stopped before it finished, so no lock figure is given
     - 65bfa96 with the band-table fix below, 2026-12-22
   * - mismatch
     - ``signoff sim signoff/knitclock.toml mismatch --corner tt --at wire_scale=2 -j 1``
       (2x), and an interrupted sign-off run of ``.ci/run`` (1x), both with the segmented
       fine DAC, which is not in this design
     - bc59a5a (2x) and 3f4de64 (1x), 2026-12-22

The model and lock benches of 4aeddfd stop at their band table (``too many values to
unpack``), because the oscillator deck now saves nine vectors and the fit reads four.
The model runs above were made on an export of 65bfa96 in which that one line reads the
first three vectors and ignores the rest. Those benches and circuits are otherwise those
of 4aeddfd. No lock bench run finished at either load.

Rows
----

Each margin is the distance inside the limit in the row's unit, positive where the row
holds. The change is the margin at 2x less the margin at 1x. Rows that only the lock
bench gives are not listed, since it was not run.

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
     - tt
     - 3.177 GHz
     - +1.82
     - 3.176 GHz
     - +1.82
     - +0.0005
   * - range_low
     - ss
     - 4.009 GHz
     - +0.991
     - 4.008 GHz
     - +0.992
     - +0.0012
   * - range_low
     - ff
     - 3.328 GHz
     - +1.67
     - 3.329 GHz
     - +1.67
     - -0.0003
   * - range_high
     - tt
     - 11.75 GHz
     - +3.75
     - 11.75 GHz
     - +3.75
     - -0.0013
   * - range_high
     - ss
     - 12.21 GHz
     - +4.21
     - 12.21 GHz
     - +4.21
     - -0.0041
   * - range_high
     - ff
     - 13 GHz
     - +5
     - 13 GHz
     - +5
     - +0.0003
   * - band_overlap
     - tt
     - 31.82 %
     - +6.82
     - 31.83 %
     - +6.83
     - +0.01
   * - band_overlap
     - ss
     - 28.83 %
     - +3.83
     - 28.83 %
     - +3.83
     - +0
   * - band_overlap
     - ff
     - 31.94 %
     - +6.94
     - 31.95 %
     - +6.95
     - +0.01
   * - lock_time_low
     - tt
     - 2.349 us
     - +2.65
     - 2.366 us
     - +2.63
     - -0.0175
   * - lock_time_low
     - ss
     - 2.392 us
     - +2.61
     - 2.425 us
     - +2.57
     - -0.034
   * - lock_time_low
     - ff
     - 2.058 us
     - +2.94
     - 2.058 us
     - +2.94
     - -0.0005
   * - lock_time_high
     - tt
     - 2.37 us
     - +2.63
     - 2.393 us
     - +2.61
     - -0.0225
   * - lock_time_high
     - ss
     - 2.382 us
     - +2.62
     - 2.469 us
     - +2.53
     - -0.0865
   * - lock_time_high
     - ff
     - 2.135 us
     - +2.87
     - 2.148 us
     - +2.85
     - -0.014
   * - bandwidth_min
     - tt
     - 5.171 MHz
     - +1.42
     - 5.137 MHz
     - +1.39
     - -0.0334
   * - bandwidth_min
     - ss
     - 5.175 MHz
     - +1.42
     - 5.454 MHz
     - +1.7
     - +0.28
   * - bandwidth_min
     - ff
     - 5.203 MHz
     - +1.45
     - 5.079 MHz
     - +1.33
     - -0.124
   * - bandwidth_max
     - tt
     - 5.436 MHz
     - +0.814
     - 5.318 MHz
     - +0.932
     - +0.119
   * - bandwidth_max
     - ss
     - 5.229 MHz
     - +1.02
     - 5.61 MHz
     - +0.64
     - -0.38
   * - bandwidth_max
     - ff
     - 5.488 MHz
     - +0.762
     - 5.347 MHz
     - +0.903
     - +0.141
   * - peaking
     - tt
     - 0.6015 dB
     - +0.398
     - 0.453 dB
     - +0.547
     - +0.148
   * - peaking
     - ss
     - 0.43 dB
     - +0.57
     - 0.273 dB
     - +0.727
     - +0.157
   * - peaking
     - ff
     - 0.6522 dB
     - +0.348
     - 0.6583 dB
     - +0.342
     - -0.0061
   * - top_code_count
     - tt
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
     - ff
     - 1
     - +0
     - 1
     - +0
     - +0
   * - restart_offset
     - tt
     - 59.35 ps
     - +191
     - 52.07 ps
     - +198
     - +7.29
   * - restart_offset
     - ss
     - 2.624 ps
     - +247
     - 137.8 ps
     - +112
     - -135
   * - restart_offset
     - ff
     - 43.6 ps
     - +206
     - 32.94 ps
     - +217
     - +10.7
   * - lock_time_high_typical
     - tt
     - 2.37 us
     - +2.63
     - 2.393 us
     - +2.61
     - -0.0225

The doubler
-----------

The doubler path is watched most closely, because its input is a small ripple on the
ring's common-source nodes. The oscillator bench measures it at every code, and the table
gives the least ripple and swing and the duty cycle furthest from 50 % over the 32 codes.
The adjacent-period difference is the systematic one of clk_out, with no mismatch, taken
by the driver from each run's waveforms. The oscillator and model runs on this page were
made before the segmented fine DAC, with the binary one.

The mismatch bench, which gives the period-step row, was run at 2x only with a
segmented fine DAC that is not part of this design (signoff/pending). It read a period
step of 4.656 ps at 2x against 4.650 ps at 1x with that DAC, so the doubled load leaves the
row where it was, but the binary fine DAC of this design was not run at 2x.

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
     - 167.3
     - 167.2
     - 93.5
     - 93.4
     - 208.6
     - 208.4
   * - least doubler swing (mV)
     - 455.7
     - 455.8
     - 219.3
     - 219.2
     - 589.8
     - 590.1
   * - converter duty, worst (%)
     - 51.21
     - 51.50
     - 51.79
     - 52.26
     - 51.31
     - 51.58
   * - clk_out duty, worst (%)
     - 52.43
     - 52.84
     - 53.52
     - 54.38
     - 52.22
     - 52.60
   * - adjacent-period difference, largest (ps)
     - 0.027
     - 0.028
     - 0.011
     - 0.012
     - 0.027
     - 0.017
   * - TDC step (ps)
     - 7.25
     - 9.29
     - 9.19
     - 12.56
     - 5.40
     - 7.03
   * - restart offset (ps)
     - 59.4
     - 52.1
     - 2.6
     - 137.8
     - 43.6
     - 32.9

Findings
--------

Every row of the oscillator and model benches holds at 2x at tt, ss and ff, so nothing
was mended. The oscillator hardly moves (under 0.01 GHz and 0.02 points of overlap),
because the ring's 80 fF stage capacitors and the doubler's large devices dwarf
0.15 fF a net. At ss the least cs1 ripple and doubler swing move by under 0.2 mV, the
converter's duty cycle moves 0.5 points and clk_out's 0.9 points (to 54.4 %), and all
16 bands still count.

The time-to-digital converter is the block that the wire estimate moves, because its
delay inverters are loaded mostly by their wire load. Its step grows by 28 to 37 %
(7.25 to 9.29 ps at tt, 9.19 to 12.56 ps at ss and 5.40 to 7.03 ps at ff), which takes
tt and ss above the 5 to 8 ps of the loop budget. The calibration absorbs the change, so
bandwidth and peaking stay inside their rows. The largest loss of margin is the restart
offset at ss, which moves from 2.6 to 137.8 ps against a 250 ps limit, and the next is
the greatest bandwidth at ss, whose margin falls from 1.02 to 0.64 MHz.
