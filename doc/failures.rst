Design failures
===============

Each entry gives what failed, why, and what was changed. Every figure is from the schematic. Figures said to come from a scratch run were read once, while the first cut was designed, from a deck that was not kept. Figures said to come from the first-cut sign-off come from `signoff run signoff/temtrim.toml` on a clean clone on 2026-12-23.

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
----------------------------------------------------

In scratch runs of the channel testbench, the whole-channel transient stopped with 'timestep too small' at the first or a later trip at every tried setting of step and truncation tolerance with the kit's default tolerances, and also with reltol=1e-4 at some corners and mismatch samples. A stress deck of the oscillator alone on a 1 Ohm supply for 20 us, at five corners with and without mismatch, failed in five of ten runs. The failures came as the comparator's transimpedance stage left its clamp near the trip. A charge tolerance of 1e-16 C (chgtol, default 1e-14) together with reltol=1e-4 passed all ten, so every testbench now runs with those options. The channel testbenches also set xtrtol=7, because XSPICE would otherwise cut the truncation tolerance to 1 and take three times the steps, drive vdd from an ideal source, and limit the step to 5 ns.

Buffer stuck at 1/16 at fast_hot
--------------------------------

In a scratch run of the pm testbench at fast_hot with the 1/16 code, the operating point had nforce at 61 mV and vbn at 0.20 V, with the n loop's gain at 0.11. The slew boost was on, its 3.8 uA flooded the amplifier's mirror load of W/L 1/16, and the input device on nsense was in triode. The mirror load is now W/L 1/4, which carries the boosted tail with the input pair saturated, and the margin at 1/16 is 68.5 deg at fast_hot in the first-cut sign-off. The systematic offset between out and dump at full scale grew from 2.8 to 5.2 mV at typical (scratch taps runs).
