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

The output frequency follows the measured band table:

f(band, fine) = f_low[band] (1 + fine/127 (f_high[band]/f_low[band] - 1))

model_oscillator.v integrates the same law piecewise between code changes and makes one event
for every rising clk_out edge, exact to 1 fs. Each run compares the phase advance of those edges
with the phase that oscillator.va integrates, cycle by cycle, and fails if they part by more
than 0.01 cycles (one fine LSB gives 0.03). This also checks the bit order of the code bridges.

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

| Model setting | From the block fits |
|---|---|
| band table | band_low_hz, band_high_hz |
| TDC step, zero window centre, settle, range | tdc_step_s, tdc_zero_offset_s, tdc_settle_s, tdc_range_steps |
| TDC sign | tdc_slope_sign (-1 swaps it) |
| release delay, reference edge to the boundary flop's restart | restart_offset_s - divider_latency_s |
| divider delay, last counted edge to divider edge | divider_latency_s + 62.5 ps |

The divider delay adds half an 8.0 GHz period because the first clk_out edge after the
release falls anywhere in one output period, so the fitted latency is the centre of that
window.

## Runs

| Function | Run |
|---|---|
| cold_start(fits, m, reference_phase) | automatic start from reset at channel m, 6.5 us; per-cycle error, lock time, calibrated and true K, KP and KI read through the register port |
| bandwidth(fits, m) | a cold start, then twelve reference phase tones of 30 ps from 1.0 to 12.5 MHz, one after another from 4.5 us, each settled for one period and measured over three; -3 dB bandwidth and peaking |
| phase_step(fits, band, fine, kp, ki, step_s, cycles, m=16) | manual preset with a phase step, per-cycle errors |
| settling_run(fits, band, fine, kp, ki, step_s, cycles, m=16) | phase_step with the PFD and TDC on transistors |
| bench_main() | the model bench |

Lock time runs from the release of rst_n to the first reference edge after which every
detector error stays within 20 ps to the end of the run, with at least 100 cycles after it. A
run that does not lock reports its own length, 6.5 us, so the row fails.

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
