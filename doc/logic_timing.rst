Calibration logic timing
========================

1 Design
--------

duras_cal takes bit and slow of decision n at the next rising edge of clki, a full period after the decision, and steps the loop at the falling edge that follows, so decision n+2 still sees the new trim. Every other register runs on the falling edge. The path from the capture register to the loop registers has half a period, so the next state of each loop register is computed from the loop registers alone, for each captured pair, over the full period, and the pair only selects one. trim, dac_p, dac_n, delay_code and lock come straight from registers.

The registers are split between the edges as the table shows.

=============== ======= =====================================================================
Edge            Bits    Registers
=============== ======= =====================================================================
Rising          52      Copies of slow, decision and their complements (slow_q, steady_q,
                        decision_q, zero_q, step_slow_q, step_steady_q, step_decision_q,
                        step_zero_q), each selecting at most five register inputs
Falling         260     valid_q, servo, the ones, slow and reversal histories and counts,
                        trim, dac_p, dac_n, the fraction, lock, and the flags and copies
                        that keep the next-state logic shallow
=============== ======= =====================================================================

The half-period path is a two-level selection from the copies of the captured pair, with freeze holding the servo and trim registers in the same gates. The full-period path carries the candidate logic. To fit it in one period at the slow Liberty, the magnitude of T keeps carry flags (ones_below, nonzero_below), the fraction keeps flags for its ends and its sign, the rails and the codes next to them are flags, and each group of trim registers decodes the step on copies of lock, the disparity flags, the rails and valid_q of its own. The flow keeps those copies apart and maps the selection and the arithmetic terms as modules of their own.

A comparison of this logic with the falling-edge logic of commit 6c4ce94, fed the same decisions, random flags, freeze toggles and reset releases at random points of the period, agreed on every register of the older logic and on every output at both edges of every cycle, about 2.1 million edges over five seeds, including locked runs against both rails. That comparison was a scratch run and is not kept in the project.

2 Run
-----

The figures below come from `make timing` run on 2026-12-23 at 23:53 UTC on the sources of the landing that moved the detector's slave onto clki, with the measured capture window in flow/duras_cal.sdc; the logic itself is that of commit 49cbb03. It synthesises rtl/duras_cal.sv with Yosys 0.69 (read_slang, flow/synth.tcl) to sg13g2_stdcell, mapped at sg13g2_stdcell_slow_1p08V_125C, and times the netlist with OpenSTA 3.1.0 (flow/timing.tcl) at sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C with flow/duras_cal.sdc, an ideal clock and `set_timing_derate -early 0.95 -late 1.05`. The reports are written to build/timing and are not kept. The first run, on commit 49cbb03 at 15:53 UTC with placeholder input delays of 1.4 and 0.15 ns, met every check, with 44 ps of setup on the capture of slow at slow.

3 Netlist
---------

The synthesised netlist has 1892 cells and 30735 um2 of cell area, of which 312 are flip-flops (252 sg13g2_dfrbpq_1 and 60 sg13g2_dfrbp_1) with 15502 um2. Registers that reset to one are cleared sg13g2_dfrbp_1 cells that store the complement and are read at Q_N (flow/set_flops.v). The selection module holds 299 cells and the arithmetic terms 239.

4 Constraints
-------------

flow/duras_cal.sdc sets the constraints in the table. All delays are in ns.

============================ ========= ========= ============== ==========================================
Pins                         Max       Min       Reference      Basis
============================ ========= ========= ============== ==========================================
decision, slow               1.80      0.28      rising edge    the capture window, extracted core
freeze                       0.5       0         falling edge   a falling-edge register of the receiver
rst_n release                0.5       0         rising edge    the slice benches release it at that edge
outputs                      0.4       0         rising edge    left to drivers, DACs and preamplifier
============================ ========= ========= ============== ==========================================

The window of decision and slow comes from the capture bench on the extracted core at every corner (`signoff sim signoff/duras.toml capture`), taken at clki's rising edge at the logic: the latest settling after the decision's own edge is 1.796 ns at slow (1.218 ns at fast), and the earliest change after the capture edge is 0.282 ns at fast (0.587 ns at slow). Each bound is the worst over the corners, rounded outward, and both Liberty corners use them.

The capture bench takes the settling at delay code 63 and the change at code 0, with decisions of 5 and 60 mV that end away from the detector's sample instant. In operation the code stays near the middle of its range and many decisions end near the sample instant, and at slow the window is then narrower than the one constrained here. The table gives the delay codes held, the least setup and hold at the logic's input cells and the latest settling of slow after its decision's clki edge, in lock runs on the extracted core at each corner over the 300 capture edges after reset. These are scratch runs of the lock bench (`signoff sim` on the sources of commit ad60717, with the logic's clki, slow and bit inputs saved in a copy of the bench), not kept in the project.

========= ========= ============== ============== ============== ================================
Corner    Codes     Least setup    Least hold of  Latest         Captures of slow between
                    of slow (ps)   either (ps)    settling of    the rails
                                                  slow (ps)
========= ========= ============== ============== ============== ================================
tt        22 to 32  470            381 (bit)      1530           0
slow      26 to 34  54             8 (slow)       1946           1 (0.55 V at 344.2 ns)
fast      22 to 32  778            291 (bit)      1222           0
========= ========= ============== ============== ============== ================================

At slow, slow settled 54 and 116 ps before its capture edge in two cycles (codes 33 and 29), changed 8 and 108 ps after it in two others (codes 30 and 32), and lay between the rails at one capture edge. Every margin of bit, and every margin at tt and fast, is above 150 ps. The detector's own sampler_margin row is therefore not met at slow in operation (listed).

decision, slow and freeze are driven by sg13g2_buf_1 and every output drives one sg13g2_buf_1 input (2.1 fF), as in duras_top. rst_n and clk are ideal.

5 Results
---------

The run fails the setup check of the capture at both corners and meets every other check. The table gives the worst slack of each check with its start and end point, named after the register net and the cell pin in the netlist.

=================== ========== ========== ========================================================
Check               slow (ns)  fast (ns)  Worst path at slow
=================== ========== ========== ========================================================
Setup, all paths    -0.356     -0.010     slow to steady_q[3] (capture of the input)
Hold                0.373      0.159      ones_window[33] to ones_window[34]
Half period         0.039      0.601      step_slow_q[8] to magnitude[4]
Recovery of rst_n   0.301      0.422      rst_n to lock_copy[8]
Removal of rst_n    0.162      0.063      rst_n to slow_q[3]
=================== ========== ========== ========================================================

At slow, slow arrives at 1.80 ns and drives 28 register inputs (59 fF) from one sg13g2_buf_1, which takes 0.237 ns with a 0.307 ns slew, and the flip-flop's setup time at that slew is 0.319 ns, so the data is required at 1.681 ns. The analog side leaves 203 ps between slow's settling at code 63 and the capture edge at slow (the capture row, met), but the logic's input path needs about 0.55 ns of it. The capture register needs one flip-flop per input behind a strong input buffer, or a capture clock delayed within the 282 ps of hold, before the flow can close; this is listed in signoff/pending.

6 Not covered
-------------

The run has no clock tree, so clk and the inverted clock of the falling-edge registers arrive ideally, and no buffer tree on rst_n, which drives 312 reset pins. It has no wires and no placement, only pin loads. It does not cover the analog side, apart from the capture window taken from the capture rows: the settling of the trim current after a code change, which at slow takes longer than the 0.4 ns left to the outputs. The typical Liberty was not run. The constraints for freeze and rst_n are assumptions about logic that is not designed yet.
