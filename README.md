# Temtrim

Temtrim is a self-calibrating programmable bias current generator on IHP SG13G2 for the analog front end of an ECG patch. A beta-multiplier master on rppd makes a 10 uA reference. At start-up, a successive-approximation search on a 6-bit resistor trim moves the master until a relaxation oscillator, which charges a MIM capacitor from a copy of the master to 0.4 V, gives its target count in a 16-cycle window of the 2 MHz clock. The calibrated master then feeds a 12-bit PMOS octave splitter, and a dual active-mirror buffer turns the splitter output into the bias voltages vbn and vbp, from 2.4 nA to 10 uA.

```
             trim[5:0]                  code[11:0] (latched)
                |                               |
 vdd --> [ master: beta multiplier ]--isplit--> [ splitter 12 b ]--out----> [ buffer n/p ]--> vbn, vbp
         [ rppd trim, start-up     ]             dump --------------------> [ dump sink  ]
                |  iosc (through a replica of the splitter input)
                v
         [ ramp, MIM ]--ramp--> [ comparator ]--trip--> discharge, osc
                ^ osc_run, osc_en                           |
  clk 2 MHz, rst_n --> [ calibration logic: SAR, window, Gray counter ] <--+
                          --> trim[5:0], osc_en, osc_run, done
```

This is a first cut. Every block is a transistor circuit and the whole channel calibrates in ngspice, but several rows of the specification are still open (see Results).

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and its Icarus bridge (ivlng), Icarus Verilog, Python 3.11 with NumPy and pytest, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the open list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Sweeps the gm/ID and delay tables into build/sizing and compiles the logic for d_cosim |
| `make channel` | Runs the whole channel at the typical corner and prints its figures with its four mismatch samples side by side (about 27 minutes, one core a run) |
| `make check` | Builds, runs the project's own tests, prints the open items, then runs `signoff run` on every configuration in signoff/ |

`.ci/run` installs what the tests use and calls `make check`.

## Blocks

| Cell | Ports | Function |
|---|---|---|
| temtrim_master | vdd vss trim0..trim5 osc_en isplit iosc ibias_n ibias_p icomp vgate | NMOS beta multiplier with K = 8 in weak inversion, cascoded so that both core devices see the same drain voltage. Binary rppd trim in the source of the wide device, each segment shorted by 2^(5-k) copies of one switch. Sources 10 uA into isplit and iosc (through a replica of one splitter unit), 5 uA into ibias_n, sinks 5 uA from ibias_p and 10 uA from icomp. |
| temtrim_splitter | vdd iin out dump vgate b0..b11 b0_n..b11_n | Bult-Geelen R-2R ladder of 51 equal PMOS units (10 um by 5 um) in one n-well with a dummy at each end. The out and dump switches are ladder units themselves. |
| temtrim_buffer | vdd vss nforce nsense pforce psense dforce dsense vbn vbp ibias_n ibias_p | n active mirror holding nforce near 0.3 V, a cascoded NMOS copy into a p active mirror holding pforce near vdd - 0.37 V, and a regulated dump sink. Each amplifier's tail follows its loop's output current. Force and sense are separate ports so that each loop can be opened. |
| temtrim_ramp | vdd vss ichg ramp trip osc run | 2.36 pF cap_cmim, level discharge while trip is high with a 0.8 ns minimum pulse, held discharged while run is low, clock output osc |
| temtrim_comparator | vdd vss inp inn out icomp | PMOS-input continuous-time comparator with a transimpedance gain stage and release hysteresis. Its output is held low when icomp is cut. |

The parent spice/temtrim_analog.spice joins the blocks with kit buffers on the trim and oscillator controls, kit inverters on the splitter switch gates, and a kit buffer on the oscillator clock. The calibration logic is rtl/temtrim_cal.sv with the code latch in rtl/temtrim_code_latch.sv. In the testbenches it runs through d_cosim with Icarus (rtl/temtrim_cosim.sv).

## Calibration sequence

The logic holds trim at 100000 and osc_en high while rst_n is low. Two clk edges synchronise the reset release, and the first window starts on the third. For bit k from 5 down to 0, the logic clears the counter, raises osc_run for 16 clk cycles, and counts rising edges of osc in a Gray counter, so that a runt pulse at the end of a window can change the count by one at most. One cycle after the window, it clears bit k if the count is above TARGET_COUNT (80), sets the next trial bit and waits 2 cycles. After bit 0 it lowers osc_en and raises done, 115 clk cycles (57.5 us at most) after reset release.

You must hold rst_n low for at least 2 us after the supply has reached its minimum of 1.08 V. The master settles to 1 % of its current within 10.1 us of the start of a 10 us supply ramp at every corner (startup testbench), and a calibration that starts before that finds the wrong first bit.

## Results

All figures are from the schematic, with estimated wire loads, with nominal devices unless stated. They come from one `signoff run signoff/temtrim.toml` of this design on a clean clone on 2026-12-23 (8 cores, 81 minutes for the whole of `.ci/run`), at the corners of the locked limits. Its full table over corners and mismatch is build/signoff/temtrim/spec/table.md after a run.

| Row | Limit | Worst figure and corner | Status |
|---|---|---|---|
| channel_typical | 9.2 to 10.8 uA | 10.13 uA at typical (code 41; 9.09 uA untrimmed) | met |
| master_trimmed (4 samples at 3 corners) | 9.2 to 10.8 uA | 9.83 to 10.25 uA, worst 10.25 uA at typical sample 2 | met |
| master_every_corner | -8 to 8 % | +5.75 % at fast_hot (least +0.39 % at slow_cold) | met |
| calibration_done | 60 us | 57.0 us at every corner (57.5 us in three samples) | met |
| supply_current | 180 uA | 103.2 uA at typical | met |
| calibration_after_ramp (own) | -8 to 8 % | +1.32 % at slow_lowres_hot | met |
| copy_drains (own) | 20 mV | 1.39 mV at fast_hot | met |
| trim_span_low | at most 8.8 uA | 8.54 uA at fast_hot | met |
| trim_span_high | at least 11.2 uA | 11.37 uA at slow_cold | met |
| trim_step | 2 % | 1.86 % at fast_highres_cold | met |
| master_startup | 15 us | 8.54 us at slow_cold | met |
| comparator_delay | 2 ns | 1.42 ns at fast_hot | met |
| oscillator_period | 80 to 120 ns | 89.8 ns at fast_hot, 111.1 ns at slow_cold | met |
| pm_n_full | 55 deg | 85.4 deg at slow_lowres_hot | met |
| pm_n_sixteenth | 55 deg | 68.5 deg at fast_hot | met |
| pm_p_full | 55 deg | 72.7 deg at fast_hot | met |
| pm_p_sixteenth | 55 deg | 63.0 deg at fast_hot | met |
| bias_settle | 3 us | 4.71 us at fast_hot, 3.90 us at slow_cold, 3.004 us at typical | open |
| tap11 to tap4 (3 sigma of 30 samples) | 10 % | 3.68 % (tap 4) at fast_hot | met |
| taps_hot (stretch) | 30 % | 31.4 % at slow_lowres_hot | printed |
| pm_n_every_code (own) | 55 deg | 36.7 deg at code 1, fast_highres_cold; no crossover at codes 1 and 2 and 39.2 deg at code 16, fast_hot | open |
| pm_p_every_code (own) | 55 deg | 24.4 deg at code 1, fast_highres_cold; 33.0 deg at code 1, fast_hot | open |
| pm_dump_every_code (own) | 55 deg | 70.9 deg at fast_hot | met |
| dump_level_sixteenth (own) | 10 mV | -5.6 mV at fast_hot | met |
| dump_level_full (own) | 10 mV | 9.3 mV at fast_hot | met |

The dead time of the oscillator is 2.43 ns at typical and 1.91 to 3.41 ns over the corners. In the channel runs with mismatch, V(out) - V(dump) at full scale after calibration reaches 33.6 mV (slow_lowres_hot sample 3); it is printed, and no row holds it.

One channel run at typical takes 1616 s on one core, timed in `make channel` on 2026-12-23, which runs the typical corner and its four mismatch samples side by side on five cores, and 1639 s when eight run side by side in sign-off, against the plan's budget of 4 minutes. A run alone on an idle machine was not timed with the present tolerances; before chgtol=1e-16 was added, one took 997 s.

## Verification

Each row of the specification has a testbench in benches/, a plain ngspice deck that writes its waveforms. benches/post.py then prints the figures, using the measurements in measure/, which have their own tests in tests/. The configuration signoff/temtrim.toml includes the locked limits and adds the project's own rows from the design review (doc/design_review.rst). Design failures met on the way are in doc/failures.rst.

The Python model, the logic's self-checking bench and its OpenROAD flow, the splitter layout and the planted faults are not built yet. They stand in signoff/pending with the rows that are not met.
