Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through the plan by hand and reported the faults DR1 to DR9, each with its failing case. A second reading of the plan and the specification added DR10 to DR14, which were then run on the first-cut circuits. The faults DR15 to DR28 were found in the first cut from its sign-off figures, from scratch runs of measure/ on made-up inputs and from the kit's mismatch files. DR29 to DR35 came with the model, the rest of the logic and its flow, from the logic bench, the flow and scratch runs of the channel deck, DR36 and DR37 from the model's mismatch bench, and DR38 from its drift bench. R8 to R14 came from a later reading of the whole design and from runs on a clean clone: the offset bench, model_mc, the settle bench, twelve channel samples at typical and short decks of the ramp and comparator. The table gives each fault's severity, the fix that the design carries, the test or run that covers it, and where it stands.

Unless a status says otherwise, its figures come from the sign-off run of 2026-12-24: one `.ci/run` on a clean clone, which ran `signoff run signoff/temtrim.toml` on the schematic of every block but the splitter, which is simulated from its extracted layout, and `signoff run signoff/splitter.toml` on the drawn splitter alone. Figures are with nominal devices unless a status names mismatch samples. Figures that name scratch runs were read once from decks that were not kept.

Severity is one of: blocks (a row of the specification fails), risks (a row of the specification or the main function can fail at some corner), or unjudged (no row covered the case).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR1
     - Switch on-resistance of up to a fifth of a segment made the carry from 001111 to 010000 a 2.1 to 2.7 % step.
     - blocks
     - Core in weak inversion (inversion coefficient 0.2 at the reset code). Each switch is 2^(5-k) copies of one device, so its on-resistance is a fixed fraction (0.075 at typical) of its own segment.
     - trim testbench, row trim_step
     - Met at every corner, worst 1.86 % at fast_highres_cold. The plan's 1.6 % was not reached because the untrimmed spread is wider than planned (1.62 between fast_hot and slow_cold), which needs a span of 2.15. The least step is 0.83 % or more at every corner (own row trim_monotonic, DR16).
   * - DR2
     - The oscillator copy drained into the ramp and the splitter copy into the splitter input, so the copies differed by 2.8 to 3.4 %.
     - risks
     - iosc leaves through a replica of one splitter unit (10 um by 5 um, gate on vgate), and the copies are 4 um long, side by side.
     - channel testbench prints both drains, row copy_drains
     - Met. 1.33 mV at worst over the corners (fast_hot), and at most 1.56 mV over the mismatch samples (slow_lowres_hot sample 3).
   * - DR3
     - A free-running oscillator has an arbitrary phase at each window, so the last decision is a coin toss.
     - risks
     - The ramp is held discharged while osc_run is low, so each window starts from a discharged ramp.
     - comparator testbench starts from run rising; channel testbench
     - In the circuit. The model that must reproduce the count is not built yet.
   * - DR4
     - A ramp that charged past 0.4 V before the comparator was biased parked at the supply with an edge-triggered one-shot.
     - risks
     - Discharge conducts while trip is high, the one-shot only sets a minimum width, and the comparator output is held low without bias.
     - channel testbench at every corner (master_every_corner)
     - In the circuit: the ramp cell now stretches the trip without memory, and discharge follows trip. A scratch run of the first cut with the ramp at the supply started within 12 ns of the bias arriving; it was not repeated on the present ramp cell. Every channel run of the sign-off calibrates (master_every_corner).
   * - DR5
     - Nothing held dump at the level of out, so the taps testbench measured a condition the channel never has.
     - risks
     - A regulated sink in the buffer holds dump at the n mirror's reference.
     - taps testbench, rows dump_level_sixteenth and dump_level_full
     - Met with nominal devices: -9.71 mV at 1/16 (fast_hot) and 7.26 mV at full scale (slow_cold) (taps testbench, extracted splitter). At the crossing fast_highres_hot the 1/16 level reads -10.27 mV (make crossings, doc/crossings.md), listed as open. The channel runs print out - dump at full scale after calibration, up to 103 mV at slow_cold with nominal devices, where dump carries only the ladder's terminating unit; no row holds it.
   * - DR6
     - A dead time of 5 ns drifting by 2.0 to 2.5 ns over corners broke the error budget.
     - risks
     - Dead time under 2.8 ns at typical.
     - oscillator testbench prints dead_ns
     - Met. 2.30 ns at typical, 1.85 to 3.24 ns over corners (oscillator testbench).
   * - DR7
     - At slow_cold the period could reach 119 to 122 ns against 120 ns.
     - risks
     - 2.36 pF capacitor for a typical period of 100 ns with dead time and parasitics.
     - oscillator testbench, row oscillator_period
     - Met. 89.7 ns at fast_hot to 111.0 ns at slow_cold (oscillator testbench).
   * - DR8
     - The calibrated-current budget summed to 8.0 to 8.35 % against 8 %.
     - risks
     - Trim residual and count quantisation taken as one interval centred on the target, and the fixes of DR2 and DR6.
     - model testbench (row model_agreement)
     - The transistor rows are met: master_trimmed 9.50 to 10.35 uA over 12 runs (4 samples at 3 corners), master_every_corner at most +4.03 % (fast_hot). The model is not built, so model_agreement is open. The comparator's random offset is 35.5 mV at 3 sigma of 30 samples (own row comparator_offset, DR20), far above its budget line.
   * - DR9
     - Sign-off time was over the CI limit at 5 minutes a channel run.
     - risks
     - Channel testbench from its operating point at full supply, reset released at 2 us.
     - one channel run timed
     - Missed; see DR19 for the present cost.
   * - DR10
     - With fixed amplifier bias and the 10 pF pole dominant, the buffer loops lose margin at codes below 1/16, which no row of the specification covers.
     - risks
     - Amplifier tails that follow the output current, and a force-to-gate capacitor that sets the crossover.
     - pm_codes testbench, rows pm_n_every_code, pm_p_every_code and pm_dump_every_code
     - Partly met; see DR22. pm_p_every_code and pm_dump_every_code are met; pm_n_every_code and pm_codes_reachable are open.
   * - DR11
     - Reset released at the end of the supply ramp starts the first window before the master has settled, and bit 5 is decided on a low current.
     - risks
     - rst_n must stay low for 2 us after the supply reaches 1.08 V (the master settles to 1 % within 10.1 us of the start of a 10 us ramp).
     - startup testbench prints settle_us; channel_ramp testbench, row calibration_after_ramp
     - Met. With the 2 us rule, the calibration from the ramp at slow_lowres_hot ends at +0.81 % (row calibration_after_ramp).
   * - DR12
     - osc_run falls asynchronously to osc, and a runt pulse could update only some bits of a binary counter (0111111 read as 1111111).
     - risks
     - Gray counter clocked by osc, so a runt pulse changes the count by one at most. The count is read one clk cycle after the window.
     - calibration search test in Icarus
     - In the logic. d_cosim can't show a runt pulse, so no run covers it.
   * - DR13
     - The settling figure could pass on vbn while vbp misses 3 us.
     - risks
     - The settle testbench loads both outputs with 10 pF and reports the later of the two settling times.
     - settle testbench, row bias_settle
     - bias_settle met: 2.06 us at worst (typical, vbp later than vbn by 0.83 us). The downward step misses at slow_cold, 3.42 us (the p copy); see R14. Settle bench, signoff sim at five corners, 2026-12-26, extracted splitter.
   * - DR14
     - The dump sink's loop could not be opened, so its stability was never shown.
     - risks
     - The dump amplifier's output (dout) and the dump force device's gate line (dgate) are ports of the buffer, joined in the parent, so that the pm_codes testbench can break the loop there. This changes the plan's buffer ports.
     - pm_codes testbench, row pm_dump_every_code
     - Met. 69.8 deg at full scale at fast_hot is the least over code 0, every octave code and every corner (signoff sim of the pm_codes bench, 2026-12-26).
   * - DR15
     - `waves.phase_margin` took any return ratio. With its sign swapped (positive feedback) a made-up loop read 231.9 deg instead of 51.9 deg, and the 55 deg rows passed.
     - risks
     - The measurement refuses a return ratio that is not positive real at the lowest frequency (phase within 10 deg of zero) and takes the least margin over all crossings.
     - tests/test_waves.py: test_phase_margin_refuses_positive_feedback, test_phase_margin_refuses_a_sweep_that_starts_past_the_pole, test_phase_margin_worst_crossing_in_both_orders
     - Repaired. Run on 2026-12-24 against the measurements as they stood before the repair, the first two tests fail.
   * - DR16
     - `trim.figures` took the largest signed step, so a falling step of -2.4 % reported 1.5 % and trim_step passed. The successive-approximation search also assumes a monotonic trim, which no row held.
     - risks
     - The largest step is taken by magnitude, and the least step is printed with its code. A row of the project's own, trim_monotonic, holds the least step to at least 0.1 % at every corner.
     - tests/test_trim.py: test_falling_step_counts_by_magnitude, test_largest_step_in_both_orders; trim testbench, rows trim_step and trim_monotonic; planted fault trim_segment_units
     - Repaired; both tests fail against the old measurement (run on 2026-12-24). trim_step 1.86 % (fast_highres_cold) and trim_monotonic 0.83 % (slow_lowres_hot) at worst. The planted fault (34 units in the top segment) is caught by trim_step, 3.62 % at fast_highres_cold.
   * - DR17
     - `waves.settling_time` returned 0 when the value never left the band after the step, so a settle testbench whose code never moved passed bias_settle.
     - risks
     - The measurement fails when the value does not leave the band after the step.
     - tests/test_waves.py: test_settling_time_without_a_step; tests/test_buffer.py: test_settle_without_step_fails
     - Repaired; the first test fails against the old measurement (run on 2026-12-24).
   * - DR18
     - Missing tests: worst-of-two in both orders for the comparator delays and the tap positions, a known answer for `buffer.pm_code_figures`, a garbled number for `report.environment_float`, and a failure when `make check` finds no configuration. .ci/run relied on tools it did not install and fell back to a machine path for the PDK.
     - risks
     - Each test added. `make configurations` fails when signoff/ holds no configuration, and `make check` depends on it. .ci/run installs its apt packages and Python packages (numpy 2.0 or later, for np.trapezoid), checks every tool, and stops when PDK_ROOT is not set.
     - tests/test_oscillator.py, tests/test_buffer.py, tests/test_report.py, tests/test_make.py; the clean-clone .ci/run
     - Done. The two make tests fail against the old Makefile (run on 2026-12-24).
   * - DR19
     - A channel run at typical took 253,954 timepoints for 64 us, 184,089 of them steps of 1 to 10 ps at the oscillator's trips, from reltol=1e-4 with chgtol=1e-16, and CI took 81 to 96 of its 120 minutes on 8 cores. It could not land on a 2-core machine.
     - blocks
     - Three causes in the oscillator were removed (the latched one-shot, the release hysteresis and 10 ps logic bridges; doc/failures.rst), so chgtol is gone and every testbench but the channel, ramp-channel and offset decks runs at the kit's default tolerances. The channel, ramp-channel and offset decks keep reltol=1e-4; the tolerances and circuit changes tried on 2026-12-24 to run the channel at or near the defaults are in doc/failures.rst ("Channel transient at the default tolerances"), with none kept. The channel prints `timepoints`.
     - channel testbench prints timepoints; the clean-clone .ci/run timed with /usr/bin/time
     - Open. A channel run at typical takes 140,337 timepoints, against 30,000, and 1415 s on one core alone on the idle machine (1373 s with eight side by side in the sign-off run). The whole of .ci/run took 68.5 minutes on 8 cores and 431.6 CPU-minutes, against 200 (73.9 minutes and 468.6 CPU-minutes in a later clean-clone run of the same design, with the same figures); the 17 channel runs took 83.8 % of the simulation time, the taps runs 7.7 % and the ramp-channel run 4.6 %. On a 2-core machine it would take about 3.6 to 3.9 hours. Listed as channel_timepoints and ci_cpu_budget.
   * - DR20
     - From the kit's mismatch files (per device 3.9 mV um for the lv NMOS and 2.2 mV um for the lv PMOS), the comparator's small first-stage loads give an offset of about 11 mV sigma (9.6 mV measured at typical), 6.8 to 8.5 % of the calibrated current at 3 sigma on the 0.4 V reference. The four mismatch samples of master_trimmed can't show it.
     - blocks
     - None in the circuit yet. A short offset testbench (a ramp 20 times slower than the oscillator's) and a row of the project's own, comparator_offset, 30 samples, 3 sigma, within 6 mV at typical, slow_cold and fast_hot.
     - offset testbench, row comparator_offset
     - Open at 35.5 mV. Three attempts (doc/failures.rst): larger loads at 0.5 um, 20.2 mV at typical with the delay unchanged; loads of 4 um by 1 um, 12.1 mV with 2.67 ns of delay at slow_lowres_hot; chopping from the logic at each trip, 0.8 mV on the offset testbench, but the channel transient stopped at the chop edges. Analysis (kit gm/ID sweep, typical): a load pair adds sqrt(2) 3.9 mV um / sqrt(WL) times its gm/ID over the input pair's; for 0.8 mV at gm/ID 6 against 20 it needs 4.3 um2 a device. At the present 5 uA a side that is L = 4 um with fT 0.14 GHz, about 2.5 ns on a node that carries a diode, a copy and a cross device, more than the 2 ns delay limit alone. At 20 uA a side (L = 2 um, fT 0.58 GHz, about 0.7 ns) it fits in time, but the tail and the copies add about 62 uA against the 33 uA left under the 180 uA supply row at fast_hot. Chopping remains the way to the row once the channel transient can take its edges.
   * - DR21
     - bias_settle missed 3 us at the extreme corners (4.71 us at fast_hot), and no row held the downward step from full scale to 1/16.
     - blocks
     - Symmetric amplifiers with a capacitor from the force node into a low-impedance diode, whose degenerated mirrors return a multiple of that current to the line (n loop 7.0 at 1/16, 5.2 at full scale), and a slew boost that drives PMOS gates only. The settle testbench prints the overshoot and the downward step; a row of the project's own, bias_settle_down, holds it to 3 us.
     - settle testbench (extracted splitter, both outputs loaded with 10 pF), rows bias_settle and bias_settle_down
     - bias_settle met at 2.06 us at worst (typical). bias_settle_down open at 3.42 us (slow_cold), 2.55 to 2.86 us at the other corners; it rose above 3 us when the loops were brought to 55 deg (R14). The upward step overshoots by 51 to 67 % of its final value, the downward step by 73 to 88 % (settle testbench, extracted splitter, signoff sim at five corners, 2026-12-26).
   * - DR22
     - The buffer loops lost margin at the low codes (36.7 deg at code 1 at fast_highres_cold, 24.4 deg on the p loop), and where the lv NMOS off-current exceeds a code's current no gate voltage above vss gives that current, so a figure at such a code means nothing.
     - risks
     - The every-code rows are judged over the codes the force device reaches. The pm_codes testbench counts the codes that it can't reach (the force device's current at 0 V gate above the code's current) as pm_codes.unreachable_codes, and a row of the project's own, pm_codes_reachable, holds that count to zero.
     - pm_codes testbench, rows pm_n_every_code, pm_p_every_code, pm_dump_every_code, pm_codes_reachable
     - With each loop broken at its line (R14): pm_p_every_code met at 60.7 deg (full scale, fast_hot) and pm_dump_every_code at 69.8 deg (fast_hot). pm_n_every_code open at 54.3 deg at code 128 at fast_highres_cold, the low point at code 128 at every corner (signoff sim of the pm_codes bench at five corners, 2026-12-26). pm_codes_reachable open at 3 codes (1, 2 and 4) at fast_hot. Three attempts (scratch runs of the pm_codes testbench on the schematic splitter): amplifier tails that follow the output current lifted code 1 at fast_highres_cold from 36.7 to 75.9 deg on the n loop; slew-boost devices of W/L 2 instead of 24, which leaked about 1.7 nA when off, brought the p loop to 56.5 deg or more; with the force level from a diode at a defined 2 uA (DR23) the n loop read 40.0 deg at code 1 at slow_lowres_hot, with the loop opened at the sense port. Analysis: the n force device (L = 8 um) leaks 25 nA a square at 0 V gate at fast_hot (gm/ID sweep), more than codes 1, 2 and 4 carry, so those codes can't be reached there by any gate voltage above vss.
   * - DR23
     - The n force device (W/L 0.75, gm/ID about 6) sat about 80 mV into triode at fast_hot, where out was 0.23 to 0.26 V, so a user copy on vbn read -5 to -10 % at a 0.2 V drain; most of master_every_corner's +5.75 % at fast_hot was the copy's drain, not calibration. Raising out to 0.43 V puts the ladder's last devices in triode.
     - risks
     - The force level nref is a diode of the force device's length (4.8 um by 8 um) at a defined 2 uA, whose threshold follows the force device over corners: from 0.27 V at fast_hot to 0.40 V at slow_cold over the copy testbench's 20 runs (five corners, four samples each). The copy testbench prints the vbn and vbp copy currents at drains of 0.3, 0.6 and 0.9 V and at the force level, and rows of the project's own hold the copy at the force level within 1.5 % of the splitter output at every corner (4 samples).
     - copy testbench, rows copy_at_force_n and copy_at_force_p; taps testbench (tap 4 at 3 sigma)
     - copy_at_force_n met at 0.95 % at worst (fast_highres_cold sample 4). copy_at_force_p open at 2.34 % (fast_hot sample 4; 3 of 20 runs outside 1.5 %): at fast_hot the n force device's margin to saturation is -10 to +25 mV over the four samples, and the p copy through it reads high. A higher level at fast_hot costs tap 4, 7.24 % at 3 sigma there (13.19 % with nref 33 mV higher), so the conflict stands between tap 4 and the p copy (signoff sim of the copy and taps benches, 2026-12-26).
   * - DR24
     - The pm, settle and taps testbenches held the master at the reset code, 7.4 uA at slow_cold and 11.7 uA at fast_hot, currents the channel never has after calibration. A search on a vector that was not saved only logged an error and left the trim at the reset code.
     - risks
     - Each such testbench first runs its own DC search on the trim (benches/calibrate.ctl) for the code nearest 10 uA times mim_scale, then measures. The search saves its own vectors and prints the code and the master current it found.
     - pm, pm_codes, settle, copy and taps testbenches print trim_code and master_ua
     - In the testbenches. Testbenches share no results.
   * - DR25
     - The specification's ranges allow crossings that no sign-off corner holds: slow and cold at both supplies, fast and hot at low supply, and passives against transistors.
     - risks
     - benches/crossings.toml adds slow_cold_high_supply, fast_hot_low_supply, slow_lowres_cold and fast_highres_hot to the sign-off corners, and `make crossings` runs each block's shortest testbench there and writes doc/crossings.md, failures too. It runs outside CI.
     - make crossings (doc/crossings.md, 2026-12-24)
     - Two misses, listed as open: pm_p_full 53.5 deg at slow_cold_high_supply, and dump_level_sixteenth -10.27 mV at fast_highres_hot.
   * - DR26
     - The splitter was a schematic with estimated wire loads; the tap errors of a drawn ladder were unknown.
     - risks
     - layout/splitter.py (gdstk) draws the 51 units in common-centroid order with a dummy at each end, a guard ring and the n-well tie, each unit from the kit's PCell (layout/unit_device.py, through the klayout module), and labels every port. signoff/splitter.toml checks it with the kit's KLayout DRC deck and signoff's Magic and netgen LVS, and its splitter testbench feeds a fixed 10 uA. signoff/temtrim.toml names the layout, so every testbench simulates the extracted splitter; the schematic's wire loads on the splitter are gone.
     - signoff run signoff/splitter.toml (drc, lvs, splitter_taps); planted faults splitter_unit_length and splitter_layout_connection
     - Met. DRC and LVS pass; splitter_taps 2.35 % at worst (fast_hot; 0.63 to 2.35 % over typical, slow_cold and fast_hot). Area 11143 um2, extracted wiring 1214 fF. The density and antenna rules of the kit deck were not run. Both planted faults are caught.
   * - DR27
     - The extracted splitter carries 1214 fF of wiring capacitance (signoff's figure), against 30 fF of estimated loads on out and dump in the first cut, so the buffer's margins and settling had been judged on a lighter splitter.
     - risks
     - Every buffer testbench now runs on the extracted splitter.
     - pm, pm_codes, settle, copy and taps testbenches
     - Judged with the extraction; figures in DR21 to DR23.
   * - DR28
     - The comparator and ramp cells used names (XNA1, o2, y2) that a reader had to decode, and the README, doc/ and measure/ named some limits after the copy of the limits file instead of the specification, with a fixed tap list in measure/.
     - unjudged
     - Whole-word device and net names with a reason beside each device; limits are the specification's, and measure/ prints every tap and leaves the limits to the configuration.
     - spice/temtrim_comparator.spice, spice/temtrim_ramp.spice
     - Done.
   * - DR29
     - A dead oscillator keeps every bit of the search, since a count of zero is never above the target, so the logic ends at trim 111111 (18.3 uA at fast_hot) and raises done as if it had calibrated.
     - risks
     - cal_fail, raised with done and held until reset, when any window counted zero, or when the search ends at trim 000000 or 111111 with its last count more than 2 from TARGET_COUNT. A part that needs 111111 and counts within 1 of the target is not flagged.
     - logic bench (tb/temtrim_logic_tb.sv): a dead oscillator, and fixed counts of 79 and 77 (ends at 111111) and 81 and 83 (ends at 000000)
     - Met: the logic bench's 108 checks pass (logic_bench 0 failures, signoff sim of the logic bench, 2026-12-24).
   * - DR30
     - A daisy chain of shift registers that shift on the same rising sclk edge has a hold race from one part's sdo to the next part's sdi.
     - unjudged
     - sdo leaves on the falling edge of sclk, so the next part holds for half an sclk period; a chain of N parts takes 12 N sclk edges.
     - logic bench: two words shifted in during calibration, sdo read on the same edges that shift, and the flow's hold check on sclk
     - Met: sdo gives out the previous word bit for bit, and the calibration ends at the model's code with the shifting going on.
   * - DR31
     - The code latch had no reset: with latch held high from power-up, the splitter code stays unknown, and so does the bias.
     - unjudged
     - rst_n loads full scale into the shift register and the code latch.
     - Icarus reset test (tb/temtrim_reset_tb.sv), with latch low and with latch high from reset
     - Met: reset_unknown 0 over 5 samples of all 35 output bits at each latch level.
   * - DR32
     - With the serial interface's parallel word in it, the d_cosim wrapper's output vector was 35 bits wide, and the channel stalled at its start: a 20 ns run gave 74 accepted timepoints against 159 with the old 21-bit wrapper, or did not end in 40 s, and a channel run at typical had used 49 CPU-minutes when it was ended, against 24 for a whole run before.
     - blocks
     - The wrapper leaves the parallel word out (23 bits: sdo, cal_fail, code, done, osc_run, osc_en, trim); the word stays a pin of temtrim_logic and of the flow.
     - Scratch 20 ns runs of the channel deck (six at once with the 23-bit wrapper: 159 timepoints each), and the channel run at typical
     - Fixed for the runs tried; the cause inside d_cosim was not looked into (doc/failures.rst).
   * - DR33
     - The logic has three asynchronous clocks (clk at 2 MHz, osc at up to about 13 MHz, sclk at 10 MHz), and the stock flow repairs one Liberty corner unless told otherwise.
     - risks
     - flow/config.mk gives the flow CORNERS = slow fast with HOLD_SLACK_MARGIN 0.2 ns, osc constrained at 60 ns, a 5 % derate, and the kit's track and clock-tree settings. flow/sta.tcl extracts the routed design's parasitics and times it at each Liberty corner alone.
     - flow bench (flow/run.py): flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_routed
     - Met: setup 29.30 ns slow and 29.70 ns fast, hold 0.436 ns slow and 0.184 ns fast, 0 route violations (signoff sim of the flow bench, 2026-12-24).
   * - DR34
     - A model whose trim law has two parameters cannot show a trim segment of the wrong size, so the model would not move when the trim is wrong.
     - unjudged
     - The model's trim law gives each of the six segments its own resistance, fitted to the trim sweep by least squares.
     - model_trim bench (the trim sweep through the model's law): row model_trim_step, and the planted fault trim_segment_units_model
     - Met at typical: 1.83 % at code 62, the law within 0.02 % of the sweep (signoff sim of model_trim, 2026-12-24).
   * - DR35
     - The model's agreement with the transistors needs the channel deck inside the model bench at every corner: five more channel runs of about 24 CPU-minutes each, on a sign-off that is already at 432 to 469 CPU-minutes against 200.
     - blocks
     - The model bench (model/agreement.py) runs the trim sweep, the oscillator bench at 9 and 11 uA in both chop states and the bias gain deck, fits the model from them alone, then runs the channel deck and prints error_pct, both codes and each window's counts. Its channel run is the channel bench's, so the CPU cost stands.
     - model bench, row model_agreement; tests/test_model_agreement.py
     - Met at the two corners run: error_pct +0.001 % at typical and -0.009 % at fast_hot, the channel's code and counts in every window (signoff sim of the model bench, 2026-12-25). The other three corners were not run. The CPU budget stays on signoff/pending.
   * - DR36
     - Four channel samples at three corners can't state the calibrated current's yield. Fed through the model, each mismatch sample's own trim sweep and oscillator runs give the calibrated error at 3 sigma: -9.56 % at typical (mean -1.42 %, sigma 2.71 %), -9.56 % at slow_cold and -8.48 % at fast_hot, against the ±8 % of the master current's row. At slow_cold 2 samples of 30 end at trim 63, and at fast_hot 1 ends at trim 0.
     - risks
     - None yet in the circuit. The comparator's offset (35.5 mV at 3 sigma at fast_hot, 8.9 % of the 0.4 V reference) alone uses more than the band; its three attempts are under comparator_offset.
     - model_mc bench (model/mc.py, 30 samples at typical, slow_cold and fast_hot): own row model_calibrated_error
     - Open, on signoff/pending with its figure (signoff sim of model_mc, 2026-12-24; schematic blocks through the model).
   * - DR37
     - The oscillator's figures time the ramp from its 0.4 V crossing. Under mismatch a comparator with a negative offset trips below 0.4 V, the ramp never reaches it, and the measurement fails: 13 of 30 samples at typical in a first run of model_mc.
     - blocks
     - model_mc times the ramp with no threshold assumed (measure/oscillator.py, ramp_timing): the first osc edge after the ramp's extrapolated start, and the period, at 9 and 11 uA, fitted by the model's oscillator law. The oscillator bench, run at nominal devices only, keeps its 0.4 V figures.
     - tests/test_oscillator.py (trips at 0.37 V and 0.43 V, a later release, a stopped osc, a flat ramp); model_mc at 30 samples at three corners
     - Fixed: 90 of 90 samples measured (signoff sim of model_mc, 2026-12-24).
   * - DR38
     - After calibration the logic holds the trim, and the master's core is PTAT over rppd: with the trim frozen at the code found at 27 C, the current moves -8.39 to -8.66 % at 0 C and +13.33 to +14.67 % at 70 C over the five corners' process and supply, about +0.32 %/K, so a part calibrated at one end of the range leaves the ±8 % band at the other.
     - risks
     - None in the circuit: the specification quotes the current after calibration at each corner. The datasheet gives the drift and tells the user to raise cal_start after the temperature has moved.
     - model_drift bench (model/drift.py): the model's code from the trim and oscillator runs at 27 C, then the trim sweep at 0 and 70 C
     - Stated in the datasheet (signoff sim of model_drift at five corners, 2026-12-24; schematic).
   * - R8
     - After done, osc_en cut only the comparator's bias current. The transimpedance stage and gain inverters self-biased at their switching point and oscillated at about 210 MHz: 12.9 uA average at typical with 89 uA peaks (ramp and comparator alone, bias cut), 33.8 uA with 147 uA peaks at fast_hot, and in the channel at typical about 56,000 of 134,000 timepoints after done.
     - risks
     - osc_en powers every stage down: the bias gate line is pulled to vdd, the transimpedance stage loses its supply through a header and its input is held low, and out is held low, so every node sits at a rail.
     - stress bench (ramp and comparator fed by the master, osc_en falling at 18 us), own row comparator_idle at 0.5 uA at every corner with four mismatch samples; the channel prints idle_ua and timepoints
     - Fixed: the comparator's and ramp's supply after power-down is 0.034 uA at typical on the stress bench (signoff sim, nominal devices) and 0.004 to 0.088 uA over the five corners with four mismatch samples each (scratch stress runs with an ideal charging current, 2026-12-25). In the channel the whole supply over the last 2 us after done is 81.3 to 82.7 uA at typical with four samples, the master, splitter and buffer still biasing, and the run took 109,170 timepoints against about 134,000 (signoff sim of the channel at typical, 2026-12-25).
   * - R9
     - The comparator's offset, 35.5 mV at 3 sigma at fast_hot (8.9 % of the 0.4 V reference), set the calibrated error: the model's 3-sigma band at typical was -9.56 to +6.72 %, and twelve channel samples at typical spread -5.04 to +7.67 %.
     - blocks
     - Chopping: chop swaps the input pair's gates, and the copies and PMOS mirror as pairs, so the side carrying the ramp always feeds the mirror's diode. The logic holds chop low for the first 8 clk cycles of each window and switches it at the first osc edge after that, so the two halves see opposite offsets. out is blanked for about 3 ns after each chop edge, while the loads swap. The model's oscillator takes one offset for each state.
     - offset bench (both states in one transient, own row comparator_offset on their mean), comparator bench (delay in both states), logic bench (chop against every window), model_mc (own row model_calibrated_error), planted fault chop_stuck
     - Fixed on the schematic: with the copies and PMOS mirror at 0.25 um, the mean offset of the two states was 3.65 mV at 3 sigma of 30 samples at typical, -3.80 mV at slow_cold and 6.60 mV at fast_hot; at 0.5 um it is 3.34 mV at fast_hot; each state alone has about 9 mV sigma (signoff sim of the offset bench, 2026-12-25). The delay is 1.94 ns at worst (fast_hot, both states). The sign-off run's figures for model_calibrated_error are in the README.
   * - R10
     - One rst_n resets the calibration, the shift register and the code latch, so a recalibration throws every bias to full scale until the word is shifted in again.
     - risks
     - A calibration start, cal_start, synchronised to clk by two flip-flops. A rising edge after done reruns the search from 100000 with osc_en raised 6 clk cycles (3 us) before the first window, and leaves the shift register and the code latch alone. An edge during a search is ignored, and the synchroniser resets high, so a cal_start held high through reset starts nothing. The code latch also holds while done is low and takes the word as done rises, so that a word written during a search can't step the splitter's load during a window. The d_cosim wrapper takes cal_start as a seventh input bit, which the channel testbenches hold low through a kit buffer.
     - logic bench (tb/temtrim_logic_tb.sv): a code written and latched, kept through a recalibration at another corner; a word shifted in during a recalibration, on the code pins only as done rises; cal_start edges in a recalibration's wake-up and in its third window; cal_start held high through reset, then a recalibration; the code checked at every change. Reset test with cal_start held high. Channel at typical; flow bench
     - Fixed: logic_bench 0 failures of 1766 checks and logic_reset 0 (signoff sim of the logic bench, 2026-12-25). The channel at typical with the seven-bit wrapper and cal_start held low ends at code 42 with 10.22 uA, done at 57.0 us and 109,401 timepoints (signoff sim of the channel at typical with nominal devices, 2026-12-25). The routed logic has 1.11 ns of setup slack (slow, on chop against the osc clock) and 0.188 ns of hold slack (fast), with 0 route violations (signoff sim of the flow bench, 2026-12-25).
   * - R11
     - The master_startup row judges only the first crossing of 5 uA, at code 100000 only.
     - risks
     - The startup bench ramps the supply at codes 100000 and 000000 and reads, at each, the master current over the last 2 us against the same code's operating point, and the kick device's current over the same 2 us. master_startup keeps its figure from code 100000.
     - startup bench, own rows startup_final_match (within 1 %) and startup_kick_release (under 10 nA) at every corner; tests/test_startup.py
     - Fixed: the final current is within 0.0003 % of the operating point at both codes and every corner, and the kick device carries 0.0035 nA at most, at fast_hot (signoff sim of the startup bench at five corners, 2026-12-25; schematic).
   * - R12
     - The settle bench's upward step overshoots 55 % and rings for about 1 us, and the downward step falls 94 % below its final value before it settles.
     - risks
     - None in the circuit. Rows of the project's own, settle_overshoot_up and settle_overshoot_down, hold the worse copy's overshoot after each step to 25 % at the five corners, and the settle bench prints each copy's overshoot. The cause is the n force node leaving its range during the step. Going up, nforce rises about 0.2 V to the splitter's compliance while the boost slews vbn, and the charge it stores there, most of it on the 3 pF feed-forward capacitor, leaves only through an overshoot of the force current; the boost comparator then trips on alternate sides at about 10 MHz. Going down, nforce falls to vss within 30 ns, the feed-forward diode nd2 cuts off, and vbn is pulled on until the splitter's 0.63 uA has recharged nforce. The p loop follows a copy of vbn and adds its own excursion of pforce to a rail. Scratch runs with ideal clamps of nforce and pforce 40 mV from their references brought the upward step to 7.7 % at typical, and the downward step only to 30 and 43 %, because each loop still lands with its force node off its reference. Three attempts are recorded under Design failures; none held every other row.
     - settle bench, rows settle_overshoot_up and settle_overshoot_down; pm_codes, pm, copy and noise benches for the attempts' side effects
     - Open. The buffer overshoots 51.0 to 67.3 % going up (p copy, worst at fast_hot) and falls 73.2 to 87.5 % below its final value going down (n copy, worst at typical) (settle bench, signoff sim at the five corners, 2026-12-26).
   * - R13
     - The comparator and oscillator benches bias the comparator from an ideal 10 uA; model_mc took the copy match at the reset code; cal_fail is judged on the count at 000001 when the search ends at 000000.
     - risks
     - The model part is built: model_mc reads the copy match at the calibrated code in two passes and takes its error at the user copy on vbn through each sample's bias gain (benches/bias_gain.sp). The comparator and oscillator benches sink the comparator's bias into a master instance of their own with osc_en high. Before the transients, the trim search of the other master benches sets its trim to the code whose splitter input current is nearest 10 uA times the MIM scale. For the flag, a search that ends at 000000 decides it from the count at 000001 when that count is at most TARGET_COUNT + 2 or at least TARGET_COUNT + 5, because a trim step of at most 2 % moves the count by less than 2; after TARGET_COUNT + 3 or + 4 it runs one more window at 000000 after 2 settle cycles, judges cal_fail on that window's count, and done rises 134 clk cycles (67.0 us) after reset release.
     - comparator and oscillator benches, model_mc, model bench; tests/test_model_mc.py, tests/test_model_agreement.py; logic bench: counts of 82 at 000001 with 81 at 000000 (not flagged, no extra window), 85 with 84 (flagged, no extra window), 83 with 83 and 84 with 83 (flagged after the extra window), 84 with 82 and 83 with 81 (not flagged after it), 79 with 77 at 111111 (flagged) and 77 with 79 at 111111 (not flagged), each window's count checked against its code
     - Fixed. The bench search finds code 40 at typical (10.01 uA) and 6 at fast_hot (9.00 uA), where the channel calibrates to 42 and 10. The comparator delay moved from 1.61 to 1.59 ns at typical and from 1.94 to 1.98 ns at fast_hot (1.96 ns with the trim at the channel's code 10, scratch run), the oscillator period from 101.15 to 101.13 ns and from 91.12 to 91.18 ns, and its dead time from 3.02 to 3.00 ns and from 2.84 to 2.90 ns (signoff sim of both benches before and after, 2026-12-25). The logic bench passes the flag's cases (signoff sim of the logic bench, 2026-12-25).
   * - R14
     - The pm bench opened loops at the sense port, leaving the capacitor path closed; whole loops had 17 to 46 deg.
     - blocks
     - Break at the line, double injection; degenerated mirrors.
     - pm, pm_codes, pm_step
     - Met, 57.8 deg or more; bias_settle_down open at slow_cold.

Changes to the plan
-------------------

The circuits depart from the plan in these points, each for the reason given.

- Each amplifier of the buffer drives a port of its own (nout, pout, dout), which the parent joins to its line (vbn, vbp, dgate), so that the pm testbenches can break each loop where every path passes (DR14, R14). Force and sense stay separate ports.
- The dump sink holds dump at the force level nref, the same reference as the n mirror's, rather than at nsense, because at code 0 nforce falls to 0 V and a loop referenced to it has no crossover. nref is a diode at a defined 2 uA (DR23).
- The comparator has no release hysteresis and the ramp cell stretches the trip without memory, because the hysteresis switch and a latched one-shot stopped the transient at the trips (doc/failures.rst).
- The splitter is drawn, and every testbench of the channel simulates its extraction (DR26).
- The calibration takes 115 clk cycles from reset release, one more than the plan's 114, because the first window starts on the clk edge after the two-stage synchroniser has released the sequencer. With an asynchronous release this is 57.5 us at most, against 60 us.
- The trim's largest step is 1.86 % rather than 1.6 % (DR1).
- A search that ends at 000000 with a count of TARGET_COUNT + 3 or + 4 at 000001 takes 134 clk cycles (67.0 us), past the 60 us of calibration_done, because it runs one more window at that code for cal_fail (R13). Such a part sits at the end of the trim's range, within a few counts of failing. With nominal devices the model's search ends at codes 7 to 62 at the five sign-off corners (the logic bench's corner table), but in a first run of model_mc one sample of 30 at fast_hot ended at 000000 (DR36).
- The channel testbenches drive vdd from an ideal source, because the transient stops at the comparator's trips when the supply node is behind a resistor.
