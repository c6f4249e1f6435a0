Design failures
===============

Each entry gives what failed, why, and what was changed.

Logic counted every clock edge twice in ngspice
-----------------------------------------------

The first d_cosim run of the calibration logic ended its search after 31 us instead of 57 us, with each window 4.5 us long. The bridges into the logic had a band between their low and high thresholds, and a signal crossing that band passed through the unknown state, which Verilog takes as a rising edge on the way up (0 to x, then x to 1). Every clk and osc edge was counted twice. The bridges now have a single threshold at vdd/2, and the channel's figures are refused unless the trim code reads 100000 in reset, so that a logic that did not load or did not run can't pass.

Logic model did not load
------------------------

A d_cosim model given the compiled file's name without its .vvp extension only warned that the input and output counts did not match, and the run went on with every logic output at zero. The channel testbench names the file in full, and its figures are refused when the reset code is wrong.
