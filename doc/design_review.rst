Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through the plan by hand and reported the faults DR1 to DR9, each with its failing case. A second reading of the plan and the specification added DR10 to DR14, which were then run on the first-cut circuits. The table gives each fault's severity, the fix that the design carries, the test or run that covers it, and where it stands. Figures are from the schematic, from one `signoff run` of the design on 2026-12-23 at the corners of the locked limits, except where a status names scratch runs.

Severity is one of: blocks (a locked row fails), risks (a locked row or the main function can fail at some corner), or unjudged (no row covered the case).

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
     - Met at every corner, worst 1.86 % at fast_highres_cold. The plan's 1.6 % was not reached because the untrimmed spread is wider than planned (1.62 between fast_hot and slow_cold), which needs a span of 2.15.
   * - DR2
     - The oscillator copy drained into the ramp and the splitter copy into the splitter input, so the copies differed by 2.8 to 3.4 %.
     - risks
     - iosc leaves through a replica of one splitter unit (10 um by 5 um, gate on vgate), and the copies are 4 um long, side by side.
     - channel testbench prints both drains, row copy_drains
     - Met. 0.80 mV between the drains at typical and at most 1.39 mV (fast_hot) over the corners and samples of the sign-off run.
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
     - A scratch run with the ramp at the supply started within 12 ns of the bias arriving.
   * - DR5
     - Nothing held dump at the level of out, so the taps testbench measured a condition the channel never has.
     - risks
     - A regulated sink in the buffer holds dump at the n mirror's reference.
     - taps testbench, rows dump_level_sixteenth and dump_level_full
     - Met with nominal devices: -5.63 mV at 1/16 and 9.32 mV at full scale, both at fast_hot. With mismatch, the channel runs print up to 33.6 mV at full scale after calibration (slow_lowres_hot sample 3), which no row holds yet.
   * - DR6
     - A dead time of 5 ns drifting by 2.0 to 2.5 ns over corners broke the error budget.
     - risks
     - Dead time under 2.8 ns at typical.
     - oscillator testbench prints dead_ns
     - Met. 2.43 ns at typical, 1.91 to 3.41 ns over corners (drift +1.0 and -0.5 ns).
   * - DR7
     - At slow_cold the period could reach 119 to 122 ns against 120 ns.
     - risks
     - 2.36 pF capacitor for a typical period of 100 ns with dead time and parasitics.
     - oscillator testbench, row oscillator_period
     - Met. 99.7 ns at typical, 89.8 ns at fast_hot, 111.1 ns at slow_cold.
   * - DR8
     - The calibrated-current budget summed to 8.0 to 8.35 % against 8 %.
     - risks
     - Trim residual and count quantisation taken as one interval centred on the target, and the fixes of DR2 and DR6.
     - model testbench (row model_agreement)
     - The transistor rows are met: master_trimmed 9.83 to 10.25 uA over 12 samples, master_every_corner at most +5.75 % (fast_hot). The model is not built, so model_agreement is open. The comparator's random offset of about 9 mV sigma, from scratch mismatch runs, is nine times its 1 mV budget line.
   * - DR9
     - Sign-off time was over the CI limit at 5 minutes a channel run.
     - risks
     - Channel testbench from its operating point at full supply, reset released at 2 us.
     - one channel run timed
     - Missed. One channel run at typical takes 1616 s on one core with five side by side and 1639 s with eight side by side (a run alone was not timed with the present tolerances), against the 4 minute budget, because the transient needs reltol=1e-4, chgtol=1e-16 and a 5 ns maximum step to get past the comparator's trips; 80 % of the time is spent in the PSP model. The whole of CI took 81 minutes on 8 cores.
   * - DR10
     - With fixed amplifier bias and the 10 pF pole dominant, the buffer loops lose margin at codes below 1/16, which no locked row covers.
     - risks
     - Amplifier tails that follow the output current, and a force-to-gate capacitor that sets the crossover.
     - pm_codes testbench, rows pm_n_every_code, pm_p_every_code and pm_dump_every_code
     - Open. The n loop holds 63.7 deg or more at typical, slow_cold and slow_lowres_hot, but 36.7 deg at code 1 at fast_highres_cold, and at fast_hot it has no crossover at codes 1 and 2 and 39.2 deg at code 16. The p loop falls to 24.4 deg at code 1 at fast_highres_cold. The dump loop holds 70.9 deg or more at every code and corner.
   * - DR11
     - Reset released at the end of the supply ramp starts the first window before the master has settled, and bit 5 is decided on a low current.
     - risks
     - rst_n must stay low for 2 us after the supply reaches 1.08 V (the master settles to 1 % within 10.1 us of the start of a 10 us ramp).
     - startup testbench prints settle_us; channel_ramp testbench, row calibration_after_ramp
     - Met. With the 2 us rule, the calibration from the ramp at slow_lowres_hot ends at +1.32 % (row calibration_after_ramp).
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
     - Open. 3.004 us at typical (vbp later than vbn by 0.56 us), 3.90 us at slow_cold, 4.71 us at fast_hot.
   * - DR14
     - The dump sink's loop could not be opened, so its stability was never shown.
     - risks
     - The buffer has separate dforce and dsense ports, joined in the parent. This changes the plan's buffer ports.
     - pm_codes testbench, row pm_dump_every_code
     - Met. 70.9 deg at full scale at fast_hot is the least over code 0, every octave code and every corner.

Changes to the plan
-------------------

The first-cut circuits depart from the plan in these points, each for the reason given.

- The buffer's dump port is split into dforce and dsense (DR14), so that the dump loop can be opened like the n and p loops.
- The dump sink holds dump at the n mirror's reference (the ibias_n diode) rather than at nsense, because at code 0 nforce falls to 0 V and a loop referenced to it has no crossover.
- The calibration takes 115 clk cycles from reset release, one more than the plan's 114, because the first window starts on the clk edge after the two-stage synchroniser has released the sequencer. With an asynchronous release this is 57.5 us at most, against 60 us.
- The trim's largest step is 1.86 % rather than 1.6 % (DR1).
- The channel testbenches drive vdd from an ideal source, because the transient stops at the comparator's trips when the supply node is behind a resistor.
