# Loop model

The loop model runs the real loop logic (knitclock_logic, every file of rtl/) against behavioural
blocks whose figures come from the block benches at the same corner. It is one ngspice deck,
which knitclock/model.py writes and runs. The logic, the divider, the phase detector and TDC,
and the edges of the oscillator run in Icarus through d_cosim (top model_top). The reference
comes from an XSPICE d_source, so every reference edge is exact and no code change is raised
from inside Icarus. The band and fine codes leave Icarus through bridges and drive the
Verilog-A oscillator law (oscillator.va), which integrates the oscillator phase with ddt.

```
d_source ref --> model_top (Icarus) ----------------------------------> band, fine --> oscillator.va
                  logic <- detector <- divider <- oscillator edges                      phase (ddt)
```

## Oscillator

The output frequency follows the measured band table, with the code moved by the tail current's
error while the bias settles after enable:

f(band, fine, t) = f_low[band] (1 + (fine + ε(t) (n + fine)) / 127 (f_high[band]/f_low[band] - 1))

Here ε(t) is the tail current's error as a share of its settled value, and n is the tail current
at fine 0 in fine LSB. Every coarse and fine cell of tail_dac mirrors the one filtered gate, so the
error of the gate's current is the same share of the tail current at every code, and the fine
LSB is a fixed share of the band current. An error of ε is therefore ε (n + fine) fine LSB at any
code. Within a band the tail current is affine in fine and so is the band table, so a current
that is ε (n + fine) LSB off gives the frequency of the code moved by that amount. With a
settled bias ε is zero and the law is the band table alone.

The model bench measures ε on transistors at its own corner, in the same command, with the
start-path transient of bias_generator and tail_dac from enable. That transient gives the error
e(t) in fine LSB at one fine code, the final current and the LSB current, so that

ε(t) = e(t) I_lsb / I_final, n = I_final / I_lsb - fine

The transient is reduced to a table of a few tens of knots, each segment within 0.05 LSB plus
2 % of the error of the transient, and ε is held within ±0.5, because the band law near zero
current means nothing. Only the first part of the start window, while the logic holds the
dividers, comes near that limit. Before its first knot and after its last the table holds its
end values. The time axis starts at the release of rst_n, which is also the bias enable.

model_oscillator.v integrates the same law between code changes and knots, where the frequency is
linear in time and the phase quadratic, and makes one event for every rising clk_out edge, exact
to 1 fs. It reads the table from model_settling.txt and stops the run with an error line in the
log where that file is missing or garbled. oscillator.va reads ε from a PWL source on the same
knots. Each run compares the phase advance of the edges with the phase that oscillator.va
integrates, cycle by cycle, and fails if they part by more than 0.01 cycles (one fine LSB gives
0.03). This also checks the bit order of the code bridges. Between the deck's time points the
law's phase is taken as the quadratic that its linear frequency (control) gives, because the
settling's first segments move the frequency by about 1 GHz in 7 ns at 1 ns steps.

The edges are made in Icarus because XSPICE d_osc, driven by the oscillator law, lost a whole
cycle (two clk_out edges) one to three times in an 11 us run whenever the fine or band code
moved. A lost pair shifts the divider by two output periods and reads as a 250 ps phase step.

## Divider and detector

The logic's restart passes a register on the reference edge, as the kit flop at the boundary
does, and reaches the divider and detector a release delay later. The divider counts N = 2M
clk_out edges from the first edge after that retimed restart falls.
The detector pairs each reference edge with one divider edge as a PFD does, counts whole TDC
steps of the offset from the centre of its zero window, saturates at the range, and gives the
sign from the fitted slope. Its word and sign change a settle time after the later edge and
hold until the next pair, and only restart clears them. With a positive slope the sign also
turns slow a settle time after a reference edge that comes first, as the sign sampler reads dn on
the up edge. An edge that does not come leaves up or dn high at the capture.

| Model setting | From the block benches |
|---|---|
| band table | band_low_hz, band_high_hz |
| TDC step, zero window centre, settle, range | tdc_step_s, tdc_zero_offset_s, tdc_settle_s, tdc_range_steps |
| TDC sign | tdc_slope_sign (-1 swaps it) |
| release delay, reference edge to the boundary flop's restart | restart_offset_s - divider_latency_s |
| divider delay, last counted edge to divider edge | divider_latency_s + 62.5 ps |
| tail current settling ε(t) and n | the start-path transient from enable, at the bench's corner |

The divider delay adds half an 8.0 GHz period because the first clk_out edge after the
release falls anywhere in one output period, so the fitted latency is the centre of that
window.

## Runs

| Function | Run |
|---|---|
| cold_start(fits, m, reference_phase, settling) | automatic start from enable at channel m, 6.5 us, with the tail current's settling; per-cycle error, lock time, calibrated and true K, KP and KI read through the register port, and the tail current's error at the first band trial |
| bandwidth(fits, m, settling) | a cold start, then twelve reference phase tones of 30 ps from 1.0 to 12.5 MHz, one after another from 4.5 us, each settled for one period and measured over three; -3 dB bandwidth and peaking |
| phase_step(fits, band, fine, kp, ki, step_s, cycles, m=16) | manual preset with a phase step, per-cycle errors |
| settling_run(fits, band, fine, kp, ki, step_s, cycles, m=16) | phase_step with the PFD and TDC on transistors |
| bench_main() | the model bench |

Lock time runs from enable (the release of rst_n) to the first reference edge after which every
detector error stays within 20 ps to the end of the run, with at least 100 cycles after it. It
includes the logic's bias-ready window. A run that does not lock reports its own length, 6.5 us,
so the row fails. The bandwidth runs must lock, with 100 cycles to spare, before the tones start.

Only the cold starts and the bandwidth runs take the measured settling. phase_step and
settling_run start from preset codes with the bias settled, as the lock bench's transistor decks
do, and so does the cold start that the lock bench runs for its gains.

In settling_run the model's reference and divider edges leave Icarus through bridges and the
two kit buffers of the reference path, and drive the transistor pfd and tdc. Their word, sign,
up and dn return to the logic through bridges. Its largest step is 2 ps, as in the transistor
loop.

## Use

Build the model with `make model`, which compiles oscillator.va with OpenVAF and model_top
with Icarus. Run the model bench at one corner with

```
python3 benches/lock.py --mode model --corner tt
```

Each run writes its deck, inputs and Icarus log (model_log.txt) in its own folder under
$SIGNOFF_DIR, or build/run/CORNER without it.
