# ============================================================================
# duras_cal.sdc    Timing constraints of the calibration logic
# ============================================================================

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
# clki at 500 MHz. The capture register takes the rising edge and the loop
# registers the falling one. The clock is ideal until a tree is built.
create_clock -name clk -period 2.0 -waveform {0.0 1.0} [get_ports clk]

# ----------------------------------------------------------------------------
# Decision and flag
# ----------------------------------------------------------------------------
# The valid window of bit and slow from the capture runs on the extracted
# core (signoff sim signoff/duras.toml capture, every corner), in ns after
# the rising edge of clki at the logic: the latest settling after their
# decision's own edge (1.796 ns at slow, the worst corner) and the earliest
# change after the capture edge (0.282 ns at fast), each rounded outward.
# At slow in operation the window is narrower (Calibration logic timing,
# section 4), and these delays do not hold it.
set capture_latest   1.80
set capture_earliest 0.28

set_input_delay -clock clk -max $capture_latest   [get_ports {decision slow}]
set_input_delay -clock clk -min $capture_earliest [get_ports {decision slow}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X    [get_ports {decision slow}]

# ----------------------------------------------------------------------------
# Freeze and reset
# ----------------------------------------------------------------------------
# freeze acts at the next falling edge. It is taken to come from a
# falling-edge register of the receiver's control logic, settled within
# 0.5 ns, a flip-flop's clock to output at slow with margin, so that it has
# a full period to the loop registers it holds.
set_input_delay -clock clk -clock_fall -max 0.5 [get_ports freeze]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports freeze]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X  [get_ports freeze]

# Reset is asserted asynchronously. The slice benches release it at a
# rising edge of clk, so its release is timed from that edge with the same
# 0.5 ns. rst_n is left ideal like the clock, because its fanout of some
# 200 registers gets a buffer tree only in placement.
set_input_delay -clock clk -max 0.5 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# ----------------------------------------------------------------------------
# Codes and lock
# ----------------------------------------------------------------------------
# The loop registers update at the falling edge. Of the half period to the
# next decision, 0.4 ns is left to the drivers, the DAC switches and the
# preamplifier, so the codes must be out by 1.6 ns. The analog settling of
# the trim after a code change is longer than that at slow, and this
# constraint does not hold it. Each output drives one sg13g2_buf_1.
set_output_delay -clock clk -max 0.4 [get_ports {trim[*] lock delay_code[*] dac_p[*] dac_n[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {trim[*] lock delay_code[*] dac_p[*] dac_n[*]}]
set_load 0.0021 [get_ports {trim[*] lock delay_code[*] dac_p[*] dac_n[*]}]
