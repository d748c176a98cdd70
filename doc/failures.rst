Design failures
===============

Each failure met while designing the blocks is kept here with its cause and fix.

1 Preamplifier
--------------

1.1 The 1:4 tail mirror gave 52 to 87 uA instead of 40 uA. The kit's threshold changes with finger width, and the output was one device four times as wide. The output is now four fingers of the diode's own width.

1.2 The gain was 0.97 with the pair at a gate-source voltage of 0.48 V (4u/0.5u), because gm at 40 uA was low against Rs/2 of 2.2 kOhm. The pair is now 12u/0.5u with two fingers, for a gain of 1.16. It is capped by the 0.50 V source-node limit at fast, so the planned gain of 1.3 is not reached.

1.3 Bench figures vanished, and a failed measure printed a wrong step. ngspice results belong to one analysis and are lost at the next. Each figure is now saved right after its analysis, and only figures that were found are printed.

1.4 A parameter named ln broke the netlist, because it clashes with ngspice's natural logarithm. It was renamed.

2 Trim DAC
----------

2.1 In the trim bench's control block, > and < were read as redirects, so the code bits were never set and 114 nulls were missing. The bench now writes gt, lt, le and eq.

2.2 The first trim bench took 108 s a corner. A sweep window that follows the expected null, on a 0.2 mV grid, brought it to about 50 s with the same results.

2.3 With 0.13 um switches and 2 um cascode fingers the preamplifier took 1.2 ns to settle after a code change at typical, because the switches' common node moved 30 mV and carried a large drain capacitance. Switches of 0.3 um scaled with the bit weight and 1 um cascode fingers brought it to 0.58 to 0.72 ns. Settling within 0.5 ns is still open (0.6 to 1.15 ns over the corners, from charge coupled by the switch gates).

3 StrongARM latch
-----------------

3.1 With 1 um cross-coupled NMOS the decision took 288 ps with a regeneration time constant of 27 ps at typical, because gm was too low for the output load. The cross-coupled NMOS were made wider and then longer.

3.2 The input-pair overdrive at slow was 0.22 V, because kickback pulls the inputs down and the tail node sat 65 mV up. A pair length of 0.2 um and a 4 um tail give about 0.27 V.

3.3 The 50 % decision time was misleading: with wide NMOS and 1 um PMOS the losing output also fell below vdda/2, and at slow both outputs sat near 0.5 V for about 600 ps. The cross-coupled devices were resized and the bench now prints the losing output's lowest level and the time at which the outputs split by vdda/2. At slow this is still marginal (the loser reaches 0.538 V against 0.54 V).

3.4 Under batch ngspice the results of netlist .meas lines could not be read inside .control. All measurements moved into .control.

4 Bias and logic build
----------------------

4.1 A low-voltage cascode whose cascode gate bias is fed from a cascoded output cannot start, because no current flows until the cascode gate is up. The cascode gate branches of duras_bias hang on plain mirrors of iref.

4.2 ngspice takes --top-module as its own option, so vlnggen cannot be told the top module. The wrapper duras_cal_cosim is the only top-level module, and because vlnggen names its library after a .v argument, the .sv build leaves build/cosim/.so, which the Makefile renames.

5 Decision-time detector
------------------------

5.1 The first cut of duras_detector was left unfinished. Its bench at typical stops with "no single slow flip found at code 32": the sweep of the latch edge time around the delayed clock did not show one clean change of the slow flag. The cause has not been found yet.
