// ============================================================================
// duras_cal_test.sv    Self-checking testbench of the calibration logic
// ============================================================================

`timescale 1ps / 1ps

module duras_cal_test;

    localparam int  PERIOD         = 2000;  // ps, 500 Mb/s
    localparam int  SERVO_FRACTION = 1;
    localparam int  SERVO_MID      = 32 << SERVO_FRACTION;
    localparam int  SERVO_MAX      = (64 << SERVO_FRACTION) - 1;
    localparam real TRIM_STEP_MV   = 1.22;

    // Window of valid bit and slow from the capture runs on the extracted
    // core at every corner: the latest settling (1796 ps at slow) and the
    // earliest change after the capture edge (282 ps at fast), rounded inward
    localparam int  WINDOW_OPEN    = 1800;  // ps after the rising edge that starts the decision
    localparam int  WINDOW_CLOSE   = 280;   // ps after the next rising edge, the capture edge

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------
    logic       clk = 1'b0;
    logic       rst_n;
    logic       freeze    = 1'b0;
    logic       decision;
    logic       slow;
    logic       clock_run = 1'b1;
    logic [6:0] trim;
    logic       lock;
    logic [5:0] delay_code, dac_p, dac_n;

    duras_cal #(.SERVO_FRACTION(SERVO_FRACTION)) dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .freeze     (freeze),
        .decision   (decision),
        .slow       (slow),
        .trim       (trim),
        .lock       (lock),
        .delay_code (delay_code),
        .dac_p      (dac_p),
        .dac_n      (dac_n)
    );

    always begin
        #(PERIOD / 2);
        if (clock_run) clk = ~clk;
    end

    // ------------------------------------------------------------------------
    // Verdicts
    // ------------------------------------------------------------------------
    int passed = 0;
    int failed = 0;

    function automatic void check(input string name, input bit ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS  %s", name);
        end else begin
            failed++;
            $display("FAIL  %s  (%s)", name, detail);
        end
    endfunction

    // ------------------------------------------------------------------------
    // Trim readout
    // ------------------------------------------------------------------------
    // T in codes from the DAC words, and in quarter codes from the registers.
    function automatic int trim_value();
        return int'(dac_p) - int'(dac_n);
    endfunction

    function automatic int trim_quarters();
        return 4 * trim_value() + int'(dut.trim_fraction);
    endfunction

    // ------------------------------------------------------------------------
    // PRBS source
    // ------------------------------------------------------------------------
    // Same polynomials and bit order as duras/prbs.py.
    int prbs_order = 7;
    int prbs_state = 127;

    function automatic void prbs_start(input int order, input int state);
        prbs_order = order;
        prbs_state = state;
    endfunction

    function automatic logic prbs_bit();
        int low;
        logic feedback;
        low      = (prbs_order == 7) ? 6 : 14;
        feedback = prbs_state[prbs_order - 1] ^ prbs_state[low - 1];
        prbs_state = ((prbs_state << 1) | int'(feedback)) & ((1 << prbs_order) - 1);
        return feedback;
    endfunction

    // ------------------------------------------------------------------------
    // Behavioural sampler
    // ------------------------------------------------------------------------
    // Levels through a channel of main cursor 0.72 with a four-bit tail, so
    // the PRBS7 levels fill 26 to 60 mV at a 60 mV eye. The detector flags a
    // decision that is slower than its delay, 100 ps plus 4 ps a code, on a
    // latch that takes 203 ps at 60 mV with a 17.1 ps time constant. The
    // offset adds to the input and T subtracts, so T > 0 favours 0.
    real  offset_mv = 0.0;
    real  eye_mv    = 60.0;
    logic [6:0] history;

    function automatic real cursor(input int index);
        case (index)
            0:       return 0.72;
            1:       return 0.11;
            2:       return 0.07;
            3:       return 0.045;
            4:       return 0.03;
            5:       return 0.015;
            default: return 0.01;
        endcase
    endfunction

    function automatic real flag_threshold_mv(input int code);
        return 60.0 * $exp((203.0 - (100.0 + 4.0 * code)) / 17.1);
    endfunction

    function automatic void channel_start(input int order, input int state);
        prbs_start(order, state);
        for (int k = 0; k < 7; k++) history = {history[5:0], prbs_bit()};
    endfunction

    // ------------------------------------------------------------------------
    // Bit timing
    // ------------------------------------------------------------------------
    // A bit is decided at a rising edge with the trim and delay code in force
    // there. Its bit and slow are driven only inside the window and are X
    // outside it, so a capture on any other edge takes an X. Every call
    // starts 100 ps after a rising edge and returns 100 ps after the next.
    time  decision_edge;
    int   edge_trim;
    int   edge_delay_code;
    int   bit_count;
    int   lock_bit;
    int   code_at_lock;
    logic last_flag;

    always @(posedge clk) begin
        decision_edge   = $time;
        edge_trim       = trim_value();
        edge_delay_code = delay_code;
    end

    task automatic drive_bit(input logic data, input logic flag);
        #(decision_edge + WINDOW_OPEN - $time);
        decision  = data;
        slow      = flag;
        last_flag = flag;
        bit_count++;
        @(posedge clk);
        decision <= #(WINDOW_CLOSE) 1'bx;
        slow     <= #(WINDOW_CLOSE) 1'bx;
        #100;
        if (lock && lock_bit < 0) begin
            lock_bit     = bit_count;
            code_at_lock = trim_value();
        end
    endtask

    task automatic model_bit();
        real level, overdrive;
        history = {history[5:0], prbs_bit()};
        level = 0.0;
        for (int k = 0; k < 7; k++) level += cursor(k) * (history[k] ? eye_mv : -eye_mv);
        overdrive = level + offset_mv - edge_trim * TRIM_STEP_MV;
        drive_bit(overdrive > 0.0, (overdrive < 0.0 ? -overdrive : overdrive) < flag_threshold_mv(edge_delay_code));
    endtask

    task automatic model_bits(input int count);
        repeat (count) model_bit();
    endtask

    // Reset is asserted before the next capture edge, which would otherwise
    // take the X that follows the last driven bit.
    task automatic reset_dut();
        #300 rst_n = 1'b0;
        @(posedge clk);
        #50 rst_n = 1'b1;
        #50;
        freeze       = 1'b0;
        bit_count    = 0;
        lock_bit     = -1;
        code_at_lock = 0;
    endtask

    // ------------------------------------------------------------------------
    // Edge monitor
    // ------------------------------------------------------------------------
    // Reads the registers just ahead of each falling edge and the trim just
    // after it, and counts every step that breaks the trim rules.
    int coding_errors       = 0;
    int coarse_errors       = 0;
    int disparity_edges     = 0;
    int disparity_errors    = 0;
    int locked_window_edges = 0;
    int locked_errors       = 0;

    always @(negedge clk) begin : edge_monitor
        int  old_trim, new_trim, ones, expected;
        bit  acting, locked, flagged, one;
        acting  = dut.valid_q && !freeze && rst_n;
        locked  = lock;
        ones    = dut.ones_count;
        flagged = dut.slow_q;
        one     = dut.decision_q;
        old_trim = trim_quarters();
        #1;
        new_trim = trim_quarters();
        if (acting) begin
            if (!locked && ones > 40) begin
                disparity_edges++;
                expected = (old_trim >= 252) ? old_trim : old_trim + 4;
                if (new_trim != expected || dut.reversal_count != 0) disparity_errors++;
            end else if (!locked && ones < 24) begin
                disparity_edges++;
                expected = (old_trim <= -252) ? old_trim : old_trim - 4;
                if (new_trim != expected || dut.reversal_count != 0) disparity_errors++;
            end else if (!locked) begin
                if (new_trim != old_trim && new_trim != old_trim + 4 && new_trim != old_trim - 4)
                    coarse_errors++;
                if (old_trim % 4 != 0) coarse_errors++;
            end else begin
                expected = old_trim;
                if (flagged && !one && old_trim < 252)  expected = old_trim + 1;
                if (flagged &&  one && old_trim > -252) expected = old_trim - 1;
                if (new_trim != expected) locked_errors++;
                if (ones > 40 || ones < 24) locked_window_edges++;
            end
        end
    end

    // Out of reset no X may reach a register or an output, which catches an
    // input taken outside its window.
    int unknown_edges = 0;

    always @(clk) begin
        #1;
        if (rst_n === 1'b1 && (^{dut.decision_q, dut.slow_q, dut.valid_q,
                                 dut.servo, dut.servo_moved, dut.servo_up, dut.servo_reversed,
                                 dut.ones_window, dut.ones_count, dut.slow_window, dut.slow_count,
                                 dut.decision_count, dut.trim_fraction,
                                 dut.reversal_window, dut.reversal_count, dut.trim_moved, dut.trim_up,
                                 trim, lock, delay_code, dac_p, dac_n}) === 1'bx)
            unknown_edges++;
    end

    always @(posedge clk) begin
        #50;
        if (rst_n === 1'b1 && (
                (dac_p != 0 && dac_n != 0)
             || trim[5:0] != (dac_p | dac_n)
             || trim[6] != (dac_n != 0)))
            coding_errors++;
    end

    // ------------------------------------------------------------------------
    // Lock runs over PRBS7 phases
    // ------------------------------------------------------------------------
    int  worst_lock_bits;
    int  unlocked_phases;
    real worst_lock_error_mv;
    real worst_final_error_mv;

    task automatic lock_sweep(input real offset, input int record_bits);
        real error_mv;
        worst_lock_bits      = 0;
        unlocked_phases      = 0;
        worst_lock_error_mv  = 0.0;
        worst_final_error_mv = 0.0;
        for (int phase = 1; phase < 128; phase++) begin
            offset_mv = offset;
            eye_mv    = 60.0;
            channel_start(7, phase);
            reset_dut();
            model_bits(record_bits);
            if (lock_bit < 0) begin
                unlocked_phases++;
            end else begin
                if (lock_bit > worst_lock_bits) worst_lock_bits = lock_bit;
                error_mv = offset - code_at_lock * TRIM_STEP_MV;
                if (error_mv < 0.0) error_mv = -error_mv;
                if (error_mv > worst_lock_error_mv) worst_lock_error_mv = error_mv;
            end
            error_mv = offset - trim_value() * TRIM_STEP_MV;
            if (error_mv < 0.0) error_mv = -error_mv;
            if (error_mv > worst_final_error_mv) worst_final_error_mv = error_mv;
        end
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    initial begin : cases
        int  servo_before, code_before, steps, errors, reversals, last_move;
        int  value, previous, bound_low, bound_high, frozen_trim, frozen_delay;
        bit  locked, monotonic, counted;

        rst_n = 1'b0;
        #10;
        $display("prbs7  %s", prbs_text(7));
        $display("prbs15 %s", prbs_text(15));
        reset_dut();
        check("0 outputs known after reset", (^{trim, lock, delay_code, dac_p, dac_n}) !== 1'bx,
              $sformatf("trim %b lock %b delay %b", trim, lock, delay_code));

        // 1 Servo and trim direction
        reset_dut();
        monotonic = 1;
        previous  = dut.servo;
        repeat (12) begin
            drive_bit(bit_count % 2, 1'b1);
            if (dut.servo < previous) monotonic = 0;
            previous = dut.servo;
        end
        code_before = delay_code;
        check("1 slow flags lengthen the delay code", monotonic && code_before > 32,
              $sformatf("delay code %0d after 12 slow bits", code_before));
        drive_bit(1'b0, 1'b0);
        previous = dut.servo;
        repeat (24) begin
            drive_bit(bit_count % 2, 1'b0);
            if (dut.servo > previous) monotonic = 0;
            previous = dut.servo;
        end
        check("1 resolved decisions shorten the delay code", monotonic && delay_code < code_before,
              $sformatf("delay code %0d after 24 resolved bits, was %0d", delay_code, code_before));

        reset_dut();
        drive_bit(1'b0, 1'b1);
        drive_bit(1'b0, 1'b0);
        drive_bit(1'b1, 1'b0);
        value   = trim_value();
        counted = dac_p == 1 && trim == 7'b0000001;
        drive_bit(1'b1, 1'b1);
        drive_bit(1'b1, 1'b0);
        drive_bit(1'b1, 1'b1);
        drive_bit(1'b1, 1'b0);
        check("1 slow 0 raises T onto dac_p, slow 1 lowers it onto dac_n",
              value == 1 && counted && trim_value() == -1 && dac_n == 1 && trim == 7'b1000001,
              $sformatf("T %0d after a slow 0, T %0d trim %b after two slow 1", value, trim_value(), trim));

        reset_dut();
        for (int n = 0; n < 4; n++) drive_bit(n % 2, 1'b0);
        servo_before = dut.servo;
        drive_bit(1'b0, 1'b1);
        steps = trim_value();
        value = dut.servo;
        drive_bit(1'b1, 1'b0);
        check("1 a flag acts on the second decision after it",
              steps == 0 && trim_value() == 1 && value == servo_before - 1 && dut.servo == servo_before,
              $sformatf("T %0d then %0d, servo %0d then %0d from %0d",
                        steps, trim_value(), value, dut.servo, servo_before));

        for (int sign = 0; sign < 2; sign++) begin
            reset_dut();
            errors = 0;
            for (int n = 0; n < 300; n++) begin
                drive_bit(n % 2, (n % 2) == sign);
                if (trim_value() > 63 || trim_value() < -63) errors++;
            end
            check(sign == 0 ? "1 T saturates at +63" : "1 T saturates at -63",
                  errors == 0 && trim_value() == (sign == 0 ? 63 : -63) && lock_bit < 0,
                  $sformatf("T %0d, %0d bits beyond the rail, lock at bit %0d", trim_value(), errors, lock_bit));
        end

        // 2 One accumulator step a bit from reset
        for (int direction = 0; direction < 2; direction++) begin
            reset_dut();
            errors = 0;
            for (int n = 1; n <= (66 << SERVO_FRACTION); n++) begin
                drive_bit(n % 2, direction == 0);
                if (direction == 0)
                    value = (SERVO_MID + n - 1 > SERVO_MAX) ? SERVO_MAX : SERVO_MID + n - 1;
                else
                    value = (SERVO_MID - n + 1 < 0) ? 0 : SERVO_MID - n + 1;
                if (dut.servo != value || delay_code != (value >> SERVO_FRACTION)) errors++;
            end
            check(direction == 0 ? "2 one step a bit from reset up to code 63"
                                 : "2 one step a bit from reset down to code 0",
                  errors == 0 && delay_code == (direction == 0 ? 63 : 0),
                  $sformatf("%0d bits off the one-step ramp, delay code %0d", errors, delay_code));
        end

        // 3 Flag sequences that must not lock
        reset_dut();
        prbs_start(7, 127);
        counted = 0;
        reversals = 0;
        last_move = 0;
        for (int n = 0; n < 400; n++) begin
            previous = trim_value();
            drive_bit(prbs_bit(), 1'b1);
            if (dut.reversal_count != 0) counted = 1;
            value = trim_value() - previous;
            if (value != 0 && last_move != 0 && value != last_move) reversals++;
            if (value != 0) last_move = value;
        end
        check("3 all slow from reset does not lock", lock_bit < 0 && !counted && reversals > 100,
              $sformatf("lock at bit %0d, reversals counted %0d, T reversed %0d times",
                        lock_bit, counted, reversals));

        reset_dut();
        drive_bit(1'b0, 1'b1);
        drive_bit(1'b1, 1'b0);
        prbs_start(7, 127);
        counted = 0;
        for (int n = 0; n < 400; n++) begin
            drive_bit(prbs_bit(), 1'b1);
            if (dut.reversal_count >= 8) counted = 1;
        end
        check("3 all slow after the servo reverses does not lock", lock_bit < 0 && counted,
              $sformatf("lock at bit %0d, eight reversals counted %0d", lock_bit, counted));

        reset_dut();
        prbs_start(7, 127);
        errors = 0;
        for (int n = 0; n < 400; n++) begin
            drive_bit(prbs_bit(), 1'b0);
            if (trim_value() != 0) errors++;
        end
        check("3 no slow flags does not lock or move T", lock_bit < 0 && errors == 0,
              $sformatf("lock at bit %0d, %0d bits with T off zero", lock_bit, errors));

        // 4 Lock from eight reversals
        reset_dut();
        for (int n = 1; n <= 80; n++) drive_bit(n % 2, n % 4 == 1 || n % 4 == 2);
        check("4 no lock before 64 decisions", lock_bit > 64 && lock_bit <= 68,
              $sformatf("lock at bit %0d", lock_bit));

        reset_dut();
        drive_bit(1'b0, 1'b1);
        drive_bit(1'b1, 1'b1);
        for (int n = 0; n < 98; n++) drive_bit(n % 2, 1'b0);
        for (int n = 0; n < 8; n++) drive_bit(n % 2 == 0, 1'b1);
        for (int n = 0; n < 40; n++) drive_bit(n % 2, 1'b0);
        check("4 seven reversals do not lock", lock_bit < 0, $sformatf("lock at bit %0d", lock_bit));
        for (int n = 0; n < 9; n++) drive_bit(n % 2 == 1, 1'b1);
        value = bit_count;
        for (int n = 0; n < 8; n++) drive_bit(n % 2, 1'b0);
        check("4 the eighth reversal locks", lock_bit > value - 1 && lock_bit <= value + 2,
              $sformatf("lock at bit %0d, eighth reversal at bit %0d", lock_bit, value));

        lock_sweep(20.0, 192);
        check("4 lock within 128 bits at +20 mV, every PRBS7 phase",
              unlocked_phases == 0 && worst_lock_bits <= 128 && worst_lock_error_mv <= 10.0,
              $sformatf("%0d phases unlocked, worst lock at bit %0d, offset at lock up to %.2f mV",
                        unlocked_phases, worst_lock_bits, worst_lock_error_mv));
        $display("      +20 mV: worst lock bit %0d, offset at lock up to %.2f mV, at bit 192 up to %.2f mV",
                 worst_lock_bits, worst_lock_error_mv, worst_final_error_mv);
        lock_sweep(-20.0, 192);
        check("4 lock within 128 bits at -20 mV, every PRBS7 phase",
              unlocked_phases == 0 && worst_lock_bits <= 128 && worst_lock_error_mv <= 10.0,
              $sformatf("%0d phases unlocked, worst lock at bit %0d, offset at lock up to %.2f mV",
                        unlocked_phases, worst_lock_bits, worst_lock_error_mv));
        $display("      -20 mV: worst lock bit %0d, offset at lock up to %.2f mV, at bit 192 up to %.2f mV",
                 worst_lock_bits, worst_lock_error_mv, worst_final_error_mv);

        // 5 Disparity rule
        disparity_edges  = 0;
        disparity_errors = 0;
        lock_sweep(40.0, 256);
        $display("      +40 mV: worst lock bit %0d, %0d unlocked, at bit 256 up to %.2f mV",
                 worst_lock_bits, unlocked_phases, worst_final_error_mv);
        value = unlocked_phases;
        lock_sweep(-40.0, 256);
        $display("      -40 mV: worst lock bit %0d, %0d unlocked, at bit 256 up to %.2f mV",
                 worst_lock_bits, unlocked_phases, worst_final_error_mv);
        check("5 disparity steps T toward the minority before lock",
              disparity_edges > 0 && disparity_errors == 0,
              $sformatf("%0d disparity steps, %0d wrong", disparity_edges, disparity_errors));

        locked_window_edges = 0;
        locked_errors       = 0;
        offset_mv = 0.0;
        channel_start(7, 127);
        reset_dut();
        model_bits(160);
        locked = lock;
        offset_mv = 40.0;
        model_bits(400);
        check("5 no disparity step after lock", locked && locked_window_edges > 0 && locked_errors == 0,
              $sformatf("locked %0d, %0d locked edges outside 24 to 40 ones, %0d wrong steps",
                        locked, locked_window_edges, locked_errors));

        // 6 PRBS15 after lock
        offset_mv = 0.0;
        channel_start(7, 127);
        reset_dut();
        while (lock_bit < 0 && bit_count < 512) model_bit();
        prbs_start(15, 32767);
        locked              = lock;
        value               = code_at_lock;
        bound_low           = value;
        bound_high          = value;
        locked_window_edges = 0;
        locked_errors       = 0;
        repeat (32767) begin
            model_bit();
            if (trim_value() < bound_low)  bound_low  = trim_value();
            if (trim_value() > bound_high) bound_high = trim_value();
        end
        check("6 PRBS15 record keeps T within one code of lock",
              locked && bound_low >= value - 1 && bound_high <= value + 1
                     && locked_window_edges > 0 && locked_errors == 0,
              $sformatf("locked %0d at bit %0d, T %0d at lock, %0d to %0d after, %0d edges outside 24 to 40",
                        locked, lock_bit, value, bound_low, bound_high, locked_window_edges));

        // 7 Freeze and reset
        offset_mv = 20.0;
        channel_start(7, 127);
        reset_dut();
        model_bits(30);
        freeze       = 1'b1;
        frozen_trim  = trim_value();
        frozen_delay = delay_code;
        errors = 0;
        steps  = 0;
        for (int n = 0; n < 200; n++) begin
            model_bit();
            if (last_flag) steps++;
            if (trim_value() != frozen_trim || delay_code != frozen_delay || lock) errors++;
        end
        freeze = 1'b0;
        model_bits(200);
        check("7 freeze holds T, delay code and lock while flags arrive",
              errors == 0 && steps > 20 && lock_bit > 230,
              $sformatf("%0d bits moved, %0d flags, lock at bit %0d after release at 230",
                        errors, steps, lock_bit));

        reset_dut();
        drive_bit(1'b0, 1'b1);
        drive_bit(1'b1, 1'b1);
        for (int n = 0; n < 98; n++) drive_bit(n % 2, 1'b0);
        for (int n = 0; n < 9; n++) drive_bit(n % 2 == 0, 1'b1);
        while (dut.reversal_count < 8 && bit_count < 200) drive_bit(bit_count % 2, bit_count % 2);
        freeze = 1'b1;
        for (int n = 0; n < 40; n++) drive_bit(n % 2, n % 2 == 0);
        locked = lock;
        freeze = 1'b0;
        drive_bit(1'b0, 1'b0);
        drive_bit(1'b1, 1'b0);
        check("7 freeze holds lock low while its conditions are met, lock follows release",
              !locked && lock && dut.reversal_count >= 8,
              $sformatf("lock %0d in freeze, %0d after, %0d reversals", locked, lock, dut.reversal_count));

        offset_mv = 20.0;
        channel_start(7, 127);
        reset_dut();
        model_bits(150);
        locked = lock && trim_value() != 0 && delay_code != 32;
        @(negedge clk);
        clock_run = 1'b0;
        #300 rst_n = 1'b0;
        #1;
        check("7 reset clears T, lock, servo and histories without a clock edge",
              locked && trim == 0 && dac_p == 0 && dac_n == 0 && !lock && delay_code == 32
                     && dut.servo == SERVO_MID && !dut.servo_reversed && dut.reversal_count == 0
                     && dut.slow_count == 0 && dut.ones_count == 32 && dut.decision_count == 0
                     && dut.trim_fraction == 0 && !dut.valid_q,
              $sformatf("locked %0d before, trim %b lock %b delay %0d reversals %0d",
                        locked, trim, lock, delay_code, dut.reversal_count));
        #300 rst_n = 1'b1;
        clock_run = 1'b1;

        check("0 trim word, sign and DAC words agree throughout", coding_errors == 0,
              $sformatf("%0d bits disagree", coding_errors));
        check("0 before lock T steps by whole codes only", coarse_errors == 0,
              $sformatf("%0d wrong steps", coarse_errors));
        check("0 no X reaches a register or an output out of reset", unknown_edges == 0,
              $sformatf("%0d clock edges with an X", unknown_edges));

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    // ------------------------------------------------------------------------
    // PRBS listing for the Python cross-check
    // ------------------------------------------------------------------------
    function automatic string prbs_text(input int order);
        string text;
        text = "";
        prbs_start(order, (1 << order) - 1);
        for (int n = 0; n < 48; n++) text = {text, prbs_bit() ? "1" : "0"};
        return text;
    endfunction

endmodule
