Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through the plan by hand and reported the faults DR1 to DR9, each with its failing case. A second reading of the plan and the specification added DR10 to DR14, which were then run on the first-cut circuits. The table gives each fault's severity, the fix that the design carries, the test or run that covers it, and where it stands. Figures are from the schematic, simulated by `signoff sim` at the corners of the locked limits.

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
     - 0.8 mV between the drains at typical.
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
     - Within 8 mV at every corner with nominal devices (worst -7.98 mV at 1/16, fast_hot). With mismatch the difference has about 3 mV sigma.
   * - DR6
     - A dead time of 5 ns drifting by 2.0 to 2.5 ns over corners broke the error budget.
     - risks
     - Dead time under 2.8 ns at typical.
     - oscillator testbench prints dead_ns
     - 2.45 ns at typical, 1.92 to 3.42 ns over corners (drift +1.0 and -0.5 ns).
   * - DR7
     - At slow_cold the period could reach 119 to 122 ns against 120 ns.
     - risks
     - 2.36 pF capacitor for a typical period of 100 ns with dead time and parasitics.
     - oscillator testbench, row oscillator_period
     - 99.8 ns at typical, 111.1 ns at slow_cold.
   * - DR8
     - The calibrated-current budget summed to 8.0 to 8.35 % against 8 %.
     - risks
     - Trim residual and count quantisation taken as one interval centred on the target, and the fixes of DR2 and DR6.
     - model testbench (row model_agreement)
     - Open. The model is not built. The comparator's random offset of about 9 mV sigma, from scratch mismatch runs, is nine times its 1 mV budget line.
   * - DR9
     - Sign-off time was over the CI limit at 5 minutes a channel run.
     - risks
     - Channel testbench from its operating point at full supply, reset released at 2 us.
     - one channel run timed
     - Missed. One channel run at typical takes 997 s on one core against the 4 minute budget, because the transient needs reltol=1e-4 and a 5 ns maximum step to get past the comparator's trips.
   * - DR10
     - With fixed amplifier bias and the 10 pF pole dominant, the buffer loops lose margin at codes below 1/16, which no locked row covers.
     - risks
     - Amplifier tails that follow the output current, and a force-to-gate capacitor that sets the crossover.
     - pm_codes testbench, rows pm_n_every_code, pm_p_every_code and pm_dump_every_code
     - Open. The n loop has no crossover at code 1 at typical and at up to nine codes at fast_hot. The p loop holds 63 deg and the dump loop 71 deg where they run.
   * - DR11
     - Reset released at the end of the supply ramp starts the first window before the master has settled, and bit 5 is decided on a low current.
     - risks
     - rst_n must stay low for 2 us after the supply reaches 1.08 V (the master settles to 1 % within 10.1 us of the start of a 10 us ramp).
     - startup testbench prints settle_us; channel_ramp testbench, row calibration_after_ramp
     - In the datasheet rule. The calibration from the ramp runs in sign-off at slow_lowres_hot.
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
     - Open. 2.97 us at typical, 5.08 us at fast_hot.
   * - DR14
     - The dump sink's loop could not be opened, so its stability was never shown.
     - risks
     - The buffer has separate dforce and dsense ports, joined in the parent. This changes the plan's buffer ports.
     - pm_codes testbench, row pm_dump_every_code
     - Open. 71 to 78 deg where the run completes, no crossover at three codes at slow_cold.
