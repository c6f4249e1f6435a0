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
     - reset, low active; its release starts the calibration
   * - done, cal_fail
     - outputs
     - calibration ended; calibration can't have worked (a window with no oscillator edge, or a search ended at an end of the trim more than 2 counts from the target)
   * - trim[5:0]
     - output
     - the trim code found
   * - sclk, sdi, sdo
     - input, input, output
     - serial interface for the splitter code, 12 bits, most significant bit first; sdo for a daisy chain
   * - latch
     - input
     - high: the splitter code holds; low: it follows the shift register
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

Serial interface
----------------

The shift register takes sdi on the rising edge of sclk, most significant bit first; sdo leaves on the falling edge, so a daisy chain of N parts takes 12 N rising edges. latch high holds the splitter code while a word is shifted; latch low lets the code follow the word. sclk runs at up to 10 MHz, with sdi held 20 ns before and after each rising edge (the flow's constraint, met with 29.3 ns of setup slack at the slow Liberty corner and 0.18 ns of hold slack at the fast one, 5 % derate, flow bench).

Figures
-------

The master current is quoted after trim, the tap errors untrimmed. The MIM capacitor's process spread (the kit's cap corners, about +-10 %) moves the calibrated current one for one: the sign-off corners carry it as mim_scale, and cal_error_pct is judged against 10 uA times mim_scale.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source and run
   * - Calibrated bias current, typical
     - 10.22 uA (trim 42; 9.05 uA untrimmed)
     - schematic, channel bench, clean-clone run of 2026-12-25
   * - Calibrated current, every corner and 4 mismatch samples
     - 10.08 to 10.38 uA; worst error +5.92 % at fast_hot
     - schematic, channel bench, clean-clone run of 2026-12-25
   * - Calibration time
     - 57.0 us
     - schematic, channel bench, sign-off run
   * - Supply current while calibrating at full scale
     - 150.1 uA at typical
     - schematic, channel bench, clean-clone run of 2026-12-25
   * - Trim range and step
     - 8.54 uA (code 0, fast_hot) to 11.37 uA (code 63, slow_cold); largest step 1.86 %
     - schematic, trim bench, sign-off run
   * - Oscillator period at 10 uA
     - 91.1 to 112.4 ns (mean of the two chop states); comparator delay 1.94 ns at most (fast_hot)
     - schematic, oscillator and comparator benches, clean-clone run of 2026-12-25
   * - Comparator offset, 3 sigma of 30 samples
     - -5.27 mV at slow_cold (mean of the two chop states; each state alone about 9 mV sigma)
     - schematic, offset bench, clean-clone run of 2026-12-25
   * - Tap errors, 3 sigma of 30 samples
     - 5.32 % at worst (tap 4, fast_hot)
     - extracted splitter, taps bench, sign-off run
   * - Buffer phase margin, 10 pF
     - 56.8 deg at worst (p loop, full scale, slow_cold); 40.0 deg on the n loop at code 1, slow_lowres_hot (not met)
     - extracted splitter, pm and pm_codes benches, sign-off run
   * - Bias settling, 1/16 to full scale into 10 pF
     - 2.24 us up, 2.36 us down (slow_lowres_hot)
     - extracted splitter, settle bench, sign-off run
   * - Bias overshoot of a code step, 1/16 to full scale and back into 10 pF
     - going up, the n copy 49.6 to 67.1 % past its final value and the p copy 21.3 to 32.6 %; going down, the n copy 77.6 to 96.1 % below its final value and the p copy 61.8 to 76.9 %
     - extracted splitter, settle bench, signoff sim at the five corners, 2026-12-25
   * - Calibrated error, 3 sigma of 30 samples
     - +6.53 % at fast_hot, -2.23 % at the other end of the three corners
     - model fed with each sample's schematic trim sweep, oscillator runs in both chop states and bias gain, model_mc bench, clean-clone run of 2026-12-25
   * - Bias noise of a vbn copy at full scale, 0.05 to 150 Hz
     - 1.59 to 1.86 nA rms, 166 to 173 ppm of the copy's current (1.69 nA at typical); 178 to 208 pA per root hertz at 10 Hz, 18.6 to 21.5 at 1 kHz
     - estimate from .noise (the transient's devices are silent), extracted splitter and schematic master and buffer, noise bench, signoff sim at five corners, 2026-12-24
   * - Drift after calibration at 27 C, trim frozen
     - -8.39 to -8.66 % at 0 C, +13.33 to +14.67 % at 70 C (about +0.32 %/K)
     - model's code from schematic trim and oscillator runs at 27 C, then the schematic trim sweep at 0 and 70 C, model_drift bench, signoff sim at the five corners' process and supply, 2026-12-24
   * - Logic timing
     - setup slack 29.30 ns (slow) and 29.70 ns (fast), hold slack 0.436 ns (slow) and 0.184 ns (fast), 0 route violations
     - routed logic, flow bench (signoff sim)

The calibrated error at 3 sigma comes from the model, not from channel runs: each mismatch sample's trim sweep, oscillator (at 9 and 11 uA, in both chop states) and bias gain (splitter, buffer mirror and user copy at full scale) are simulated, and the model replays the search on them. The comparator is chopped: its offset enters the two halves of each window with opposite signs, so what remains of it is the mean of the two states' offsets. After done, osc_en powers the comparator down; its and the ramp's supply is then 0.034 uA at typical (stress bench, signoff sim, 2026-12-25).

The master's current rises about 0.32 %/K with the trim frozen (its core is PTAT over the rppd resistor), so the calibration holds at the temperature where it ran: a part calibrated at 27 C is 8.4 to 8.7 % low at 0 C and 13.3 to 14.7 % high at 70 C. Pulse rst_n to calibrate again after the temperature has moved; the bias steps while the trim searches (57.5 us). The noise figure is the current noise of one user copy (6 um by 8 um on vbn, drain at 0.3 V) after calibration at full scale, from .noise with the supply as input; the kit's rppd resistor does make noise in .noise (a scratch run of one rppd of 5.2 kOhm at 10 uA gave 9.30 nV per root hertz at 1 MHz against 9.28 for its 4kTR, and flicker noise below), but the master resistors' share of the bias noise was not split out.

Not made yet, and so not quoted: the model's agreement with the channel at each corner.

Bias copies
-----------

A user copy is an NMOS on vbn of 6 um by 8 um, or a PMOS on vbp of 36 um by 4 um. It matches the splitter output within 1.5 % only with its drain at the force level: nref for the n copy, 0.26 to 0.39 V over the corners (255.6 mV at fast_hot, 385.7 mV at slow_cold), and 0.31 to 0.47 V below vdd for the p copy. At a drain of 0.9 V the n copy reads +6.2 to +11.2 % (copy bench, 20 runs, sign-off run). Cascode a copy whose drain can't sit near the force level.

A change of the splitter code moves the bias far past its new value before it settles within 3 us (see Figures): after a step from full scale to 1/16 the n copy falls to a few percent of its final current. Hold an amplifier whose bias must not collapse out of use for 3 us after you change the code.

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
     - 21,372 die (12,155 core, 5,079 of cells)
     - OpenROAD flow, flow bench
   * - Master, buffer, ramp and comparator
     - about 26,000
     - estimated, not drawn: twice the 13,000 um2 of device area in their schematics (MOS 3,760, rppd 1,075, MIM 8,143)

Plots
-----

Made by doc/plots.py from signoff sim runs of 2026-12-24 (trim bench at the five corners; channel, settle and taps benches at typical, nominal devices).

.. image:: plot_trim.png
.. image:: plot_calibration.png
.. image:: plot_settle.png
.. image:: plot_taps.png
.. image:: splitter_layout.png
