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

3.5 With the real SR latch and detector as loads, the latch repeated its last decision: after a 40 mV decision the opposite 5 mV was decided wrongly (R21). Two causes were found. The NAND SR latch switched a series device by the stored bit, so each latch output saw a load that depended on the last decision. The 0.5 um resets also left 1.3 mV of the last decision on the outputs at the next edge, which alone gave 0.84 mV of hysteresis at typical. The SR latch now takes latp and latn through matched inverters, and the latch has a 1 um equalizing PMOS across its outputs and 1 um resets.

3.6 At slow the latch was still unresolved when its reset began, so the SR latch kept the old bit and the hysteresis read 3.75 mV. The input pair went from 1.5 um to 4 um, and the inverters' PMOS to 0.5 um.

3.7 A wider cross-coupled NMOS pair, or a weaker PMOS pair, pushed the losing output's dip to 0.48 V, onto the input inverters' threshold. Both were rejected. A 1 um PMOS in those inverters would switch on the losing output at fast (0.70 V against a 0.69 V dip), so it is 0.5 um.

3.8 A cross-coupled NOR SR latch behind the inverters put a series PMOS in the path, and clock to bit reached 1.2 ns at slow. It became a ratioed latch, one NMOS per input with cross-coupled keepers. More gates on the set node slowed the weak inverter and raised the hysteresis again.

3.9 The detector's operating point failed at slow in the latch bench with "timestep too small". The latch bench sets rshunt to 1e12 Ohm.

4 Bias and logic build
----------------------

4.1 A low-voltage cascode whose cascode gate bias is fed from a cascoded output cannot start, because no current flows until the cascode gate is up. The cascode gate branches of duras_bias hang on plain mirrors of iref.

4.2 ngspice takes --top-module as its own option, so vlnggen cannot be told the top module. The wrapper duras_cal_cosim is the only top-level module, and because vlnggen names its library after a .v argument, the .sv build leaves build/cosim/.so, which the Makefile renames.

5 Decision-time detector
------------------------

5.1 The first cut of duras_detector was left unfinished, and its bench stopped with "no single slow flip found at code 32". In the bench's control block `let state = level > $half` is an output redirect, which wrote a file named 0.6 and left state unset, so the threshold search never worked. The bench now writes gt, lt, ge, le and eq.

5.2 The delay was not monotonic (one step of -1.5 ps at fast) and its largest step was 11 ps at slow. The binary load caps grew by the square root of two per side, so the MSB was not 32 LSBs, and the switch junctions shared diffusion unequally. Every bit is now 2^k identical units, each a minimum cap_cmim and its own switch, placed as separate instances.

5.3 Many cap_cmim top plates on one node stalled ngspice with "timestep too small", through the kit's series resistor on the top plate. The bottom plates face the ramp, and at most eight top plates share a node.

5.4 Floating deselected plates made the operating point fail with NaN at slow and carried about 0.5 ps of history per 32 units. A follower PMOS ties each deselected group of plates to the ramp.

5.5 The NAND done gate took about 130 ps, and its 0.49 V threshold equalled the latch's metastable level at slow. Each latch output is now judged against the other output, so a metastable latch reads as busy.

5.6 The flip-flop loaded the delayed clock, so the measured delay moved with the flag by about 0.4 ps. A two-stage sample buffer separates them.

5.7 An ideal 10 uA into iref had no compliance, and the operating point failed at slow. The bench feeds iref through a PMOS mirror, as the slice benches do.

5.8 Each ramp discharge kicks idly up by about 55 mV and the delay drifts 2.3 ps after the operating point, so the bench settles three periods before it measures. In the bench, a vector named slow shadowed the node slow inside v(slow), and was renamed.

6 Calibration logic
-------------------

6.1 The servo moved four delay codes a bit until its first reversal, which jumped past the whole data band, so every bit flagged slow and the trim followed the data (R17). It now moves one accumulator step a bit from reset.

6.2 With the threshold above the eye, every bit flags and the trim reverses with every data transition, so lock came within a few bits with the trim far from the null (R18, R19). Lock now also needs 64 decisions since reset and 8 to 24 slow flags in the last 32 bits.

6.3 Icarus reads `before` as a keyword, and its $isunknown on a concatenation returned 1. The testbench renamed the variables and checks unknowns with an XOR reduction.

6.4 A signed one-bit constant 1'sd1 is -1, so a quarter step went the wrong way in a first cut. The fraction steps use typed constants.

6.5 On PRBS15 after lock the quarter-code steps still walk the trim from -2 to +4 codes over a period, because in a stretch with few ones the servo follows the local data and flags settled zeros. Eighth and sixteenth steps, and holding the trim while the ones count is outside 24 to 40, narrowed the walk to about 1.7 codes at best. None meets one code, so the case is kept as a listed miss.

7 Slice benches
---------------

7.1 The operating point of the whole slice with its logic did not converge, and failed to NaN in every node. The slice benches ramp their supplies from zero in 10 ns, and reset falls once the supply is up, because Verilator starts every register at zero and the asynchronous reset acts on its edge.

7.2 d_cosim lists vector ports from the most significant bit, so the first wiring of duras_top read the reset on the wrong input and the delay code on the wrong pins. The order was found by holding reset and reading which output carried code 32.

7.3 The standard-cell drivers from the logic to the analog blocks were wired input first, so each buffer drove back into its dac_bridge and the code pins floated near mid-supply. The kit's sg13g2_buf_1 takes its output first (X A VDD VSS), and duras_top now follows that order.

7.4 A .save line in a deck limits every later analysis to its vectors, so the DC null of the replica found no output. The replica's DC nulls run in a deck of their own.

7.5 The first lock run took 15 minutes of CPU at typical. Of that, about 30 % was the null replica evaluated at zero supply during the transient, and reltol=1e-4 rejected one time point in six. The lock bench became a command bench whose replica runs apart from the transient, and its transient uses reltol=1e-3.

8 Residual bench
----------------

8.1 The detector's dynamic flip-flop stage leaves slow between the rails at a flag edge, and a strict read failed two mismatch samples of the first run. The search reads its outputs against half the supply and counts the reads near mid-rail.

8.2 The detector bias node idly takes about ten bits to settle after the operating point, so the delay drifted from 220 to 225.6 ps and the bisection runs disagreed with the staircase by more than 0.1 mV. The first search run warms up three bit pairs, and every later run starts idly at the value where the first run ended.

8.3 The cold operating point of the slice needed gmin stepping in every search run. Later runs reuse the first run's operating point as nodesets.

8.4 A mismatch sample draws its devices in netlist order, so the calibration and the search decks carried different draws for the slice until the reference was placed ahead of the slice in both. The bench compares the draws of the four input-pair devices between the decks and fails when they differ.

8.5 The searches stay at reltol=1e-4, because 1e-3 moved the detector balance by 0.31 mV at typical (1.375 against 1.687 mV). Across 1e-3, 1e-4, 1e-5 and a 2 ps step cap, single flag edges scatter by about 0.5 mV, so the detector balance carries about 0.3 mV of numerical scatter.

8.6 Under mismatch the detector's own balance moves away from the decision balance, and the loop settles on the detector's point. Sample 7 of the development run froze at code 0 with its decision balance at 5.5 mV and its detector balance at 1.4 mV, a residual of 5.4 mV. This is the risk named in the plan's residual budget and is not repaired yet.

7 Matching, speed and the drawn core
------------------------------------

7.1 A time difference between the polarities at one input level mixes an input offset with a polarity skew. The first latch skew row read an extracted 0.1 fF imbalance on xp as 1.2 ps, although the calibration cancels that offset. The contribution study and the latch skew bench take two levels and a run with the input shifted, which separates the two.

7.2 A first driven SR latch put NOR gates on set and reset, and the weak input inverters, which set the threshold below the loser's dip, slowed from 41 to 90 to 135 ps at slow. The complements of set and reset are now single skewed inverters, and the input inverters are twice as wide at the same ratio.

7.3 The faster latch narrowed the decision-time band of the PRBS7 levels from 15 to 8 ps at tt and to 5.5 ps at fast, so the detector's step is a third of the band. A 200-finger ramp tail brought the step under a quarter of the band but moved the band beyond code 63 at fast on the schematic. The step row was listed until the change in 7.15.

7.4 The first drawn detector carried 73 fF of wiring on its ramp (41 fF after compaction) against 5 fF in the schematic, which adds some 70 ps of fixed delay. On the extracted detector the data band lies outside the code range at every corner, and centring it there moves it out of range on the schematic. The detector's rows are listed.

7.5 With the preamplifier tails at L = 4u, the tail mirrors take some 15 ns after the supply ramp to reach their current at slow, and the clock-to-output bench lost its first three decisions. The bench now times its first edge at 60 ns.

7.6 A 20 um metal5 spur planted on latp moved the latch offset beyond the 5 mV decisions of the skew bench, which voided the run instead of failing the skew row. The skew bench reports the 5 mV pair only when it decides right, and the planted spur is 16 um.

7.7 The SR latch delay was first taken from latp crossing half the supply, which includes the common-mode fall of both latch outputs, and read 324 ps at slow. It is now taken from the split of the outputs, the end point of the latch in the clock-to-output budget.

7.8 On the extracted core clock-to-output was 1020 ps at slow. latp, latn and clki were routed some 80 um into the drawn detector to reach its ports, which loaded each latch output with about 34 fF and clki with 52 fF. The detector is now drawn mirrored, with its sensing stage and ports at the edge that faces the latch, and the figure fell to 885 ps.

7.9 Magic's sideways turned the paint and the load units of the detector but left the generated devices where they were, when all of them were selected at once. The detector's top cell now holds the drawn body as one instance, turned, and labels each port on a patch of its own metal.

7.10 In the mirrored detector the sensing PMOS reached tracks at the bottom of the flip-flop channel through 8 um stubs, which coupled latp to latn by 5 fF. The sensing tracks now lie at the top of the channel with done between latp and latn, and the coupling inside the detector is 1.3 fF.

7.11 An extension of the latn track, meant to even its coupling to done with that of latp, left the two outputs 0.2 to 0.8 fF apart in load. The latch skew bench, run on the drawn latch, SR latch and detector through a scratch configuration not kept in the project, read it as an offset of 2 to 4 mV, and clock-to-output at 5 mV differed by 66 ps between the polarities at slow. Both tracks now start at the sensing stage's first column, and the bench gives at most 0.04 ps of skew and 0.1 mV of offset.

7.12 The rerouted core first shorted slow to vss, because the slow track lay at the height of the core's vss shield beside latp. The slow track is now the lowest of its channel.

7.13 With the sensing stage at the edge, clock-to-output was still 885 ps at slow. In scratch runs on copies of the extracted netlist, not kept in the project, removing all wiring on latp and latn gave 644 ps, and removing only their mutual 4.7 fF gave 788 ps, so the latch pairs were too weak for the drawn loads. The cross-coupled pairs are twice as wide (824 ps) and the clock buffer half as wide again (788 ps, met). Moving the ramp's drivers next to the latch to shorten clki gained 2 ps and lengthened the ramp, and was undone.

7.14 The 12 fF sample capacitor that centred the schematic detector's data band added too much delay once the drawn ramp carried its wiring, and the band fell below code 0 at every corner. The capacitor is removed and the ramp tail is 95 fingers. On the extracted detector the band now spans codes 24 to 39 at tt and slow and 28 to 43 at fast.

7.15 The detector's step was judged against the spread of the latch outputs' mid-supply crossings over the PRBS7 levels. That crossing is set mostly by the common-mode fall of both outputs, and its spread is a third to a fifth of the spread of the time at which the outputs split by a PMOS threshold, which is what the detector resolves: on the schematic at fast the near and far flags change 16 codes apart while the mid-supply spread is 3 codes. The bench now judges the step against the delay between the far and the near flag edges and prints the older ratio as latch_step_ratio.

7.16 With its extracted wiring the slice takes some 700 uW at tt against the 600 uW of the specification. The drawn latch carries 47 fF of wiring on clki and 12 fF on each of xp, xn, latp and latn, and the detector 41 fF on its ramp. The power row is listed.

7.17 The extracted core is flat, so the null replica, which instances duras_preamp on its own, found no such subcircuit. The replica includes the preamplifier's schematic, which equals the drawn one at DC, because the extraction adds capacitance only.

7.18 In the extracted core done coupled 0.55 fF more to latp than to latn, because the sensing PMOS reach latp across the done track and latn from above it. The detector's busy edge then differed by 2.7 ps between the polarities with the offset removed, a gap of about 1 mV, and residual_mismatch reached 3.5 mV in sample 2. The done track now lies 0.065 um nearer latn, and the core's latp track runs 3.5 um further to match the loads again, which leaves 0.03 ps and 0.11 mV at tt. These figures come from scratch runs, not kept in the project, that even one coupling at a time in a copy of the extracted netlist and read the busy edges with the functions of duras/contribution.py.

7.19 On the extracted core at slow the loop stays at trim +1 to +3 and freezes 22.7 mV from the null, while the schematic core with the same circuits locks with 0.06 mV at freeze. The residual bench, which forces the codes and reads the flags itself, finds the flag balance at 23.3 mV as well, so the flags as read do not follow the decision time there. The detector's slow output settles 1.2 to 1.4 ns after the rising clock edge at slow, after the falling edge of clki on which the logic reads it, so each flag is probably read one cycle late. The cause is not confirmed, and the rows are listed. Closed: the fourth review round read the waveforms of that lock run and found slow settling 1153 to 1833 ps after the rising clock edge, after the falling edge of clki at about 1.1 ns, so each trim step paired a decision with the flag of the decision before, which on PRBS7 carries no sign. The logic now captures bit and slow on the next rising edge of clki (commit 49cbb03) and the detector's slave follows clki (10.10), and in the CI run of commit 75902bb the loop locks at slow with 0 errors at the 20 mV eye and 1.39 mV at freeze.

7.20 The drawn latch had substrate ties only in rows at its bottom and top, so the upper end of the NMOS cross pair lay 20.35 um from the bottom tie and 22.87 um from the top one (measured on the layout of commit 771c580), beyond the 20 um of the kit's LU.b. The kit's KLayout deck did not flag it, because it flags only N+Activ shapes that touch no tie widened by 20 um, and the lower part of the cross pair does. Side ties under the vss columns now run from the bottom tie up to the NWell, 2.5 um beside the cross pair in the layout of commit 204cf86, and tests/test_substrate_ties.py checks every portion of N+Activ in PWell of each drawn block.

9 Capture edge and logic timing
-------------------------------

9.1 A valid flag on the rising edge, beside the capture register, steps the loop one decision earlier than the falling-edge logic when reset is released in the second half of the period, because the capture then holds a decision that the older logic never used. valid_q stays on the falling edge, so the first decision to act is the same for any release time.

9.2 With bit and slow X outside their window, the testbench's reset task let one capture edge pass after the last driven bit, and the capture register took an X. The task now asserts reset before that edge.

9.3 Icarus rejected a named assignment pattern for a packed struct and stopped on a member select of a variably indexed array, and it cannot select a constant bit of a vector inside an always_comb block. The logic assigns struct fields one by one and reads the group copies through small functions.

9.4 A second module in rtl/duras_cal.sv breaks Verilator's DECLFILENAME rule, and a file of its own would change the cosim build line. The selection stays in rtl/duras_cal.sv, and flow/synth.tcl moves it into a module of its own before mapping.

9.5 The first synthesis failed setup by 7.4 ns at the slow Liberty, because valid_q and the capture register drove some 180 and 60 inputs unbuffered. With ABC's buffering the full-period paths still failed by 1.7 ns, through a ripple of the code step, its negation and the saturation.

9.6 ABC moved the captured pair deep into the candidate logic, eight gates from the loop registers, because it sees every register output arriving at once. The selection is mapped apart, and so are the arithmetic terms, which ABC otherwise merged with the late controls into carry chains.

9.7 One sg13g2_mux4_1 per register input failed the half period even with four loads on its S0 select, which is slow and heavy, and a decode of the pair ahead of the capture left the input path with -1 ps. The capture register is now plain copies of bit and slow and of their complements, each selecting at most five register inputs through an AND-OR gate.

9.8 Yosys merged the copies of the capture register, and later the copies of lock, trim and positive with the registers they copy, as equal registers. flow/synth.tcl splits them into single-bit cells and keeps them.

9.9 The full-period logic failed by 0.9 ns after the selection was fixed. T is now stepped in sign and magnitude with carry flags, the disparity, rail and fraction conditions are registers set from the state before the step, and each group of trim registers decodes the step on its own copies of lock, the disparity flags, the rails and valid_q. The worst setup slack went from -0.9 to -0.45, -0.16 and +0.024 ns.

9.10 With freeze in the step decode, its 0.5 ns arrival after the falling edge left the freeze path 0.58 ns short, because it then passes the decode and the candidate multiplexers. freeze holds the servo and trim registers in the selection instead.

9.11 dfflibmap put an inverter at the input and output of every register that resets to one, so delay_code[5] had a gate after its register. flow/set_flops.v maps such registers to a cleared sg13g2_dfrbp_1 that stores the complement and is read at Q_N. The kit's only flip-flop with an asynchronous set is a scan cell with 0.52 ns from clock to Q.

9.12 OpenSTA's `get_nets -quiet` returns a null object for an unconnected pin, not an empty string, so naming a register by its output net stopped the timing script. flow/timing.tcl catches the lookup.

9.13 The testbench takes 198 s in Icarus with this logic against 15 s before, because the many small decode functions are evaluated again at every change of their inputs. This is not repaired.

10 Flag sampler
----------------

10.1 A StrongARM amplifier on busy and its complement stalled when busy fell while it evaluated. The side that had begun to fall lost its pull-down with busy, and on the schematic set_b stayed near 0.55 V for 700 ps, so the SR latch after it sat between the rails. A device joining the inner nodes while sample was high removed the stall but cut the amplifier's gain.

10.2 On the extracted strip the amplifier decided about 100 ps after sample rose. Its inner nodes and outputs carried 9 to 13 fF of wiring, the rising edge of sample lifted them by 0.15 to 0.45 V, and busy falling on the track beside reset_b pulled that output down. Its sample instant lay some 120 ps later than the old flip-flop's, which put the data band below code 0 at tt, and its precharged nodes added about 40 uW. The sampler became three static latches instead: a catch latch on busy, a flag latch and the slave. The catch latch loads busy with 1.5 um of gate, as the old flip-flop did.

10.3 The sampler's 19 devices a row did not fit left of the sensing stage. The PMOS row is packed against its neighbours, the series nodes of each stack are joined by a short bar instead of a track, two nets that never meet share a level, and both strips run on past the last driver (12 um then, 17 um since the slave's clock buffer of 10.10), so the sensing stage and its tracks keep their shape.

10.4 With the heavier strip the two-stage sample buffer took 170 ps from clock to sample, and its delay moved the data band by about a code per 3 ps. The rising path (sample_b_n and sample_p) is sized so that the catch latch closes about 100 ps after the clock edge at tt, near where the old flip-flop sampled.

10.5 The first catch latch opened through sample_b while the flag latch was still open at the falling edge of sample. At slow and code 63 busy rises for the next cycle at about that instant, so the next cycle's busy could reach the flag. Its NMOS path now opens through sample_late_b, after the flag latch has closed, and the flag latch opens through sample_late_b only after the slave has closed.

10.6 At slow and code 63 the slave opened 0.8 ns after clki fell, because the ramp recharges in 450 ps and the buffer's falling path took 360 ps, and slow settled 46 ps before the capture edge. The buffer's falling path (sample_b_p and sample_n) is four times wider, and the flag latch, the later complement, the slave and the output stage are stronger, which leaves about 260 ps there.

10.7 The detector bench read each flag 1.9 ns after its clock edge, before the new sampler had set it at slow, so the flags it read belonged to the cycle before. It now reads slow at the logic's capture edge.

10.8 At slow the catch latch needs busy to have fallen some 200 ps before sample rises, and a decision near that instant leaves it between the rails for hundreds of picoseconds, because its keeper is weak. The stored flag then tips it, so the threshold depends on the last flag. The flag latch's wide inputs now hang on a copy of caught, which narrowed the effect, but it is not removed: a fixed overdrive at code 32 reads as slow after a slow flag and as not slow after a clear one over some 10 to 20 ps of decision time. A strong keeper settled the latch quickly but lengthened its setup to about 320 ps at slow and moved the data band to codes 44 to 61 at tt and fast, so it was undone.

10.9 The sampler bench places its fine sweep from two coarse runs, the second 32 ps each side of the first estimate in 4 ps steps. At slow the history dependence of 10.8 moves the boundary between runs by more than the fine sweep's reach, and the bench reports that slow did not change both ways.

10.10 With the slave opened by the fall of sample, at slow and code 63 it opened only after the ramp had recharged, some 450 ps after clki fell, and the capture run on the extracted core (a signoff sim run of those sources, not kept) gave 120 ps from the settling of slow to the capture edge, against the 150 ps of the project's row. The slave now opens and closes with clki itself, through a local two-stage buffer that keeps its load on clki small, and the capture run at slow on the extracted core gave 310 ps (a run not kept; 203 ps in the CI run of commit 75902bb, since 10.13). The flag latch still closes as sample falls, and the slave closes as clki rises, before sample rises and the flag latch opens again.

10.11 With the slave open from the fall of clki while the flag latch stays open until sample falls, slow follows the catch latch through both. On the extracted detector at tt the catch latch, after a decision that ended at the sample instant, hovered near 0.55 V for some 600 ps: its keeper is 0.15 um and caught and caught_b carry 6.7 and 8.9 fF of wiring. caught_copy started above the flag latch's threshold and then fell through it as the catch latch resolved, so slow rose towards the rail and fell again, crossing half the supply twice in one cycle (84.35 and 84.41 ns in the sampler run at tt, margin 569 ps). Three repairs were tried and none kept. A hold of 0.6 or 1.2 um stacks, switched on two and three stages after sample rises, settled the latch well before clki fell and gave no double change at tt (741 ps of margin in a copy of the extracted netlist with the devices added, a scratch run not kept in the project), but it lengthened the catch latch's setup by 13 to 28 ps in such copies, whatever its enable delay or stack order, and by more than 30 ps once drawn, because it added some 3 fF of wiring to each of caught and caught_b: busy falling 183 ps before sample still read as slow, and the detector bench found no flag change at code 32 at tt and fast and the data band outside the code range at slow. A flag latch closed by the fall of clki instead of sample would pass slow only the flag latch's own regeneration, but at slow and code 32 sample rises only about 200 ps before clki falls, so the flag latch no longer set. The sampler is left as in 10.10 and the double change at tt is listed.

10.12 The sampler bench places its fine sweep from the coarse estimate, and the boundary it finds moves with the flag before it (10.8). The sweep now runs 16.5 ps each side of the estimate in steps of 0.5 ps a cycle, which leaves room for that move within the 10 ps that the bench asks on each side of the boundary.


10.13 With the three-latch sampler the data band lay at delay codes 34.5 to 46.5 at tt and 38.5 to 50.5 at fast on the extracted detector (signoff sim runs of those sources, not kept), and at fast the detector bench's threshold check at code 32 found no flag change, so detector_step and detector_monotonic gave no figure there. sample_p is 1.0 um instead of 1.4 um, which delays the sample instant by about 25 ps at tt and puts the band at 30.5 to 40.5 (tt), 32.5 to 44.5 (fast) and 30.5 to 38.5 (slow) in the detector runs of the final sources, whose rows the CI run of commit 75902bb repeats. It costs the capture at slow and code 63 some 107 ps (310 to 203 ps), because there slow is set by the flag latch as sample rises, and leaves 96 ps at the crossing slow_hot, which is listed.

10.14 In lock runs on the extracted core at slow, with the delay code at 26 to 34, slow changed within about 120 ps of the logic's capture edge in four of 300 cycles and lay between the rails at a fifth (Calibration logic timing, section 4), while the capture bench at codes 63 and 0 leaves 203 and 587 ps. The detector's inner nodes were not saved in those runs, so the cause is not shown; a decision ending near the sample instant that leaves the catch latch between the rails (10.8) is the likely one. It is not repaired and is listed under sampler_margin.
