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
  clk 2 MHz, rst_n,
  cal_start ---------> [ calibration logic: SAR, window, Gray counter ] <--+
                          --> trim[5:0], osc_en, osc_run, chop, done
```

Every block is a transistor circuit, the whole channel calibrates in ngspice at every corner of the specification, and the splitter is drawn, checked with DRC and LVS, and simulated from its extraction in every testbench. The logic, with its serial interface and fail flag, has a self-checking bench around the model, an Icarus reset test and the kit's OpenROAD flow. Several rows are still open (see Results and signoff/pending): a channel run still takes several times the timepoints budgeted, so the whole sign-off takes about three times its CPU budget, and a few buffer rows are missed at some corners or codes. The user guide is doc/datasheet.rst.

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and its Icarus bridge (ivlng), Icarus Verilog, KLayout with its Python module (the kit's PCell for the splitter unit and the kit's DRC deck), Magic and netgen (the LVS of the drawn splitter), OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys and OpenROAD (the logic's flow), Python 3.11 with NumPy 2.0 or later, gdstk and pytest (matplotlib for `make plots` alone), and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the open list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Sweeps the gm/ID and delay tables into build/sizing, compiles the logic for d_cosim and draws the splitter into build/gds/temtrim_splitter.gds (`make layout` alone) |
| `make plot` | Redraws doc/splitter_layout.png from the drawn splitter |
| `make plots` | Runs the trim bench at every corner and the channel, settle and taps benches at typical, then redraws the datasheet's curves in doc/ with doc/plots.py; not part of CI |
| `make channel` | Runs the whole channel at the typical corner and prints its figures with its four mismatch samples side by side |
| `make crossings` | Runs each block's shortest testbenches at the crossings that the specification's ranges allow and writes doc/crossings.md, misses too; not part of CI |
| `make check` | Builds, runs the project's own tests, prints the open items, then runs `signoff run` on every configuration in signoff/, and fails when there is none |

`.ci/run` installs what it uses (apt and pip packages), stops when `PDK_ROOT` is not set, and calls `make check`.

## Blocks

| Cell | Ports | Function |
|---|---|---|
| temtrim_master | vdd vss trim0..trim5 osc_en isplit iosc ibias_n ibias_p icomp vgate | NMOS beta multiplier with K = 8 in weak inversion, cascoded so that both core devices see the same drain voltage. Binary rppd trim in the source of the wide device, each segment shorted by 2^(5-k) copies of one switch. Sources 10 uA into isplit and iosc (through a replica of one splitter unit), 5 uA into ibias_n, sinks 5 uA from ibias_p and 10 uA from icomp. |
| temtrim_splitter | vdd iin out dump vgate b0..b11 b0_n..b11_n | Bult-Geelen R-2R ladder of 51 equal PMOS units (10 um by 5 um) in one n-well with a dummy at each end. The out and dump switches are ladder units themselves. Drawn by layout/splitter.py in common-centroid order with a guard ring and the n-well tie, 329.68 um by 33.80 um, 11143 um2 (signoff's lvs figure); picture in doc/splitter_layout.png. |
| temtrim_buffer | vdd vss nforce nsense pforce psense dforce dsense vbn vbp ibias_n ibias_p nout pout dout dgate | n active mirror holding nforce at the force level nref, a diode of the force device's length at a defined 2 uA, whose threshold follows the force device's (about 0.28 V at fast_hot, 0.33 V at typical and 0.38 V at slow_cold), a cascoded NMOS copy into a p active mirror holding pforce near vdd - 0.37 V, and a regulated dump sink at the same level. Each amplifier is symmetric, with a capacitor from its force node into the reference-side diode and degenerated mirrors that return a multiple of that current to the line, which falls as the code rises (n loop 7.0 at 1/16 and 5.2 at full scale at typical), a tail that follows the loop's output current, and a slew boost on PMOS gates. Each amplifier drives a port of its own (nout, pout, dout), which the parent joins to its line (vbn, vbp, dgate), so that a testbench can break the loop where every path passes. |
| temtrim_ramp | vdd vss ramp trip osc run | 2.36 pF cap_cmim charged on the ramp node itself, discharged while trip is high and for two slow gate delays after it (a stretch with no memory), held discharged while run is low, a half-size dummy switch against charge injection, clock output osc |
| temtrim_logic | clk rst_n cal_start osc latch sclk sdi trim[5:0] osc_en osc_run chop done cal_fail word[11:0] sdo code[11:0] | Calibration search, serial shift register and code latch (rtl/). rst_n resets all three, and cal_start reruns the search alone. The code latch holds while latch is high or a search runs. |
| temtrim_comparator | vdd vss inp inn out icomp chop osc_en | PMOS-input continuous-time comparator with diode loads, weak cross-coupling and a transimpedance gain stage, without hysteresis. chop swaps the input pair's gates and, with transmission gates, the copies and the PMOS mirror as pairs, so that the side carrying the ramp always feeds the mirror's diode and every stage switches the same way in both states. out is held low for about 3 ns after each chop edge while the loads swap. osc_en low powers every stage down with each node at a rail, and holds out low. |

The parent spice/temtrim_analog.spice joins the blocks with kit buffers on the trim and oscillator controls, kit inverters on the splitter switch gates, and a kit buffer on the oscillator clock. The splitter's wire loads come from its extraction; the other blocks carry estimated wire loads. The logic (rtl/temtrim_logic.sv) joins the calibration (rtl/temtrim_cal.sv), the serial shift register (rtl/temtrim_serial.sv) and the code latch (rtl/temtrim_code_latch.sv). In the channel testbenches it runs through d_cosim with Icarus (rtl/temtrim_cosim.sv), whose output vector leaves out the shift register's word (doc/failures.rst).

## Calibration sequence

The logic holds trim at 100000 and osc_en high while rst_n is low. Two clk edges synchronise the reset release, and the first window starts on the third. For bit k from 5 down to 0, the logic clears the counter, raises osc_run for 16 clk cycles, and counts rising edges of osc in a Gray counter, so that a runt pulse at the end of a window can change the count by one at most. One cycle after the window, it clears bit k if the count is above TARGET_COUNT (80), sets the next trial bit and waits 2 cycles. After bit 0 it lowers osc_en and raises done, 115 clk cycles (57.5 us at most) after reset release.

cal_fail rises with done when any window counted zero, or when the search ends at 000000 or 111111 with the final code's own count more than 2 from TARGET_COUNT. The last trial of a search that ends at 000000 ran at 000001. One trim step moves the count by less than 2, so a count there of at most TARGET_COUNT + 2 or at least TARGET_COUNT + 5 decides the flag. After TARGET_COUNT + 3 or + 4, the logic runs one more window at 000000 after 2 settle cycles and judges its count; done then rises 134 clk cycles (67.0 us) after reset release instead of 115.

A rising edge of cal_start after done reruns the search without touching the shift register or the code latch. cal_start passes two clk flip-flops, and on the third clk edge after it rises the logic lowers done and cal_fail, sets trim to 100000 and raises osc_en. The first window starts 6 clk cycles (3 us) later, as long after osc_en rises as in the channel testbench's first search after power-on, to let the comparator power up and the master settle at the reset trim. Only the logic bench runs a recalibration. done rises 121 clk cycles (60.5 us at most) after cal_start rises. An edge during a search is ignored, so that done always ends one whole search, and a cal_start held high through reset starts nothing. The code latch holds its code while done is low and takes the word when done rises, if latch is low, because a step of the splitter's load during a window moves the oscillator's copy on the shared gate line.

chop swaps the comparator's inputs and output polarity. It is low at the start of each window and rises at the first osc edge after 8 clk cycles of the window, while the ramp is discharged, so that the comparator's offset enters the two halves of the count with opposite signs. It falls with osc_run.

You must hold rst_n low for at least 2 us after the supply has reached its minimum of 1.08 V. The master settles to 1 % of its current within 10.1 us of the start of a 10 us supply ramp at every corner (startup testbench), and a calibration that starts before that finds the wrong first bit.

## Bias outputs and the drain condition

vbn and vbp are gate lines: a user copy of the output current is an NMOS on vbn or a PMOS on vbp of the force devices' size and length (the n force device is 6 um by 8 um, the p force device 36 um by 4 um in four fingers). A copy matches the splitter output within 1.5 % only when its drain sits at the force level. For the n copy that is the voltage of out, nref within the n loop's offset, 0.27 to 0.40 V over the corners and samples of the copy testbench; for the p copy it is 0.31 to 0.49 V below vdd. The copy testbench reads both copies at full scale with their drains at 0.3, 0.6 and 0.9 V (the p drain that far below vdd) and at the force level. The n copy reads -2.3 to +2.1 % at 0.3 V, +2.4 to +7.0 % at 0.6 V and +5.6 to +10.15 % at 0.9 V, against -0.6 to +0.9 % at the force level; the p copy reads -1.1 to +2.2 %, +0.3 to +3.6 % and +1.1 to +4.2 %, against -0.1 to +2.3 % at the force level (20 runs: five corners, four mismatch samples each, extracted splitter; signoff sim of the copy bench, 2026-12-26). A user who can't hold the copy's drain near the force level should cascode it.

Load each of vbn and vbp with 10 pF to vss: the phase margins and settling times below are for that load. The least load that kept both loops stable in scratch runs of the pm testbench (typical, slow_cold, fast_hot, slow_lowres_hot and fast_highres_cold) is 1 pF on each line, where the p loop keeps 12.7 deg at full scale at fast_hot and a 100 nA step into pforce overshoots by 51 % before it dies out. With 0.5 pF the p loop has -0.5 deg at full scale at fast_hot, so the line is not stable there.

## Results

The figures below come from the clean-clone run of commit 6ac5a30 (2026-12-26; one `.ci/run` with an empty HOME on 8 cores, the lock files beside the clone so that the lock check ran), which ended SIGNOFF PASS for the splitter and SIGNOFF OPEN for the channel, with every failure on signoff/pending and the four planted faults of the channel configuration caught. In the channel configuration every block is simulated from its schematic with estimated wire loads, except the splitter, which is simulated from its extracted layout in every testbench. Figures are with nominal devices unless a row names mismatch samples. The model's rows come from the model fed with schematic block runs. The full table over corners and mismatch is build/signoff/temtrim/spec/table.md after a run.

| Row | Limit | Worst figure and corner | Status |
|---|---|---|---|
| channel_typical | 9.2 to 10.8 uA | 10.20 uA at typical (code 42; 9.03 uA untrimmed) | met |
| master_trimmed (4 samples at 3 corners) | 9.2 to 10.8 uA | 10.34 uA at slow_lowres_hot sample 2; 10.08 to 10.34 uA over the 12 runs | met |
| master_every_corner | -8 to 8 % | +4.27 % at fast_hot (least +1.85 %) | met |
| calibration_done | 60 us | 57.0 us at every corner and sample | met |
| supply_current | 180 uA | 164.2 uA at typical | met |
| trim_span_low | at most 8.8 uA | 8.54 uA at fast_hot | met |
| trim_span_high | at least 11.2 uA | 11.37 uA at slow_cold | met |
| trim_step | 2 % | 1.86 % at fast_highres_cold | met |
| master_startup | 15 us | 8.54 us at slow_cold | met |
| startup_final_match (own, codes 100000 and 000000) | -1 to 1 % | +0.0003 % at fast_hot | met |
| startup_kick_release (own, codes 100000 and 000000) | 10 nA | 0.0035 nA at fast_hot | met |
| comparator_delay | 2 ns | 1.98 ns at fast_hot (the worse chop state; comparator biased from a calibrated master) | met |
| oscillator_period | 80 to 120 ns | 92.3 ns at fast_hot, 113.5 ns at slow_cold (mean of the two chop states; ramp fed through a copy of the master's enable switch) | met |
| pm_n_full | 55 deg | 59.7 deg at slow_lowres_hot | met |
| pm_n_sixteenth | 55 deg | 57.8 deg at fast_highres_cold | met |
| pm_p_full | 55 deg | 60.7 deg at fast_hot | met |
| pm_p_sixteenth | 55 deg | 66.3 deg at fast_hot | met |
| bias_settle | 3 us | 2.06 us at typical (vbp) | met |
| tap11 to tap4 (3 sigma of 30 samples) | 10 % | 7.24 % (tap 4) at fast_hot | met |
| tap11_tight to tap4_tight (stretch) | 5 % | 7.24 % (tap 4) at fast_hot; the others 4.05 % or less | printed |
| taps_hot (stretch) | 30 % | 94.5 % at fast_hot | printed |
| splitter_taps (drawn splitter alone, fixed 10 uA) | 10 % | +2.35 % at fast_hot | met |
| calibration_after_ramp (own) | -8 to 8 % | +2.77 % at slow_lowres_hot | met |
| copy_drains (own) | 20 mV | 1.23 mV at fast_hot | met |
| trim_monotonic (own) | at least 0.1 % | 0.83 % at slow_lowres_hot | met |
| bias_settle_down (own) | 3 us | 3.42 us at slow_cold (vbp); 2.55 to 2.86 us at the other corners | open |
| settle_overshoot_up (own) | 25 % | 67.3 % at fast_hot (p copy); 51.0 % or more at every corner | open |
| settle_overshoot_down (own) | 25 % | 87.5 % at typical (n copy); 73.2 % or more at every corner | open |
| pm_n_every_code (own) | 55 deg | 54.3 deg at code 128, fast_highres_cold; 56.4 deg or more at the other corners | open |
| pm_p_every_code (own) | 55 deg | 60.7 deg at full scale, fast_hot | met |
| pm_codes_reachable (own) | 0 codes | 3 codes (1, 2 and 4) at fast_hot | open |
| pm_dump_every_code (own) | 55 deg | 69.8 deg at fast_hot | met |
| dump_level_sixteenth (own) | 10 mV | -6.95 mV at fast_hot | met |
| dump_level_full (own) | 10 mV | -2.28 mV at fast_highres_cold | met |
| copy_at_force_n (own, 4 samples at 5 corners) | 1.5 % | 0.95 % at fast_highres_cold sample 4 | met |
| copy_at_force_p (own, 4 samples at 5 corners) | 1.5 % | 2.34 % at fast_hot sample 4; 3 of 20 runs outside | open |
| comparator_offset (own, 3 sigma of 30 samples, mean of the chop states) | 6 mV | -5.27 mV at slow_cold, 3.34 mV at fast_hot; each state alone about 9 mV sigma | met |
| logic_bench | 0 failures | 0 of 1986 checks | met |
| logic_reset | 0 unknown outputs | 0 | met |
| flow_setup_slow, flow_setup_fast | 0 ns | 1.108 ns, 1.496 ns (routed logic; worst path chop against the osc clock) | met |
| flow_hold_slow, flow_hold_fast | 0 ns | 0.423 ns, 0.179 ns (routed logic) | met |
| flow_routed | 0 violations | 0 (routed logic) | met |
| model_trim_step (own) | 2 % | 1.86 % at fast_highres_cold (model's law on the schematic's trim sweep) | met |
| model_agreement | -2 to 2 % | -0.149 % at slow_lowres_hot; -0.067 to +0.006 % at the other corners (see below) | met |
| channel_timepoints (own) | 120,000 | 109,358 at typical | met |
| comparator_idle (own, 4 samples at 5 corners) | 0.5 uA | no value at fast_hot sample 3 (run stopped); 0.034 uA at typical with nominal devices (signoff sim) | open |
| stress_trips (own, 4 samples at 5 corners) | at least 101 | no value at fast_hot sample 3 (run stopped) | open |
| model_calibrated_error (own, 3 sigma of 30 samples) | -8 to 8 % | +5.58 % at fast_hot (least -0.87 %; model fed with each sample's schematic trim, oscillator in both chop states and bias-gain runs) | met |

The planted faults are caught: trim_segment_units by trim_step (3.62 % at fast_highres_cold), trim_segment_units_model by model_trim_step, sar_decision by logic_bench (195 failures), chop_stuck by logic_bench (290 failures), splitter_unit_length by splitter_taps (22.5 %), and splitter_layout_connection by LVS. The comparator bench biases the comparator from a calibrated master, and the oscillator bench feeds its ramp through a copy of the master's enable switch with the channel's wire estimates (doc/failures.rst). The blanking after each chop edge lengthens the one discharge where chop changes. The channel prints V(out) - V(dump) at full scale after calibration: up to 103 mV at slow_cold with nominal devices, where dump carries only the ladder's terminating unit; no row holds it. The crossings outside the sign-off corners (`make crossings`, doc/crossings.md, 2026-12-26) meet every phase-margin and dump-level row, the n loop at full scale with 56.5 deg at slow_lowres_cold at worst, and miss comparator_delay at fast_hot_low_supply (2.19 ns, listed in signoff/pending).

### Model against the channel

The model bench fits the model from the corner's trim sweep, oscillator runs and bias gain deck alone, then runs the channel deck at the same corner. error_pct is the model's calibrated current against the channel's, at the user copy on vbn. The counts are the rising osc edges in each of the six windows, the model's at its own trial codes and the channel's while osc_run is high. Both searches tried the same codes at every corner. The figures come from the clean-clone run of commit 6ac5a30 (2026-12-26, nominal devices, extracted splitter).

| Corner | Model code | Channel code | Model current | Channel current | error_pct | Counts in windows 1 to 6, model and channel |
|---|---|---|---|---|---|---|
| typical | 42 | 42 | 10.204 uA | 10.204 uA | +0.001 % | 71 87 78 82 80 81 |
| fast_hot | 10 | 10 | 9.383 uA | 9.384 uA | -0.009 % | 100 85 79 82 80 81 |
| slow_cold | 63 | 63 | 11.196 uA | 11.203 uA | -0.067 % | 53 64 72 77 79 80 |
| slow_lowres_hot | 26 | 26 | 10.260 uA | 10.276 uA | -0.149 % | 85 73 79 82 80 81 |
| fast_highres_cold | 53 | 53 | 10.209 uA | 10.208 uA | +0.006 % | 61 75 84 79 82 80 |

At every corner one window counts exactly TARGET_COUNT (80), the fifth or the sixth, so one more edge there would end the search one code lower. Before the oscillator bench fed its ramp through the master's switch, the model counted one edge more than the channel in every window and ended at code 41 (-1.28 %) and 8 (-1.81 %) (doc/failures.rst).

## The drawn splitter

layout/splitter.py draws the ladder with gdstk, and layout/unit_device.py draws the unit device from the kit's PCell through the klayout module. `signoff run signoff/splitter.toml` checks it with the kit's KLayout DRC deck (density and antenna rules not run) and with signoff's Magic extraction and netgen LVS; it passed both in the sign-off run. The splitter is 329.68 um by 33.80 um, 11143 um2 (signoff's lvs figure), with 1214 fF of extracted wiring capacitance. doc/splitter_layout.png is drawn from it by `make plot`.

## Simulation cost

The whole of `.ci/run` on commit 6ac5a30 (clean clone, empty HOME, 8 cores, 2026-12-26) took 79.3 minutes and 625.1 CPU-minutes (37,317 s user and 189 s system, /usr/bin/time), against the 200 CPU-minutes budgeted; it would take about 5 hours on a 2-core machine. It ended SIGNOFF OPEN. One of the 20 stress runs (fast_hot sample 3) still stops with 'timestep too small' at 16.54 us, so the rows comparator_idle and stress_trips have no value there and stand in signoff/pending.

Each bench's share, from the elapsed time of each run folder (first file to last, one core each) in that run's build folder:

| Bench | Runs | Minutes | Share |
|---|---|---|---|
| channel | 17 | 309.8 | 49.6 % |
| model_mc | 90 | 95.1 | 15.2 % |
| model (block runs and the channel deck at each corner) | 5 | 91.1 | 14.6 % |
| stress | 20 | 48.6 | 7.8 % |
| taps | 95 | 28.9 | 4.6 % |
| channel_ramp | 1 | 18.2 | 2.9 % |
| offset | 90 | 8.7 | 1.4 % |
| all others | | 24.7 | 4.0 % |

A channel run at typical takes 109,358 timepoints (printed as channel.timepoints, own row channel_timepoints at 120,000), 6 more than before the force level's change, against 140,337 before the comparator was powered down and chopped and against the 30,000 budgeted. `python3 -m measure.timepoints FILE` sorts a channel record's timepoints by kind of event. For the typical run of the sign-off (480 trips, done at 59.0 us):

| Kind of event | Timepoints | Share |
|---|---|---|
| trips (within 5 ns of an osc edge) | 82,798 | 75.7 % |
| clk edges outside the windows (within 20 ns) | 2,914 | 2.7 % |
| windows, between trips | 20,127 | 18.4 % |
| between windows | 1,871 | 1.7 % |
| after done | 1,648 | 1.5 % |

Inside a window a microsecond takes about 1,800 to 2,450 timepoints, between windows 370 to 590, and after done 322, where it took about 11,000 while the unpowered comparator oscillated. Each trip takes about 170 timepoints. The channel decks run at reltol=1e-4 with chgtol=3e-15: at the kit's default tolerances every comparator tried stopped with 'timestep too small' at some trips, because one iterate that is not a number ends the run (doc/failures.rst). Both the budget and the CPU time stand in signoff/pending.

A fourth attempt (scratch runs, 2026-12-25; doc/failures.rst) found the stops at the default tolerances repeatable: the failing step spans the comparator's decision after steps of 1 to 5 ns on the ramp, and a 1 ns step limit ran eight stopped decks through, at about 100 more steps on each ramp. At the channel decks' tolerances a period costs about 210 timepoints on the stress deck at typical, and still 130 with a behavioural comparator, so no single part of the oscillator holds most of it. The bench's clk edges cost about 40 timepoints each; a digital clock source and a sine through the logic's input bridge each saved about 8 % (101,699 timepoints for a channel run at typical with the sine), but with both the logic's simulator refused a clk event that a rejected analog step had moved back in time, in 13 of 18 channel runs of one clean-clone run and in one run of the next, which was ended once nine others had finished, so the pulse clock through a kit buffer stays.

## Verification

Each row of the specification has a testbench in benches/, a plain ngspice deck that writes its waveforms. benches/post.py then prints the figures, using the measurements in measure/, which have their own tests in tests/: known answers, worst cases in both orders, and garbled or missing inputs that must fail. The configuration signoff/temtrim.toml includes the specification's limits and adds the project's own rows from the design review (doc/design_review.rst); signoff/splitter.toml does the same for the drawn splitter. The planted faults are patches under tests/faults/ that signoff applies to a copy of the project. Design failures met on the way are in doc/failures.rst.

The logic bench (tb/run.py) builds its corner table from the model (model/tb_corners.py, from the block figures in model/block_figures.csv, which model/collect.py wrote from a signoff sim run) and runs tb/temtrim_logic_tb.sv and the reset test tb/temtrim_reset_tb.sv in Icarus. The flow bench (flow/run.py) runs the kit's stock OpenROAD flow on the logic with flow/config.mk and times the routed design at the slow and fast Liberty corners with flow/sta.tcl. The planted faults sar_decision (logic bench) and trim_segment_units_model (model_trim) come with them. The model's Monte Carlo (model_mc, model/mc.py) runs the trim sweep, the oscillator testbench at 9 and 11 uA in both chop states and the bias-gain deck (benches/bias_gain.sp) on each mismatch sample's netlist, fits the model with one comparator offset for each chop state, reads the copy match at the calibrated code and prints the error of the user copy on vbn; 30 samples at typical, slow_cold and fast_hot take about 58 CPU-minutes (39 s a sample). The stress bench (benches/stress.sp) runs the ramp and comparator fed by the master for 20 us with chop toggled every 16 osc edges, at the channel decks' tolerances, at every corner with four mismatch samples, and prints the trips, the timepoints and the comparator's and ramp's supply after osc_en falls. model_drift (model/drift.py) finds the model's code from the trim and oscillator runs at 27 C and reads the trim sweep at that code at 0 and 70 C. The noise bench (benches/noise.sp, measure/noise.py) calibrates the master, sets full scale and runs .noise on a user copy's current on vbn; its figures are an estimate, since ngspice's transient devices are silent. No row holds these two benches' figures; the datasheet quotes them with their runs. The model bench (model/agreement.py) runs the same three kinds of block deck on the corner's netlist, fits the model from them alone, and then runs the channel deck (benches/channel.sp with benches/channel.inc, read when it runs, with the channel bench's tolerances, stop time and logic) in its own folder. It prints error_pct, both codes and each window's counts and margins. The channel's counts must give the decisions that its logic took, or the run fails. A run costs about as much as a channel run.
