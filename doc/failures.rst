Design failures
===============

Each entry gives what failed, why, and what was changed. Every figure is from the schematic unless an entry names the extracted splitter. Figures said to come from a scratch run were read once from a deck that was not kept; those that give no date were read while the first cut was designed. Figures said to come from the first-cut sign-off come from `signoff run signoff/temtrim.toml` on a clean clone on 2026-12-23.

Logic counted every clock edge twice in ngspice
-----------------------------------------------

In the first d_cosim run of the channel at typical (scratch run), the calibration logic ended its search after 31 us instead of 57 us, with each window 4.5 us long. The bridges into the logic had a band between their low and high thresholds, and a signal crossing that band passed through the unknown state, which Verilog takes as a rising edge on the way up (0 to x, then x to 1). Every clk and osc edge was counted twice. The bridges now have a single threshold at vdd/2, and the channel's figures are refused unless the trim code reads 100000 in reset, so that a logic that did not load or did not run can't pass.

Logic model did not load
------------------------

A d_cosim model given the compiled file's name without its .vvp extension only warned that the input and output counts did not match, and the run went on with every logic output at zero. The channel testbench names the file in full, and its figures are refused when the reset code is wrong.

Master current limited by the ladder replica
--------------------------------------------

In scratch trim sweeps at the five corners, a replica of 2 um by 8 um needed 1.31 to 1.37 V across it at 10 uA, above the supply, so the oscillator copy went into triode and isplit stopped near 6.2 uA on every code. The replica, and the splitter unit it copies, is now 10 um by 5 um (W/L of 2), which puts the splitter input at 0.79 V at slow_cold (scratch operating point).

Core ratio moved with the finger count
--------------------------------------

In a scratch operating point at typical, one wide core device of 16 fingers beside a diode of 2 fingers moved the voltage across the core resistor from 104 to 74 mV, because the kit's model has finger-dependent terms. The wide device is now eight copies of the diode.

Untrimmed spread widened by drain voltage
-----------------------------------------

The core diode sat at 0.1 to 0.2 V and the wide device at 0.5 to 0.9 V, and drain-induced threshold shift pushed the ratio of the untrimmed current between fast_hot and slow_cold to 1.75 (scratch trim sweeps). A cascode stack of the same ratio now holds the wide device's drain near the diode's, which brings the ratio to 1.62 (trim bench of the first-cut sign-off).

Start-up circuit never released
-------------------------------

One 0.15 um by 20 um pull-up carried as much as the sense device could sink, so the kick device went on injecting 1.1 uA at code 000000 (scratch operating point at typical). The pull-up is now two devices in series and the sense device is four times wider.

Trim carry too small with scaled switch widths
----------------------------------------------

Switches scaled in width from 28 um down to 0.875 um left the narrow top switch with a relatively large on-resistance, and the step from code 31 to 32 fell to 0.33 % at slow_lowres_hot (scratch trim sweep). Each switch is now 2^(5-k) copies of one device, with the largest segment at the top, so carries come out slightly small and never large.

Devices wider than the model's range
------------------------------------

The kit's MOS model is valid for a finger width of 10 um at most. In a scratch operating point at typical, a 40 um by 1 um PMOS diode with one finger sat at 0.52 V at 5 uA instead of about 0.37 V, and 16 um single-finger mirror devices in the oscillator testbench made the transient stop with 'timestep too small'. Every device now keeps its fingers at 10 um or less (ng).

NMOS leakage at 0 V gate
------------------------

The lv NMOS passes about 2 nA per square at 0 V gate at typical and 25 nA per square at fast_hot (the gm/ID sweep in build/sizing/mos.csv, L of 8 um), so a buffer mirror with W/L of 4.5 could not carry 2.4 nA. The n mirror is now W/L 0.75, the dump sink carries 50 nA extra, and the slew boost drives PMOS gates only. At fast_hot no NMOS spans 2.4 nA to 10 uA with its gate between 0 and 0.7 V.

Fixed-bias buffer amplifiers lose margin at low codes
-----------------------------------------------------

With a fixed amplifier bias and the 10 pF pole dominant, the second pole at the force node falls with the current. Each amplifier's tail now follows its loop's output current, and a capacitor from the force node to the gate sets the crossover, so both poles move together.

Buffer amplifier tail copied from its own output
------------------------------------------------

In a scratch operating point of the pm testbench at typical, the p amplifier latched with vbp at 0.15 V and both input devices in triode. The p tail now copies vbn, and the n and dump tail copies have a series limiter.

Slew boost leaked into the low codes
------------------------------------

In a scratch run of the settle testbench at typical, the scaled tail alone slewed 10 pF in about 7 us, so a dead-zone comparator adds tail current on a large error. Its first version leaked through NMOS sinks at equilibrium and spoiled the low-code margins. It now drives PMOS gates only.

Dump loop referenced to nsense
------------------------------

At code 0 nforce falls to 0 V, and a dump loop referenced to nsense had no crossover. It now references the ibias_n diode.

Ladder outputs at 0.4 V
-----------------------

In a scratch run of the taps testbench at typical, with out and dump held at 0.4 V, the ladder's last devices were in triode, and 7 mV between out and dump gave +65 % on tap 0. The reference is now near 0.3 V.

Comparator output resting at a rail
-----------------------------------

In scratch runs of the comparator testbench at the five corners, the first comparator's summing node rested at a rail and slewed 0.5 V on a current that grew by only 0.6 uA/ns, for 5 to 7 ns of delay. A transimpedance stage now holds the summing node near its threshold, for about 1 ns (1.42 ns at most in the first-cut sign-off). Cross-coupling of 0.45 or more in the first-stage loads collapsed the starved diode node, so it is 0.15. A feedback device of 15 um length or more let the stage saturate far from the trip, so it is 10 um with clamp devices.

Double trips at the fast corners
--------------------------------

The first release hysteresis used a long device whose gate edge coupled into the summing node. It is now a minimum switch in series with a long limiter.

One-shot ringing while trip was high
------------------------------------

A one-shot cleared by its own delayed output oscillated while trip stayed high. The clear is now blocked while trip is high.

Discharge charge injection
--------------------------

In a scratch run of the oscillator testbench at typical, the discharge switch released its channel charge into the ramp when it turned off, which cost 1.1 ns of dead time and started each ramp 4.6 mV low. The switch is 10 um with a half-size dummy on the ramp driven by the inverted gate.

Channel transient stopped at the comparator's trips
---------------------------------------------------

In scratch runs of the channel testbench, the whole-channel transient stopped with 'timestep too small' at the first or a later trip at every tried setting of step and truncation tolerance with the kit's default tolerances, and also with reltol=1e-4 at some corners and mismatch samples. A stress deck of the oscillator alone on a 1 Ohm supply for 20 us, at five corners with and without mismatch, failed in five of ten runs. The failures came as the comparator's transimpedance stage left its clamp near the trip. A charge tolerance of 1e-16 C (chgtol, default 1e-14) together with reltol=1e-4 passed all ten, so every testbench now runs with those options. The channel testbenches also set xtrtol=7, because XSPICE would otherwise cut the truncation tolerance to 1 and take three times the steps, drive vdd from an ideal source, and limit the step to 5 ns. Two causes in the oscillator were later found and removed (the next two entries), so chgtol is gone and most testbenches run at the kit's default tolerances with method=gear. The channel and offset testbenches still set reltol=1e-4 in their own decks, because at the default value the channel stopped at a trip at fast_highres_cold (19.4 us) and the slow offset ramp stopped 2 of 90 mismatch runs.

Buffer stuck at 1/16 at fast_hot
--------------------------------

In a scratch run of the pm testbench at fast_hot with the 1/16 code, the operating point had nforce at 61 mV and vbn at 0.20 V, with the n loop's gain at 0.11. The slew boost was on, its 3.8 uA flooded the amplifier's mirror load of W/L 1/16, and the input device on nsense was in triode. The mirror load is now W/L 1/4, which carries the boosted tail with the input pair saturated, and the margin at 1/16 is 68.5 deg at fast_hot in the first-cut sign-off. The systematic offset between out and dump at full scale grew from 2.8 to 5.2 mV at typical (scratch taps runs).

Latched one-shot stopped the transient at the trips
---------------------------------------------------

In a stress testbench of the oscillator alone (schematic, default tolerances, five corners with and without mismatch, scratch runs), 5 of 10 runs stopped with 'timestep too small' at a trip, and a copy of the same latch built from kit NOR cells still stopped in 4 of 10. With a plain gate discharge none or one stopped. The one-shot's feedback loop was the fault, not its sizing. The ramp cell now stretches the trip with no memory: the discharge gate is the NOR of trip and trip delayed by two slow inverters.

Release hysteresis stopped the transient at the trips
-----------------------------------------------------

With the new ramp cell, 5 of 10 stress runs of 10 us still stopped at a trip (schematic, scratch runs), always as the transimpedance stage left its clamp. The hysteresis switch on the summing node closed a regenerative loop there. Without it none of 10 runs stopped over about 1,000 trips. The stretch in the ramp cell rides out a short release, and the periods show no double trips.

Channel stopped at a trip with 10 ps bridge delays
--------------------------------------------------

At default tolerances the channel at typical stopped at a trip at 22.8 us (schematic, scratch run). The logic's input bridges now wait 200 ps, so that the breakpoint each edge forces falls after the oscillator's fast edges, and the same deck ran through at typical and fast_hot. That the delay is the cure is inferred from those runs.

Comparator offset of 9.6 mV sigma
---------------------------------

Thirty mismatch samples of the offset testbench gave 9.6 mV sigma at typical and 35 mV at 3 sigma at fast_hot (schematic), from the small first-stage loads. Larger loads at 0.5 um cut it to 20 mV at 3 sigma with the delay unchanged, and at 1 um to 12 mV with 2.7 ns of delay at slow_lowres_hot (scratch runs). Sizing alone could not reach 6 mV within 2 ns and the supply budget. A chopped comparator was then tried: the calibration logic toggled chop at every osc edge and cleared it with the counter, and chop swapped the input pair's gates and the output polarity while the ramp was discharged. On the offset testbench it gave 0.8 mV at 3 sigma at slow_cold, but the whole-channel transient stopped at the chop edges at the default tolerance (typical at 3.67 us, slow_cold at 16.6 us) and took about 1,400 timepoints a microsecond at reltol=1e-4, so it was taken out and the row is open.

Pass gates driving the output stage
-----------------------------------

The chopped comparator first selected its output polarity with pass gates that drove the output stage directly, and 3 of 90 offset runs stopped at a trip in the swapped state (schematic, reltol=1e-4). The pass gates now select between the first two gain inverters and a third inverter drives the output stage. At reltol=1e-4 a few runs still stopped, at any state and at random times, and any small change of a capacitor moved the failures. At the kit's default tolerances all 90 runs completed. The chopper was later taken out (previous entry).

A second transient in one run stopped at its trip
-------------------------------------------------

The offset testbench first ran one transient for each chopper state. Whichever state came second stopped with 'timestep too small' in some samples, and the same state alone completed. The testbench now holds both states in one transient and swaps them between trips.

Chop bit in the wrong place of the output vector
------------------------------------------------

d_cosim maps the logic's output vector from its highest bit, so chop, added as bit 21, had to come first in the bridge lists. Listed last, it shifted every output by one, and the channel's figures were refused because trim read 110000 in reset.

Wiring pSD spacing between ladder units
---------------------------------------

With 0.62 um between the units' active areas, the kit PCell's pSD edges came 0.26 um apart against the 0.31 um of rule pSD.b, for 50 errors in the kit's KLayout deck. The gap is now 0.70 um, a pitch of 6.38 um.

Buffer settling limited by the force device
-------------------------------------------

With a capacitor from the force node to the gate, the 10 pF line settles no faster than the force device's gm/C, a 0.9 us time constant at 1/16 (schematic, scratch settle runs), so a 1 % downward step needs about 8 us whatever the tuning. Each amplifier is now symmetric, with a 3 pF capacitor from the force node into the low-impedance diode on the reference side, and its mirrors return 8 (n) or 4 (p) times that current to the line.

Buffer mirror ratios off by 20 to 30 %
--------------------------------------

Ratios built from one 16 um finger, beyond the model's 10 um, or from unequal finger counts were off by 20 to 30 % (schematic, scratch operating points). Every ratio is now made of repeated equal units.

Slew boost leakage at the low codes
-----------------------------------

The boost devices of W/L 24 leaked about 1.7 nA when off (gm/ID sweep, fast_hot), which flooded the low-code tails. They are W/L 2 now.

Force level floating on 9 nA
----------------------------

The first tracking force level subtracted the cascode bias current (1.14 uA) from the follower's sink (1.15 uA), so the follower carried 9 nA and nref moved with every mismatch draw: 280 to 359 mV over four samples at typical (copy testbench, extracted splitter). At fast_hot the higher level put the ladder's last devices in triode, and tap 4 reached 14.7 % at 3 sigma of 30 samples against 10 % (taps testbench, extracted splitter). nref is now a diode at a defined 2 uA, 254 mV at fast_hot, and tap 4 reads 5.3 % at 3 sigma there.

Force level coupling from the amplifiers
----------------------------------------

The force-level node, about 80 kOhm, picked up the amplifiers' gate-drain coupling, and pm_p_full read 36 deg with the other loops closed (schematic, scratch pm run). It now has 2 pF to vss.

Trim search that did not fail
-----------------------------

Without i(visplit) in a testbench's save list, the trim search only logged an invalid expression and the run went on at the reset code. The search now saves its own vectors and prints the master current it found.

Channel transient at the default tolerances
-------------------------------------------

With the three causes above removed, the channel at the kit's default tolerances still stopped with 'timestep too small' at some trips (schematic with the extracted splitter, scratch runs on 2026-12-24). At fast_highres_cold it stopped at 19.4 us as the transimpedance stage left its clamp, 5 mV before the trip, after a run of 5 ns steps on the ramp. A stress testbench of the oscillator alone over 60 us stopped at all four corners tried (typical at 3.2 us). Each of these options was tried alone on it and still stopped at one corner or more: method=trap, chgtol=1e-16, abstol of 1e-10 or 1e-11, gmin=1e-10, rshunt=1e9, cshunt=1e-15, maxord=1, and itl4 of 50 or 200. With vntol=1e-5 (default 1e-6) it ran through at all four corners, in 39,737 timepoints at typical, and reltol=1e-4 ran through at the two corners it was tried at (typical and fast_hot). On the whole channel, vntol=1e-5 with abstol=1e-10 ran fast_highres_cold through in 35,900 timepoints with the same trim code and current as at reltol=1e-4 (code 52, 10.087 uA), but typical stopped at 17.9 us, and with a 10 or 20 ns step limit near 20 us; vntol=1e-4 stopped at 51.9 us. In the circuit, clamp devices with their bulk at vss (NMOS) or at vdd instead of on the summing and output nodes, or no clamps, did not cure it: at vntol=1e-5 and abstol=1e-10 typical stopped at 53.9, 6.0 and 58.1 us, and fast_highres_cold with the NMOS clamps at 46.5 us. With reltol=3e-4 added, typical ran through in 57,911 timepoints, but in a screen of the sign-off's channel runs 7 stopped before any had finished, and the screen was ended. At reltol=1e-4, raising the truncation tolerance from 7 to 20 (xtrtol) stopped typical at 26.2 us; at 50, typical ran through in 43,225 timepoints with the same code and current, but in the same screen 2 runs stopped before any had finished. The stops that ngspice gave no node for ('cause unrecorded') came as the transimpedance output rose out of its clamp towards the first gain inverter's threshold. At reltol=1e-4, the KLU solver (.options klu) took 140,310 timepoints and 1424 s at typical, no faster than the default solver's 140,337 and 1415 s, and method=trap took 99,832 timepoints and 1312 s but ended one trim code lower (code 40 for 41, -0.36 % for +0.92 %), so one decision moved. None of these changes was kept: the channel decks keep reltol=1e-4 with gear, which ran all 18 channel runs of the sign-off run through.

Channel stalled by a wide d_cosim output
----------------------------------------

With the serial interface, the d_cosim wrapper first carried the shift register's parallel word too, 35 output bits. The channel run at typical (four mismatch samples beside it) had used 49 CPU-minutes each when it was ended, against 24 for a whole run before. Scratch runs of the channel deck to 20 ns then either did not end in 40 s or ended with 74 accepted timepoints, against 159 with the earlier 21-bit wrapper, and which of the two happened changed from run to run and with the load of the machine. A 1 ps delay on the wrapper's inputs did not help (six runs, none ended). With the word left out of the wrapper (23 bits), six runs at once each gave 159 timepoints. The word stays a pin of temtrim_logic, of its benches and of the flow. Why a wider vector stalls d_cosim was not looked into; the runs point at widths over 32 bits, but 33 to 34 bits were not tried.

Logic bench left on the old trim law
------------------------------------

When the model's master went from a geometric law (current at code 63 and a step ratio) to the segmented law (a fixed resistance and one resistance per trim bit), the generator of the logic bench's corner table still read the old law's fields. The bench was not rerun after the change, and no test ran the generator, so the sign-off in CI could not measure logic_bench or logic_reset, and the planted SAR-decision fault could not be judged. The generator now writes each corner's segments, the bench's oscillator sums them as the model does, and a test runs the generator on the committed block figures. After the fix, `signoff sim signoff/temtrim.toml logic` gave 0 failures of 108 checks and 0 unknown bits (2026-12-24).

Oscillator timed from a threshold that a sample never reaches
-------------------------------------------------------------

The first cut of model_mc took the oscillator's period and dead time from the ramp's 0.4 V crossings, as the oscillator bench does at nominal devices. With mismatch, a comparator whose offset is negative trips below 0.4 V, so the ramp never crossed it and 13 of 30 samples at typical failed to measure. model_mc now times the first osc edge from the ramp's extrapolated start and the period between osc edges, at two currents, and fits the model's charge, dead time and delay from those.

Oscillator testbench stopped at its mirror's gate
-------------------------------------------------

At the default tolerance, 5 of 90 mismatch samples of model_mc stopped with 'timestep too small' in the oscillator testbench, and with reltol=1e-4 2 still did (slow_cold sample 7 and fast_hot sample 28 at 9 uA), at node mref, the gate of the testbench's own current mirror, which had no capacitance beyond its devices'. The mirror's gate now has 2 pF to vdd, as the master's gate line holds the copy in the channel, and model_mc runs at reltol=1e-4: all 90 samples ran. In the oscillator bench at nominal devices the periods moved by 0.12 % at most and the dead times by up to 3.9 % (block figures regenerated from a run of 2026-12-24); the model's codes from the block figures stayed the same at all five corners.

Channel stopped at one mismatch sample after the serial interface
-----------------------------------------------------------------

With the serial interface's pins driven from a kit buffer whose input was tied low, the channel at typical sample 4 stopped with 'timestep too small' at node vref at 14.2 us (clean-clone `.ci/run`, 2026-12-24), and a scratch rerun of the same deck stopped at the same time, so the stop is repeatable. A channel run at typical also took 140,358 timepoints against 140,337 before. With 10 pF on vref instead of 1 pF, fast_hot stopped at 13.0 us instead. With the buffer's input tied high, so that sclk and sdi are held high (no sclk edge comes after reset, and a shift would bring in ones), the bench's analog part is the one that ran all 18 channel runs before: typical took 140,337 timepoints with code 41 and 10.092 uA, and typical samples 1 and 4, fast_hot, slow_cold, fast_highres_cold and slow_lowres_hot sample 1 ran through (scratch runs of the sign-off's decks, 2026-12-24). The other channel runs were left to the next sign-off run.

Comparator oscillating after done
---------------------------------

After done, osc_en cut only the comparator's bias current. The transimpedance stage and the gain inverters stayed on vdd with their inputs open, biased themselves at their switching point, and the chain oscillated: in a deck of the ramp and comparator alone at typical, gain_third swung rail to rail with a period of 4.75 ns and the comparator drew 12.9 uA on average with 89 uA peaks, and at fast_hot 33.8 uA with 147 uA peaks. In the channel the spikes landed on the supply, and the last 5 us of a run, after done, took about 56,000 of its 134,000 timepoints. osc_en now powers every stage down: the bias gate line is pulled to vdd, the transimpedance stage loses its supply through a header, the summing node is held low, and the output is held low through the hold gate, so every node sits at a rail. On the stress deck, the comparator's and ramp's supply after osc_en falls is 0.004 to 0.088 uA over the five corners and four mismatch samples each, averaged over the last microsecond (scratch stress runs with an ideal charging current, 2026-12-25); the stress bench prints it as idle_ua.

Stops at the trips traced to a poisoned Newton iterate
------------------------------------------------------

With ngspice's debug output on, every stop with 'timestep too small' in the stress deck at the default tolerances began with a node voltage that was not a number ('node run is nan'), after which every retry at a smaller step started from the same iterate. The MOS models are compiled Verilog-A without voltage limiting, and ngspice restarts a rejected step from the last iterate rather than from the last accepted point, so one iterate that drives a device into overflow ends the run. The node that ngspice names is then only the first node it checks. A behavioural comparator with the ramp cell's transistor logic stopped in 19 of 20 runs, and with the ramp cell's logic made behavioural and only its switch left as a transistor none of 6 stopped, so the stops come from fast logic transitions as such, not from one stage. Capacitance of 10 fF on every logic node of the ramp cell, wider delay inverters, a single-finger discharge switch, an ideal timing capacitor and removing the dummy switch did not help. Tighter tolerances keep the steps short enough: see the channel tolerance below.

First chopped comparators
-------------------------

Chopping with the output polarity swapped after the gain inverters let the transimpedance stage switch in the opposite direction in one state, and that state stopped far more often: 8 of 20 stress runs at reltol=1e-4 with a bleed on the loads, against 0 of 20 for the unchopped comparator with power-down alone. With the copies and the PMOS mirror swapped as pairs by transmission gates, so that the side carrying the ramp always feeds the mirror's diode, every stage switches the same way in both states, and 0 of 20 runs stopped at reltol=1e-4. Each chop edge then still passes the summing node through the opposite polarity while the loads swap: with a blanking delay of two slow inverters (about 1.5 ns) a second discharge fired 1.7 to 3.4 ns after the chop edge in every run, which would add a count; with four inverters (about 3 ns) no run showed it. The transmission gates first slowed the comparator to 2.5 ns at slow_lowres_hot; smaller switches and a NOR2 output after a hold gate brought it to 1.81 ns at fast_hot (comparator bench, chop low, 2026-12-25).

Channel tolerance with the chopped comparator
---------------------------------------------

On the stress deck with the final comparator (20 us, five corners, four mismatch samples each), reltol=1e-4 alone stopped 2 of 20 runs, reltol=2e-4 stopped 8 of 20 with an earlier version, and reltol=1e-4 with chgtol=3e-15 stopped none, at 213 timepoints a trip against 152 (scratch runs, 2026-12-25). The channel decks take reltol=1e-4 and chgtol=3e-15.

Splitter layout builds side by side removed each other's kit file
-----------------------------------------------------------------

In a clean-clone `.ci/run` the splitter configuration's two planted faults build the layout at the same time, and one build failed with "No such file or directory: '/tmp/via_stack_code_pre.py'" from the kit's PCell library, so the fault counted as not caught. The library writes each preprocessed PCell module to a fixed name in the system's temporary folder and removes it after loading it, so two KLayout runs remove each other's file. layout/splitter.py now gives each KLayout run its build's own temporary folder (TMPDIR); `signoff run` of the splitter configuration then passed with both faults caught (2026-12-25).

Channel cost at the default tolerances, fourth attempt
------------------------------------------------------

Scratch stress runs of 2026-12-25 (ramp and final comparator fed by the master, 20 us, five corners with four mismatch samples each, kit's default tolerances unless named) showed that no tolerance or feed change near the default runs through:

- final comparator: 15 of the 18 runs that ended stopped (2 runs were ended unfinished);
- the master's multi-finger devices split into single-finger instances: 9 of the 12 that ended stopped;
- fed from an ideal 10 uA: 11 of 20 stopped; without the chop logic: 12 of 20; with a behavioural comparator (8 us): 14 of 20;
- a charge tolerance alone, 3e-15 C: 5 of the 6 that ended stopped; 1e-15 C: 3 of 5;
- reltol=1e-4 with the truncation tolerance at 20: 3 of 8; the truncation tolerance at 2 at the default reltol: 6 of 10.

The stops repeat: eight stopped runs replayed from their decks stopped at the same time. In each, the last accepted steps were 1 to 5 ns along the ramp, and the step that failed spans the comparator's decision; from there the Newton iteration reaches an iterate that is not a number, and ngspice retries every smaller step from it. With the step limited to 1 ns, all eight ran 1.5 us past their stop; with 2 ns, two still stopped; an iteration limit of 4 or 6 (itl4) changed nothing; a capacitor on a node that follows a bump in the ramp voltage (a step governor in the testbench) kept 3 and 4 of the 8 stopping. A 1 ns limit would cost about 100 steps on each ramp, as many as a trip takes now, so none of these was kept.

At the channel decks' tolerances (reltol=1e-4, chgtol=3e-15) a period costs about 210 timepoints at typical on the stress deck with nominal devices. With a behavioural comparator it still cost 130; without the ramp cell's stretch, 189; without its dummy switch, 193; with a 25 ns step limit instead of 5 ns, 204. Each part of the oscillator takes a share and none most of it, so the channel's 109,382 timepoints stay against the budget of 30,000.

Channel cost at the default tolerances with a 1 ns step limit
-------------------------------------------------------------

A fifth attempt ran the stress testbench (ramp and final comparator fed by the master, 20 us, five corners with four mismatch samples each) at the kit's default tolerances with the step limited to 1 ns, which had run eight stopped decks through. Two of the 20 runs still stopped (slow_lowres_hot sample 2 at 13.2 us and fast_highres_cold sample 1 at 8.0 us), and the runs that went through took 118 to 186 timepoints a trip (median 150) against about 213 at the channel decks' tolerances (scratch runs, 2026-12-25). The saving is about 30 % of the trips' share, not the factor of 3.6 that the 30,000 budget needs, and the stops remain, so the channel decks keep their tolerances.

The MOS and resistor models are compiled Verilog-A, which ngspice loads without a predictor: after a rejected step, every device restarts from the last Newton iterate, so one iterate that overflows ends the run. That is why no tolerance near the default has run every sign-off deck through.

Cheaper clk edges moved the logic's time back
---------------------------------------------

The channel testbenches' clk is a pulse of 100 ps edges through a kit buffer, and each edge costs about 40 timepoints, 8 % of the timepoints of a channel run's first 12 us at typical (scratch run, 17,343 timepoints). Two cheaper clocks were tried and both were taken out again:

- A digital source (XSPICE d_osc) wired straight into the logic took 15,953 timepoints over the same 12 us with the same count and decision. In the clean-clone `.ci/run` of 2026-12-25 (commit cabfbfd), 13 of the 18 channel runs stopped between 3 and 68.5 us, each at a clk edge, with "time reversal ... in Icarus Shim VPI": the logic's simulator had taken a clk event inside an analog step that ngspice then rejected, and it can't go back in time.
- A sine through the logic's input bridge took 15,944 timepoints over the 12 us and 101,699 over a whole channel run at typical (signoff sim, code 42 and 10.224 uA as before). In the next clean-clone run (commit c23402a) slow_lowres_hot sample 4 stopped with the same error at 39.5 us while nine other channel runs had finished, and the run was ended.

The pulse clock through a kit buffer ran all 18 channel runs of the clean-clone run of commit 16108fc, so it stays; the cost it adds stands in the channel's timepoint row of signoff/pending.

Slower edges on the same pulse (5 ns instead of 100 ps, into the same kit buffer) took 17,581 timepoints over the first 12 us against 17,343, with the same count and decision (scratch runs of the channel deck at typical, 2026-12-25): the buffer still switches in tens of picoseconds, and the source's corners add breakpoints, so the 100 ps edges stay.

Model one edge above the channel in every window
------------------------------------------------

The model bench's first runs (`signoff sim signoff/temtrim.toml model --corner typical,fast_hot`, 2026-12-25) gave error_pct of -1.28 % at typical (model code 41 against the channel's 42) and -1.81 % at fast_hot (8 against 10). At each of the channel's twelve trial codes the model counted one edge more than the channel. At fast_hot the fifth window decided differently (81 against the channel's 80 at code 10), and the last window, one code lower than the channel's, took the model to code 8.

The charging current was not the cause. A master at code 42 feeding the ramp and comparator directly (scratch run, typical) charged the ramp with 10.278 uA, against the model's 10.279 uA from the trim sweep and the copy match, but its period was 99.01 ns, against the channel's 99.07 ns and the model's 97.94 ns. The oscillator testbench fed the ramp straight from the replica device. In the channel the master's enable switch sits between the replica and the ramp, and the parent puts a 15 fF wire estimate on the ramp node, which together add about 11 fC to the charge at the trip. With the switch and the wire estimates in the oscillator testbench (scratch runs at fast_hot), the model's period at each of the channel's six trial codes came within 0.14 % of the channel's, and every count was equal.

The oscillator testbench now feeds its ramp through a copy of the master's switch and carries the channel's wire estimates on that path. Its period rose from 101.13 to 102.25 ns at typical and from 91.18 to 92.30 ns at fast_hot. The model bench then gave error_pct of +0.001 % at typical and -0.009 % at fast_hot, with the channel's code and the channel's count in every window at both corners.

Bias code steps with catches on both sides of the n force node
--------------------------------------------------------------

The settle bench's overshoots come from the force nodes leaving their range during a code step (design review, R12). The first attempt held nforce near nref with two catches driven by the slew-boost comparator. Above nref + 30 mV a switch took the splitter's excess from nforce into nd2, whose mirrors return eight times it to vbn. Below nref - 10 mV a follower sourced the force device's excess into nforce from a PMOS diode, and a mirror of that diode fed the same current into nd1, so that vbn fell in proportion to the excess and stopped when the force device carried the code's current. xnboost_b was taken out. Both comparators ran at a 1.6 uA tail instead of 0.4 uA, so that their outputs swing within about 30 ns. The p loop's input (xpcopy, its tail copy and its diode biases) followed vbn through 90 k of rppd and 2 pF, the p comparator tripped about 15 mV out and xpboost was twice as wide. The settle bench gave, at commit a52638b (signoff sim at the five corners, 2026-12-25):

=================  ===============  ===============  ============  =============
Corner             Up, n / p        Down, n / p      Settle up     Settle down
=================  ===============  ===============  ============  =============
typical            4.6 / 0.0 %      12.3 / 17.4 %    1.51 us       2.61 us
slow_cold          3.8 / 0.0 %      19.6 / 18.2 %    1.83 us       2.61 us
fast_hot           1.2 / 0.8 %      7.0 / 13.5 %     0.81 us       2.81 us
slow_lowres_hot    4.3 / 5.1 %      16.7 / 26.6 %    1.62 us       2.63 us
fast_highres_cold  4.5 / 0.0 %      9.4 / 11.1 %     1.77 us       2.64 us
=================  ===============  ===============  ============  =============

It was not kept. At rest the low codes at fast_hot hold nforce tens of millivolts below nref (48 mV at code 8 in the first cut), so the low-side catch held the force node 20 mV below nref at codes 0 to 32 and fed the force device, whose gate rose to 63 to 75 mV against 0.9 to 69 mV in the first cut. The n loop there read 9.2 deg at code 1 and 21 deg or less up to code 16, and pm_codes.unreachable_codes read 0 only because the catch carried the force device. At slow_lowres_hot the force gate sat at 43 mV at code 0 (pm_codes bench, signoff sim at the five corners on the same commit). The diode that feeds the catch also needs a 0.1 uA keeper (xnlow_keep): without it, the operating-point search of the pm bench at slow_cold failed at full scale, pulled the diode down on its way, and left nforce and pforce at vdd with every loop out of regulation (scratch runs).

Bias code steps with the low-side catch enabled after a trip
------------------------------------------------------------

The second attempt gated the low-side catch's mirror with a PMOS switch whose gate was coupled to the comparator's low-side output by 0.5 pF and pulled back to vdd by 19 nA, so that the catch worked for about 1 us after a trip and never at rest. Everything else was as in the first attempt. At commit 02330c3 (signoff sim at the five corners, 2026-12-25) the settle bench gave:

=================  ===============  ===============  ============  =============
Corner             Up, n / p        Down, n / p      Settle up     Settle down
=================  ===============  ===============  ============  =============
typical            4.7 / 0.0 %      17.2 / 21.7 %    1.52 us       2.53 us
slow_cold          no value         no value         no value      no value
fast_hot           1.2 / 0.7 %      15.4 / 29.1 %    0.81 us       2.52 us
slow_lowres_hot    4.3 / 5.1 %      20.6 / 31.8 %    1.62 us       2.59 us
fast_highres_cold  4.6 / 0.0 %      16.7 / 14.1 %    1.78 us       2.51 us
=================  ===============  ===============  ============  =============

It was not kept. The catch worked for less of the landing than in the first attempt, so the downward step fell further, and at slow_cold the bench found no operating point. On the pm_codes bench at fast_hot (same commit) the n loop had no margin at codes 1, 2, 4 and 8: without xnboost_b nothing pulls the force gate to vss there, so it sat at 19 to 22 mV and those codes counted as reachable while the loop could not regulate them.

Bias code steps with the high-side catch alone
----------------------------------------------

The third attempt kept only the parts that act at rest on no code: the high-side catch into nd2, the comparators at a 1.6 uA tail with their first-cut dead zones, and the p loop's input filter, here 97 k of rppd (87 k to 106 k over the resistor corners) with 2 pF. xnboost_b, xpboost and the p comparator's threshold were as in the first cut. At commit 31dc5db (signoff sim at the five corners, 2026-12-25) the settle bench gave:

=================  ===============  ===============  ============  =============
Corner             Up, n / p        Down, n / p      Settle up     Settle down
=================  ===============  ===============  ============  =============
typical            4.8 / 0.0 %      85.4 / 30.9 %    1.70 us       2.45 us
slow_cold          3.9 / 0.0 %      84.3 / 35.9 %    1.98 us       2.63 us
fast_hot           1.3 / 0.0 %      69.4 / 31.2 %    1.07 us       2.61 us
slow_lowres_hot    4.5 / 3.3 %      77.2 / 56.4 %    1.50 us       3.50 us
fast_highres_cold  4.6 / 0.0 %      88.1 / 13.3 %    1.91 us       2.51 us
=================  ===============  ===============  ============  =============

Every other buffer row that the first cut meets was met at the same commit. The pm bench read 56.71 deg at worst (p loop, full scale, slow_cold, against 56.76 deg in the first cut), and pm_codes read 69.7 deg on the n loop (code 128, fast_hot), 56.7 deg on the p loop and 70.3 deg on the dump loop, with codes 1, 2 and 4 unreachable at fast_hot as before. The code-1 point at slow_lowres_hot, 40.0 deg in the first cut, read 133.5 deg, with nforce 54 mV below nref instead of 39 mV. copy_at_force_n read 0.95 % at worst and copy_at_force_p 2.24 % (fast_hot sample 1, 2 of 20 runs outside), against 2.53 % and 3 of 20 in the first cut, and the noise bench read 1.59 to 1.86 nA rms over 0.05 to 150 Hz. The taps bench was not run.

It was not kept, because bias_settle_down missed at slow_lowres_hot. There the resistor's low corner shortens the filter to 0.17 us, the p copy falls 56 % below its final value and settles at 3.50 us. Scratch settle runs of the same circuit with an ideal 100 k gave 2.84 us there and 87 k gave 3.52 us. The buffer is the first cut again.

Buffer loops measured with the capacitor path closed
----------------------------------------------------

The pm and pm_codes testbenches opened each loop between the force and sense ports and read v(force)/v(sense). The feed-forward capacitor leaves from the force node, so its path stayed closed, and the benches read 96.8 deg for the n loop at full scale. Broken between the amplifier's output and the bias line, with a voltage and a current injection, the loops of that buffer had 17.1 to 31.8 deg (n, full scale), 43.2 to 46.1 deg (n, 1/16) and 32.2 to 40.9 deg (p, full scale) (signoff sim of the pm bench at five corners, 2026-12-26), and a 100 nA step into the n force node at full scale overshot by 62 % of the step at typical (pm_step bench). A break at the force device's gate gave the same full-scale figures, but at 1/16 the tail and diode-bias copies left closed on the line put a right-half-plane pole into the opened network (scratch runs at typical), so the benches break at the line.

The n loop crossed over near 7.5 MHz at full scale, where the force node's 0.3 pF against the reference diode's impedance, and the mirror nodes, added about 70 deg of lag. Lowering the mirror ratio to 3, raising the diode bias and taking 5 pF capacitors (first attempt, scratch runs) gave 60 deg or more at every corner and crossing, but bias_settle rose to 3.0 to 5.2 us and bias_settle_down to 4.7 to 5.6 us: the 1/16 loop crossed over near 0.6 MHz, and the zero at gm_in/C_ff leaves a slow component of about 0.5 us (an estimate from the sizes). Ten output units with 2.2 kOhm of degeneration give a ratio of 7.0 at 1/16 and 5.2 at full scale (typical), which keeps the 1/16 crossover at 0.95 to 1.23 MHz and brings the full-scale crossover to 2.9 to 3.8 MHz. The diode bias rises to 1.6 uA at full scale; the tail is twice the output current, capped at 1.6 uA; cascodes whose gates sit one VGS above each diode hold both output devices at their diode's drain voltage, and the PMOS source mirror has matched cascodes, which took the full-scale offset of out against nref from up to 25 mV without them to 3 mV at most (scratch operating points at five corners). The random offset grew with the diode bias: 9.7 mV sigma at full scale at typical and fast_hot against 3.4 mV before (30 scratch samples each), because the mirrors' mismatch now acts on a standing current three times the input pair's share; the copy testbench shows it in copy_at_force_p, whose p loop copies vbn into a drain held at nref. With their cascode gates biased only through the diode bias, the n loop took about 10 us to start from code 0 (the channel's bias copy read 0.02 uA at the end of the first window, scratch run); 25 nA into each gate brings it up within 3 us. The p loop has 4.8 kOhm of degeneration on a mirror of 5, a tail capped at 3 uA with a diode bias of 0.2 uA, 4 pF, input devices of 2.5 um and a boost of 0.25 uA.

Further attempts at bias_settle_down, each in scratch settle runs at two or more corners and not kept: a larger n boost (the n copy settled in 3.5 to 4 us), a p boost into the p tail (the p copy fell to zero and settled in up to 5.8 us), a p tail following a filtered copy of vbn (4.3 to 5.6 us), a p boost of 1 to 3 uA onto vbp (3.8 to 4.9 us), a sink boost onto vbn (a relaxation oscillation at 1/16), a source follower that feeds the n reference diode when the capacitor pulls current out of it (full-scale margin up to 68 deg, but bias_settle_down 3.9 to 5.1 us), more or less p mirror gain (2.8 to 3.8 us) and a p cascode gate referred to the supply (2.9 to 3.5 us). In that design the p copy followed the n loop's undershoot of vbn after a falling step and settled 0.5 to 1.3 us after the n copy, so bias_settle_down missed at four corners (3.14 to 3.52 us).

Channel record with two equal times
-----------------------------------

In the clean-clone run of the sign-off on 2026-12-26, the channel run at slow_lowres_hot took a step of under 1e-15 s at an oscillator trip 16.527 us into the run. wrdata prints time with ten digits after the point by default, so two rows read 1.6526931162e-05, the post refused the record as not strictly increasing, and master_every_corner, calibration_done, copy_drains and model_agreement had no value at that corner. The channel, channel-ramp and stress decks now print 15 digits (numdgt), which tells such steps apart; the post's check stays as it was.

Calibrated error after the buffer repair
----------------------------------------

The project's CI run of dcfe462 (2026-12-26) read model_calibrated_error at +8.12 % at fast_hot (3 sigma of 30 samples), against +7.42 % in signoff sim of 2026-12-25 with the buffer whose loops had 17 to 46 deg. The bias gain that the model takes from each sample carries the n loop's offset of the force node against nref. With mismatch on one group of the buffer's devices at a time (30 scratch operating points each, fast_hot, full scale), the offset was 8.44 mV sigma from the two amplifier diodes, 2.72 from the output units, 1.82 from the PMOS source mirror, 1.68 from the diode bias, 1.36 from the degeneration resistors, 1.24 from the input pair and 0.20 from the cascodes; 9.7 mV with all of them. The diodes are 2 um by 1 um at 1.6 uA of bias plus the signal, for a fast node at full scale, so each diode's threshold mismatch reaches the input at about the ratio of the diode's gm to the input pair's. At fast_hot the n force device sits in triode, and a 6 um by 8 um copy's current moved 0.085 %/mV with an offset put in series with the sense input (0.021 %/mV at typical, 0.018 %/mV at slow_cold; scratch operating points).

Attempts, each in scratch runs (loops broken at the line at typical, fast_hot and fast_highres_cold; settle at typical; offset from 30 samples at fast_hot), none kept:

* Diode bias capped at 0.8 uA instead of 1.6: offset 8.10 mV sigma; n loop 57.0 deg at full scale at typical, against 62.0 with the kept buffer.
* Diode bias capped at 0.4 uA: n loop 50.5 deg at full scale at typical.
* Diode bias capped at 0.8 uA and the tail cap raised from 1.6 to 2.4 uA, for more input gm: offset 6.91 mV sigma, but the tail's limiter then passes more at 1/16 too, and the n loop had 51.2 to 53.3 deg there; with 3.3 kOhm of degeneration 47.3 to 49.7 deg, and with a tail cap of 3.2 uA 41.8 to 44.2 deg.
* The same with the tail copying the output current once instead of twice: 64.2 to 64.6 deg at 1/16, but 55.6 deg at full scale at typical and bias_settle_down 3.40 us at typical (2.80 us kept).

Less offset at the same node speed needs less gm in the diodes against the input pair's, which these four change only together with the loops' gain.

Force level of the force device's length
----------------------------------------

The offset was not the larger part of the miss. The 30 fast_hot samples of that run averaged +5.40 % (sigma 0.91 %), and their bias gain, the user copy at 0.3 V against the splitter's input current, averaged 1.0225, against 0.9961 at typical and 0.9860 at slow_cold. At fast_hot nref, from a diode 2 um long, sat at 258 mV on average, where the force device works at the edge of triode: there the bias gain is high, and it moves most with the loop's offset. Each sample's bias gain deck was run again with only nref's source changed, and each sample's error scaled by the change of its bias gain (scratch runs, 30 samples at each of typical, slow_cold and fast_hot, the samples' netlists from that run):

==========================  =========================================  ==================================
nref from                   out at fast_hot, typical, slow_cold (mV)   error at fast_hot, mean and 3 sigma
==========================  =========================================  ==================================
diode 2.4 um by 2 um        258, 322, 380                              +5.40 %, +8.12 %
ideal 0.30 V                295, 297, 299                              +2.97 %, +5.16 %
diode 7.2 um by 8 um        242, 294, 341                              +7.10 %, +10.84 %
diode 6.0 um by 8 um        260, 312, 358                              +5.20 %, +7.73 %
diode 5.4 um by 8 um        272, 322, 368                              +4.42 %, +6.53 %
diode 4.8 um by 8 um        284, 334, 380                              +3.75 %, +5.58 %
diode 3.6 um by 8 um        317, 365, 409                              +2.66 %, +4.27 %
==========================  =========================================  ==================================

A diode of the force device's length follows its threshold over corners: 4.8 um by 8 um spans 96 mV from fast_hot to slow_cold, against 122 mV for the 2 um diode, and leaves slow_cold, where the ladder's last devices have the least headroom, at its level. A higher level at fast_hot costs tap 4 there: 7.24 % at 3 sigma of 30 samples with 4.8 um and 13.19 % with 3.6 um, against 5.56 % before and 10 % for its row (signoff sim of the taps bench, 2026-12-26). The buffer keeps the diode of 4.8 um by 8 um. With it the model_mc bench read model_calibrated_error at +5.58 % at fast_hot (least -0.87 %; signoff sim, 2026-12-26), copy_at_force_p read 2.34 % at worst (3 of 20 runs outside 1.5 %, against 3.69 % and 4 of 20), and the least phase margins at full scale and 1/16 moved by 0.2 deg at most.

Bias settling down with the new force level
-------------------------------------------

With that force level the settle bench read bias_settle_down at 2.62 us at typical, 2.99 us at fast_hot, 3.05 us at slow_lowres_hot, 3.19 us at fast_highres_cold and 3.53 us at slow_cold (signoff sim, 2026-12-26), the p copy last at each. The p copy settles sooner with a higher force level (2.34 to 3.42 us with a diode 3.6 um wide, 3.41 to 4.09 us with 7.2 um; scratch settle runs at the five corners), but tap 4 limits the level. With the p slew boost halved to 0.125 uA the bench read 2.55 us (fast_highres_cold, n copy) to 2.86 us (typical) at four corners and 3.42 us at slow_cold (signoff sim, 2026-12-26); the buffer keeps that boost. At slow_cold the p copy recovers from 70 % below its final value to 3.9 % above it 2.6 us after the step, and that overshoot decays with about 0.5 us, near C_ff over the p input pair's gm at 1/16 (0.36 us, estimated from the sizes).

Attempts, each in scratch settle runs on the kept force level, at the five corners where a range is given and at slow_cold alone where one figure is named (the later of the two copies; p boost 0.25 uA unless named), none kept:

* p boost 0.19 uA: 2.39 to 3.48 us (slow_cold); no p boost: 2.97 to 3.53 us; p boost 0.5 uA: 3.72 us at slow_cold.
* n boost 0.31 uA: 3.81 us at slow_cold; 1.25 uA: 2.48 to 3.31 us; 2.5 uA: 2.38 to 3.40 us. With the 0.125 uA p boost, n boost 0.94 uA: 2.81 to 3.36 us; 1.25 uA: 2.53 to 3.46 us.
* p tail twice the output current: 3.26 to 3.70 us (signoff sim), the p copy then follows the n copy's undershoot down to 92 % below its final value; with n boost 1.25 or 2.5 uA, 3.07 to 3.56 and 3.01 to 3.49 us.
* p diode bias capped at 0.4 uA: 3.73 us at slow_cold.
* p capacitor 3 pF: 3.32 us at slow_cold, and pm_p_full 57.1 deg (signoff sim of the pm bench); 2.5 pF: 2.98 to 3.36 us, 53.6 deg; 1.9 pF: 2.74 to 3.14 us, 48.3 deg. With n boost 1.25 uA and 3 pF: 2.66 to 3.12 us.
* n capacitor 2.4 pF: 3.34 us at slow_cold.

bias_settle_down stands in signoff/pending at slow_cold.
