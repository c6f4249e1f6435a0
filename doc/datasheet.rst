Temtrim datasheet
=================

Temtrim is a self-calibrating programmable bias current generator on IHP SG13G2 for the analog front end of an ECG patch. At start-up it trims a beta-multiplier master reference against a relaxation oscillator that charges a MIM capacitor, so that the master's 10 uA tracks the capacitor rather than the resistor. A 12-bit PMOS octave splitter divides the calibrated current, and an active-mirror buffer turns the splitter output into the gate lines vbn and vbp, from 2.4 nA to 10 uA.

Every figure below names its source and run. "Sign-off run" is one ``.ci/run`` on a clean clone on 2026-12-24 (schematic of every block but the splitter, which is simulated from its extracted layout). "signoff sim" runs are single benches of 2026-12-24 on the design as it stands here. Figures are with nominal devices unless mismatch samples are named. Nothing here was measured on silicon.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - vref
     - input
     - 0.4 V reference for the oscillator's comparator (the benches drive it through 10 kOhm)
   * - clk
     - input
     - 2 MHz calibration clock
   * - rst_n
     - input
     - power-on reset of the whole logic, low active; its release starts the calibration
   * - cal_start
     - input
     - a rising edge after done calibrates again and keeps the shift register's word and the code; ignored during a search
   * - done, cal_fail
     - outputs
     - calibration ended; calibration can't have worked (a window with no oscillator edge, or a search ended at an end of the trim with that code's own count more than 2 from the target)
   * - trim[5:0]
     - output
     - the trim code found
   * - sclk, sdi, sdo
     - input, input, output
     - serial interface for the splitter code, 12 bits, most significant bit first; sdo for a daisy chain
   * - latch
     - input
     - high: the splitter code holds; low: it follows the shift register while done is high, and takes the word when done rises
   * - word[11:0], code[11:0]
     - outputs
     - the shift register's word and the latched splitter code
   * - vbn, vbp
     - outputs
     - bias gate lines for user copies (see Bias copies)

Operating conditions
--------------------

Supply 1.08 to 1.32 V, temperature 0 to 70 C, MOS, resistor and capacitor corners as the kit gives them. The sign-off corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, resistor and capacitor wcs), fast_hot (ff, 1.32 V, 70 C, bcs), slow_lowres_hot and fast_highres_cold (capacitor typical).

Calibration sequence and reset
------------------------------

Hold rst_n low for at least 2 us after the supply has reached 1.08 V: the master settles to 1 % within 10.1 us of the start of a 10 us supply ramp at every corner (startup bench, sign-off run). In reset the logic holds trim at 100000 with the oscillator enabled, and loads full scale into the shift register and the code latch. After release, two clk edges synchronise it; then for each trim bit from 5 to 0 the oscillator runs for 16 clk cycles, its edges are counted, the bit is kept if the count is at most TARGET_COUNT (80), and 2 cycles settle the master. done rises 115 clk cycles (57.5 us) after the release (57.0 us measured at every corner and sample, sign-off run), with cal_fail beside it. A reset during calibration starts it again (logic bench).

cal_fail is raised when any window counted no oscillator edge, or when the search ends at 000000 or 111111 and that code's own count is more than 2 from TARGET_COUNT. The last trial of a search that ends at 000000 is made at 000001. Because one trim step (at most 2 %) moves the count by less than 2, a count there of at most TARGET_COUNT + 2 leaves 000000 within 2 of the target and one of TARGET_COUNT + 5 or more leaves it above, and done rises at the usual time. Only after a count of TARGET_COUNT + 3 or + 4 at 000001 does the logic run one more window at 000000, after 2 settle cycles, and judge its count. That window costs 19 clk cycles (9.5 us), so done then rises 134 clk cycles (67.0 us) after the release, past the 60 us of the calibration's row. This happens only at the end of the trim's range, where the part is within a few counts of failing. cal_fail is held until reset or the next calibration.

Recalibration
-------------

A rising edge of cal_start after done calibrates again without a reset. The shift register's word and the splitter code are kept, so the bias moves only with the master's trim. cal_start is synchronised by two clk flip-flops, and on the third clk edge after it rises the logic lowers done and cal_fail, sets trim to 100000 and raises osc_en. The first window starts 6 clk cycles (3 us) later, as long after osc_en rises as in the channel bench's first calibration after power-on, to let the comparator power up and the master settle at the reset trim. done rises 121 clk cycles (60.5 us) after cal_start rises (logic bench). Hold cal_start low and then high for at least 2 clk cycles each. A recalibration has been simulated in the logic bench only, not with the analog blocks.

While a recalibration searches, the master, and every bias with it, steps to the current of each trial code for 9 us (settle and window) and ends at the code found, where it stays until the next calibration. The table gives the trial codes' currents against the final one at each corner, from the trim bench's currents at the codes that the channel bench found (schematic, clean-clone run of commit 7e08a25, 2026-12-25). The bias settles to each step as a code step of the same size would (Bias settling, below).

.. list-table::
   :header-rows: 1

   * - Corner
     - Final code
     - Trial codes
     - Lowest trial
     - Highest trial
   * - typical
     - 42
     - 32, 48, 40, 44, 42, 43
     - -11.7 %
     - +8.6 %
   * - slow_cold
     - 63
     - 32, 48, 56, 60, 62, 63
     - -35.3 %
     - 0.0 %
   * - fast_hot
     - 10
     - 32, 16, 8, 12, 10, 11
     - -1.8 %
     - +25.4 %
   * - slow_lowres_hot
     - 26
     - 32, 16, 24, 28, 26, 27
     - -9.5 %
     - +6.5 %
   * - fast_highres_cold
     - 53
     - 32, 48, 56, 52, 54, 53
     - -24.8 %
     - +4.9 %

A cal_start edge during a search is ignored, so that done always ends one whole search. A cal_start held high through reset starts nothing, and the next calibration needs a new rising edge.

A code written while a search runs is not passed to the splitter until done rises, because a step of the splitter's load moves the oscillator's copy of the master on their shared gate line and can change the count of the window in progress.

Serial interface
----------------

The shift register takes sdi on the rising edge of sclk, most significant bit first; sdo leaves on the falling edge, so a daisy chain of N parts takes 12 N rising edges. latch high holds the splitter code while a word is shifted; latch low lets the code follow the word while done is high. During a calibration the code holds, and it takes the word when done rises if latch is low. sclk runs at up to 10 MHz, with sdi held 20 ns before and after each rising edge (the flow's constraint, met with 29.3 ns of setup slack at the slow Liberty corner and 0.37 ns of hold slack at the fast one, 5 % derate, flow bench, signoff sim of 2026-12-25).

Figures
-------

The master current is quoted after trim, the tap errors untrimmed. The MIM capacitor's process spread (the kit's cap corners, about +-10 %) moves the calibrated current one for one: the sign-off corners carry it as mim_scale, and cal_error_pct is judged against 10 uA times mim_scale.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source and run
   * - Calibrated bias current, typical
     - 10.20 uA (trim 42; 9.03 uA untrimmed)
     - schematic, channel bench, clean-clone run of commit 6ac5a30 (2026-12-26)
   * - Calibrated current, every corner and 4 mismatch samples
     - 10.08 to 10.34 uA over 4 samples at three corners; worst error +4.27 % at fast_hot
     - schematic, channel bench, clean-clone run of commit 6ac5a30 (2026-12-26)
   * - Calibration time
     - 57.0 us
     - schematic, channel bench, sign-off run
   * - Supply current while calibrating at full scale
     - 164.2 uA at typical
     - schematic, channel bench, clean-clone run of commit 6ac5a30 (2026-12-26)
   * - Supply current after done at full scale
     - 96.7 uA at typical, over the last 2 us of the run (master, splitter and buffer biasing); the comparator and ramp draw 0.030 to 0.041 uA after power-down at typical with four mismatch samples
     - schematic, channel and stress benches, clean-clone run of commit 6ac5a30 (2026-12-26)
   * - Trim range and step
     - 8.54 uA (code 0, fast_hot) to 11.37 uA (code 63, slow_cold); largest step 1.86 %
     - schematic, trim bench, sign-off run
   * - Oscillator period at 10 uA
     - 92.3 to 113.5 ns (mean of the two chop states); comparator delay 1.98 ns at most (fast_hot), comparator biased from a calibrated master
     - schematic, oscillator and comparator benches, clean-clone run of commit 6ac5a30 (2026-12-26)
   * - Comparator offset, 3 sigma of 30 samples
     - -5.27 mV at slow_cold (mean of the two chop states; each state alone about 9 mV sigma)
     - schematic, offset bench, clean-clone run of commit 6ac5a30 (2026-12-26)
   * - Tap errors, 3 sigma of 30 samples
     - 7.24 % at worst (tap 4, fast_hot)
     - extracted splitter, taps bench, clean-clone run of commit 6ac5a30 (2026-12-26)
   * - Buffer phase margin, 10 pF
     - 57.8 deg at worst at full scale and 1/16 (n loop, 1/16, fast_highres_cold), each loop broken at its bias line; 56.5 deg at the crossings (n loop, full scale, slow_lowres_cold); 54.3 deg on the n loop at code 128, fast_highres_cold (not met)
     - extracted splitter, pm and pm_codes benches, signoff sim at the five corners and make crossings, 2026-12-26
   * - Bias settling, 1/16 to full scale into 10 pF
     - 2.06 us up (typical); 3.42 us down (slow_cold, not met), 2.55 to 2.86 us down at the other corners
     - extracted splitter, settle bench, signoff sim at the five corners, 2026-12-26
   * - Bias overshoot of a code step, 1/16 to full scale and back into 10 pF
     - going up, the n copy 51.0 to 53.5 % past its final value and the p copy 28.4 to 67.3 %; going down, the n copy 73.2 to 87.5 % below its final value and the p copy 66.9 to 72.3 %
     - extracted splitter, settle bench, signoff sim at the five corners, 2026-12-26
   * - Copy overshoot after a 100 nA step into the force node at full scale, 10 pF
     - n copy 11.7 to 15.0 % of the step, p copy 14.3 to 18.5 %
     - extracted splitter, pm_step bench, signoff sim at the five corners, 2026-12-26
   * - Calibrated error, 3 sigma of 30 samples
     - +5.58 % at fast_hot, -0.87 % at the other end of the three corners
     - model fed with each sample's schematic trim sweep, oscillator runs in both chop states and bias gain, model_mc bench, clean-clone run of commit 6ac5a30 (2026-12-26)
   * - Bias noise of a vbn copy at full scale, 0.05 to 150 Hz
     - 1.58 to 1.88 nA rms, 168 to 174 ppm of the copy's current (1.70 nA at typical); 177 to 210 pA per root hertz at 10 Hz, 18.4 to 21.7 at 1 kHz
     - estimate from .noise (the transient's devices are silent), extracted splitter and schematic master and buffer, noise bench, signoff sim at five corners, 2026-12-26
   * - Drift after calibration at 27 C, trim frozen
     - -8.39 to -8.66 % at 0 C, +13.33 to +14.67 % at 70 C (about +0.32 %/K)
     - model's code from schematic trim and oscillator runs at 27 C, then the schematic trim sweep at 0 and 70 C, model_drift bench, signoff sim at the five corners' process and supply, 2026-12-24
   * - Logic timing
     - setup slack 1.11 ns (slow) and 1.50 ns (fast), both on chop against the osc clock; hold slack 0.445 ns (slow) and 0.188 ns (fast), 0 route violations
     - routed logic, flow bench, signoff sim of 2026-12-25

The calibrated error at 3 sigma comes from the model, not from channel runs: each mismatch sample's trim sweep, oscillator (at 9 and 11 uA, in both chop states) and bias gain (splitter, buffer mirror and user copy at full scale) are simulated, and the model replays the search on them. The comparator is chopped: its offset enters the two halves of each window with opposite signs, so what remains of it is the mean of the two states' offsets. After done, osc_en powers the comparator down; its and the ramp's supply is then 0.034 uA at typical (stress bench, signoff sim, 2026-12-25).

The master's current rises about 0.32 %/K with the trim frozen (its core is PTAT over the rppd resistor), so the calibration holds at the temperature where it ran: a part calibrated at 27 C is 8.4 to 8.7 % low at 0 C and 13.3 to 14.7 % high at 70 C. Raise cal_start to calibrate again after the temperature has moved (see Recalibration); the code is kept, but the bias steps with the master while the trim searches (60.5 us). The noise figure is the current noise of one user copy (6 um by 8 um on vbn, drain at 0.3 V) after calibration at full scale, from .noise with the supply as input; the kit's rppd resistor does make noise in .noise (a scratch run of one rppd of 5.2 kOhm at 10 uA gave 9.30 nV per root hertz at 1 MHz against 9.28 for its 4kTR, and flicker noise below), but the master resistors' share of the bias noise was not split out.

Model against transistors
-------------------------

The model (model/) fits its parameters at each corner from that corner's trim sweep, oscillator runs at two currents in both chop states and bias gain deck, replays the search, and is set beside the whole channel at the same corner (model bench, nominal devices, extracted splitter). Both tried the same trial codes and counted the same edges in every window at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code, model and channel
     - Model
     - Channel
     - Model against channel
     - Counts in windows 1 to 6
   * - typical
     - 42
     - 10.204 uA
     - 10.204 uA
     - +0.001 %
     - 71, 87, 78, 82, 80, 81
   * - slow_cold
     - 63
     - 11.196 uA
     - 11.203 uA
     - -0.067 %
     - 53, 64, 72, 77, 79, 80
   * - fast_hot
     - 10
     - 9.383 uA
     - 9.384 uA
     - -0.009 %
     - 100, 85, 79, 82, 80, 81
   * - slow_lowres_hot
     - 26
     - 10.260 uA
     - 10.276 uA
     - -0.149 %
     - 85, 73, 79, 82, 80, 81
   * - fast_highres_cold
     - 53
     - 10.209 uA
     - 10.208 uA
     - +0.006 %
     - 61, 75, 84, 79, 82, 80

The figures come from the clean-clone run of commit 6ac5a30 (2026-12-26). At every corner one window counts exactly TARGET_COUNT (80), so one edge more in that window would end the search one code lower, about 1.6 % less current.

Bias copies
-----------

Load each of vbn and vbp with 10 pF to vss, the load for which the phase margin and settling in Figures hold. The least load that kept both loops stable in scratch runs of the pm testbench at the five corners is 1 pF on each line: there the p loop keeps 12.7 deg at full scale at fast_hot, and a 100 nA step into pforce overshoots by 51 % before it dies out. With 0.5 pF the p loop has -0.5 deg at full scale at fast_hot, so the line is not stable there.

A user copy is an NMOS on vbn of 6 um by 8 um, or a PMOS on vbp of 36 um by 4 um. It matches the splitter output within 1.5 % only with its drain at the force level: the voltage of out for the n copy, which is nref within the n loop's offset, 0.27 to 0.40 V over the corners and mismatch samples, and 0.31 to 0.49 V below vdd for the p copy. At a drain of 0.9 V the n copy reads +5.6 to +10.15 % (copy bench, 20 runs, signoff sim at the five corners, 2026-12-26). Cascode a copy whose drain can't sit near the force level.

A change of the splitter code moves the bias far past its new value before it settles (see Figures): after a step from full scale to 1/16 the n copy falls to about 12 % of its final current, and the p copy settles within 1 % after up to 3.42 us (settle bench, signoff sim at the five corners, 2026-12-26). Hold an amplifier whose bias must not collapse out of use for 3.5 us after you change the code.

Area
----

.. list-table::
   :header-rows: 1

   * - Part
     - um2
     - Source
   * - Splitter
     - 11,143
     - drawn, signoff's lvs figure (329.68 um by 33.80 um)
   * - Logic
     - 25,361 die (14,980 core, 6,269 of cells)
     - OpenROAD flow, flow bench, signoff sim of 2026-12-25
   * - Master, buffer, ramp and comparator
     - about 27,400
     - estimated, not drawn: twice the 13,700 um2 of device area in their schematics (MOS 3,800, rppd 1,090, MIM 8,820, summed from the schematics' W and L)

Plots
-----

Made by doc/plots.py from signoff sim runs of 2026-12-24 (trim bench at the five corners; channel, settle and taps benches at typical, nominal devices).

.. image:: plot_trim.png
.. image:: plot_calibration.png
.. image:: plot_settle.png
.. image:: plot_taps.png
.. image:: splitter_layout.png
