// ============================================================================
// duras_cal.sv    Background offset calibration of the DURAS slice
// ============================================================================

module duras_cal #(
    parameter int SERVO_FRACTION = 1,   // fractional bits below the delay code
    parameter int TRIM_FRACTION  = 2,   // fractional bits of T once locked
    parameter int LOCK_REVERSALS = 8,   // reversals in 32 bits
    parameter int SLOW_LOW       = 8,   // slow flags in 32 bits allowed at lock
    parameter int SLOW_HIGH      = 24,
    parameter int ONES_LOW       = 24,  // decided ones over 64 bits, PRBS7 gives 27 to 37
    parameter int ONES_HIGH      = 40
) (
    input  logic       clk,         // clki, capture on the rising edge, loop on the falling edge
    input  logic       rst_n,
    input  logic       freeze,
    input  logic       decision,    // recovered bit
    input  logic       slow,        // decision-time flag of the same decision
    output logic [6:0] trim,        // sign and magnitude, trim[6] set for T < 0
    output logic       lock,
    output logic [5:0] delay_code,
    output logic [5:0] dac_p,       // magnitude on the inp source node, T > 0
    output logic [5:0] dac_n        // magnitude on the inn source node, T < 0
);

    localparam int SERVO_BITS = 6 + SERVO_FRACTION;
    localparam int SERVO_MAX  = (1 << SERVO_BITS) - 1;
    localparam int SERVO_MID  = 32 << SERVO_FRACTION;
    localparam int FULL_SPAN  = 64;

    localparam logic signed [TRIM_FRACTION:0] FRACTION_LSB = 1;
    localparam logic signed [TRIM_FRACTION:0] HALF_CODE    = 1 << (TRIM_FRACTION - 1);

    // ------------------------------------------------------------------------
    // Next-state groups
    // ------------------------------------------------------------------------
    // The loop registers whose next state depends on the captured pair fall
    // into three groups: those that follow slow alone, those that follow the
    // decision alone, and the trim, which moves on a slow flag in the
    // direction of the decision.
    typedef struct packed {
        logic [SERVO_BITS-1:0] servo;
        logic                  servo_up;
        logic                  servo_reversed;
        logic                  flag;
        logic [5:0]            slow_count;
    } servo_t;

    typedef struct packed {
        logic       one;
        logic [6:0] ones_count;
        logic       too_many_ones;
        logic       too_few_ones;
    } history_t;

    typedef struct packed {
        logic [6:0]             trim;
        logic [5:0]             dac_p;
        logic [5:0]             dac_n;
        logic                   positive;
        logic                   unit;
        logic                   at_top;
        logic                   at_bottom;
        logic                   near_rail;
        logic [5:2]             ones_below;
        logic [5:2]             nonzero_below;
        logic [TRIM_FRACTION:0] fraction;
        logic                   fraction_top;
        logic                   fraction_bottom;
        logic                   fraction_positive;
        logic                   reversal;
        logic [5:0]             reversal_count;
        logic                   trim_moved;
        logic                   trim_up;
    } step_t;

    localparam int LOADS          = 5;  // register inputs on one copy of a captured bit
    localparam int SERVO_WIDTH    = $bits(servo_t);
    localparam int HISTORY_WIDTH  = $bits(history_t);
    localparam int STEP_WIDTH     = $bits(step_t);
    localparam int SERVO_COPIES   = (SERVO_WIDTH   + LOADS - 1) / LOADS;
    localparam int HISTORY_COPIES = (HISTORY_WIDTH + LOADS - 1) / LOADS;
    localparam int STEP_COPIES    = (STEP_WIDTH    + LOADS - 1) / LOADS;

    // ------------------------------------------------------------------------
    // Capture register
    // ------------------------------------------------------------------------
    // bit and slow of decision n are taken at the next rising edge, a full
    // period after it, because slow settles up to 1.8 ns after its edge at
    // slow. The falling edge that follows steps the loop, so decision n+2
    // still sees the new trim.
    //
    // The pair selects some 70 register inputs within half a period, which
    // leaves no room for a buffer tree or an inverter. Each group of loop
    // registers therefore takes its own copies of the capture register and
    // of its complement, each driving at most LOADS register inputs. The
    // inputs see flip-flops only.
    logic [SERVO_COPIES-1:0]   slow_q, steady_q;
    logic [HISTORY_COPIES-1:0] decision_q, zero_q;
    logic [STEP_COPIES-1:0]    step_slow_q, step_steady_q, step_decision_q, step_zero_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slow_q          <= '0;
            steady_q        <= '1;
            decision_q      <= '0;
            zero_q          <= '1;
            step_slow_q     <= '0;
            step_steady_q   <= '1;
            step_decision_q <= '0;
            step_zero_q     <= '1;
        end else begin
            slow_q          <= {SERVO_COPIES{slow}};
            steady_q        <= {SERVO_COPIES{!slow}};
            decision_q      <= {HISTORY_COPIES{decision}};
            zero_q          <= {HISTORY_COPIES{!decision}};
            step_slow_q     <= {STEP_COPIES{slow}};
            step_steady_q   <= {STEP_COPIES{!slow}};
            step_decision_q <= {STEP_COPIES{decision}};
            step_zero_q     <= {STEP_COPIES{!decision}};
        end
    end

    // ------------------------------------------------------------------------
    // Loop registers
    // ------------------------------------------------------------------------
    // These run on the falling edge, half a period after the capture. Their
    // next state is computed for every captured pair from these registers
    // alone, over a full period, and the pair only selects one.
    logic                          valid_q;
    logic [SERVO_BITS-1:0]         servo;
    logic                          servo_moved, servo_up, servo_reversed;
    logic [63:0]                   ones_window;
    logic [6:0]                    ones_count;
    logic                          too_many_ones, too_few_ones;
    logic [31:0]                   slow_window;
    logic [5:0]                    slow_count;
    logic [6:0]                    decision_count;
    logic [6:0]                    trim_copy, flag_trim;
    logic                          flag_positive;
    logic                          positive, unit, at_top, at_bottom, near_rail;
    logic [5:2]                    ones_below, nonzero_below;
    logic signed [TRIM_FRACTION:0] trim_fraction;
    logic                          fraction_top, fraction_bottom, fraction_positive;
    logic [31:0]                   reversal_window;
    logic [5:0]                    reversal_count;
    logic                          trim_moved, trim_up;

    // valid_q is set by the first falling edge after reset, so the first
    // decision to act is the one whose rising edge came before that falling
    // edge, wherever in the period reset is released.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) valid_q <= 1'b0;
        else        valid_q <= 1'b1;
    end

    wire active = valid_q && !freeze;

    // ------------------------------------------------------------------------
    // Servo and history terms
    // ------------------------------------------------------------------------
    // The servo moves one accumulator step a bit, also from reset. A larger
    // acquisition step overshoots the data band, which spans only 15 to
    // 33 ps. The disparity flags are registers, set from the count before
    // its step, so that no adder precedes a comparison.
    wire [SERVO_BITS-1:0] servo_longer  = (servo != SERVO_BITS'(SERVO_MAX)) ? servo + 1'b1 : servo;
    wire [SERVO_BITS-1:0] servo_shorter = (servo != '0) ? servo - 1'b1 : servo;

    wire       newest_flag = slow_window[0];
    wire       flag_leaves = slow_window[31];
    wire [5:0] slow_up     = slow_count + 6'd1;
    wire [5:0] slow_down   = slow_count - 6'd1;

    wire       newest_one  = ones_window[0];
    wire       one_leaves  = ones_window[63];
    wire [6:0] ones_up     = ones_count + 7'd1;
    wire [6:0] ones_down   = ones_count - 7'd1;

    wire many_after_up   = ones_count >= 7'(ONES_HIGH);
    wire many_after_down = ones_count >= 7'(ONES_HIGH + 2);
    wire few_after_up    = ones_count <  7'(ONES_LOW - 1);
    wire few_after_down  = ones_count <= 7'(ONES_LOW);

    wire disparity = !lock && (too_many_ones || too_few_ones);

    wire lock_ready = reversal_count >= 6'(LOCK_REVERSALS)
                   && decision_count == 7'(FULL_SPAN)
                   && slow_count >= 6'(SLOW_LOW)
                   && slow_count <= 6'(SLOW_HIGH);

    // ------------------------------------------------------------------------
    // Trim terms
    // ------------------------------------------------------------------------
    // T is held as the sign and magnitude of a code, which are the trim
    // output and the DAC words, and a fraction of -HALF_CODE to +HALF_CODE
    // around it. The output code is thus T rounded to the nearest code, and
    // a tie keeps the code it has. Before lock the fraction stays zero.
    //
    // A whole step is taken in sign and magnitude, so that no negation
    // follows an adder. The magnitude also keeps, for each bit, whether the
    // bits below it are all ones or all zeros, so that a step flips each bit
    // in one gate instead of waiting for a carry. positive (T > 0), unit
    // (|T| = 1), the rails and the codes next to them are kept the same way.
    wire       negative  = trim_copy[6];
    wire [5:0] magnitude = trim_copy[5:0];

    wire [5:0] magnitude_up   = magnitude ^ {ones_below,     magnitude[0], 1'b1};
    wire [5:0] magnitude_down = magnitude ^ {~nonzero_below, !magnitude[0], 1'b1};

    wire [6:0] word_up    = {negative && !unit, negative ? magnitude_down : magnitude_up};
    wire [6:0] word_down  = {!positive,         positive ? magnitude_down : magnitude_up};
    wire [5:0] dac_p_up   = negative ? 6'd0 : magnitude_up;
    wire [5:0] dac_n_up   = negative ? magnitude_down : 6'd0;
    wire [5:0] dac_p_down = positive ? magnitude_down : 6'd0;
    wire [5:0] dac_n_down = positive ? 6'd0 : magnitude_up;

    // Flags after a step up and after a step down, from copies of the sign,
    // the magnitude and positive that drive nothing else
    wire       flag_negative  = flag_trim[6];
    wire [5:0] flag_magnitude = flag_trim[5:0];
    wire       zero           = !flag_negative && !flag_positive;
    wire       two            = flag_magnitude == 6'd2;
    wire       full           = flag_magnitude[5] && ones_below[5];
    wire       short          = flag_magnitude == 6'd61;

    logic [5:2] ones_after_up, unit_below;

    for (genvar k = 2; k <= 5; k++) begin : carry
        assign ones_after_up[k] = !flag_magnitude[0] &&  (&flag_magnitude[k-1:1]);
        assign unit_below[k]    =  flag_magnitude[0] && !(|flag_magnitude[k-1:1]);
    end

    wire [5:2] ones_below_up      = flag_negative ? ~nonzero_below : ones_after_up;
    wire [5:2] ones_below_down    = flag_positive ? ~nonzero_below : ones_after_up;
    wire [5:2] nonzero_below_up   = flag_negative ? ~unit_below    : ~ones_below;
    wire [5:2] nonzero_below_down = flag_positive ? ~unit_below    : ~ones_below;
    wire       unit_up            = flag_negative ? two : zero;
    wire       unit_down          = flag_positive ? two : zero;
    wire       top_up             = !flag_negative && near_rail;
    wire       bottom_down        =  flag_negative && near_rail;
    wire       near_rail_up       = flag_negative ? full : short;
    wire       near_rail_down     = flag_positive ? full : short;

    // The fraction keeps flags for +HALF_CODE, -HALF_CODE and above zero,
    // for the same reason.
    wire [TRIM_FRACTION:0] fraction_up   = fraction_top    ? FRACTION_LSB - HALF_CODE
                                                           : trim_fraction + FRACTION_LSB;
    wire [TRIM_FRACTION:0] fraction_down = fraction_bottom ? HALF_CODE - FRACTION_LSB
                                                           : trim_fraction - FRACTION_LSB;
    wire fraction_nonnegative = !trim_fraction[TRIM_FRACTION];
    wire below_top            = trim_fraction == HALF_CODE - FRACTION_LSB;
    wire above_bottom         = trim_fraction == FRACTION_LSB - HALF_CODE;

    wire       newest_reversal = reversal_window[0];
    wire       reversal_leaves = reversal_window[31];
    wire [5:0] count_with_reversal    = reversal_leaves ? reversal_count : reversal_count + 6'd1;
    wire [5:0] count_without_reversal = reversal_leaves ? reversal_count - 6'd1 : reversal_count;

    // ------------------------------------------------------------------------
    // Candidates
    // ------------------------------------------------------------------------
    // Each candidate holds its registers until valid_q is set. freeze is
    // applied in the selection, because its fanout here would add a buffer
    // tree to logic that already fills the period.
    logic [1:0][SERVO_WIDTH-1:0]   servo_next;
    logic [1:0][HISTORY_WIDTH-1:0] history_next;
    logic [2:0][STEP_WIDTH-1:0]    step_next;

    for (genvar flagged = 0; flagged < 2; flagged++) begin : servo_candidate
        servo_t next;

        always_comb begin
            next.servo          = servo;
            next.servo_up       = servo_up;
            next.servo_reversed = servo_reversed;
            next.flag           = newest_flag;
            next.slow_count     = slow_count;
            if (valid_q) begin
                next.servo          = (flagged == 1) ? servo_longer : servo_shorter;
                next.servo_up       = flagged == 1;
                next.servo_reversed = servo_reversed || (servo_moved && servo_up != (flagged == 1));
                next.flag           = flagged == 1;
                if (flagged == 1 && !flag_leaves) next.slow_count = slow_up;
                if (flagged == 0 &&  flag_leaves) next.slow_count = slow_down;
            end
        end

        assign servo_next[flagged] = next;
    end

    for (genvar one = 0; one < 2; one++) begin : history_candidate
        history_t next;

        always_comb begin
            next.one           = newest_one;
            next.ones_count    = ones_count;
            next.too_many_ones = too_many_ones;
            next.too_few_ones  = too_few_ones;
            if (valid_q) begin
                next.one = one == 1;
                if (one == 1 && !one_leaves) begin
                    next.ones_count    = ones_up;
                    next.too_many_ones = many_after_up;
                    next.too_few_ones  = few_after_up;
                end
                if (one == 0 && one_leaves) begin
                    next.ones_count    = ones_down;
                    next.too_many_ones = many_after_down;
                    next.too_few_ones  = few_after_down;
                end
            end
        end

        assign history_next[one] = next;
    end

    // ------------------------------------------------------------------------
    // Step decode
    // ------------------------------------------------------------------------
    // Lines 0, 1 and 2 stand for a resolved bit, a flagged 0 and a flagged 1.
    // Before lock a flagged 0 raises T unless there are too few ones, a
    // flagged 1 lowers it unless there are too many, and any line follows
    // the disparity rule. After lock only the flags move T, by a fraction.
    // Each group of trim registers decodes the step for itself, on copies
    // of the registers it reads, so that no decoded step or register drives
    // more than a few register inputs. The flow keeps the copies apart.
    localparam logic [3:0] TRIM     = 4'd0;
    localparam logic [3:0] SIGN     = 4'd1;  // positive, unit and the rails
    localparam logic [3:0] DAC_P    = 4'd2;
    localparam logic [3:0] DAC_N    = 4'd3;
    localparam logic [3:0] ONES     = 4'd4;  // ones_below
    localparam logic [3:0] NONZERO  = 4'd5;  // nonzero_below
    localparam logic [3:0] FRACTION = 4'd6;
    localparam logic [3:0] HISTORY  = 4'd7;  // newest reversal, trim_moved, trim_up
    localparam logic [3:0] COUNT    = 4'd8;  // reversal_count
    localparam int         GROUPS   = 9;

    logic [GROUPS-1:0]   valid_copy, lock_copy, many_copy, few_copy;
    logic [GROUPS/3-1:0] top_copy, bottom_copy;  // one for three groups

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) valid_copy <= '0;
        else        valid_copy <= '1;
    end

    // Group copies are read through functions, because Icarus cannot select
    // a constant bit of a vector inside an always_comb block.
    function automatic logic enabled(input logic [3:0] group);
        return valid_copy[group];
    endfunction

    function automatic logic locked(input logic [3:0] group);
        return lock_copy[group];
    endfunction

    function automatic logic disparate(input logic [3:0] group);
        return !lock_copy[group] && (many_copy[group] || few_copy[group]);
    endfunction

    function automatic logic raises(input int line, input logic [3:0] group);
        if (lock_copy[group]) return line == 1;
        return (line == 1) ? !few_copy[group] : many_copy[group];
    endfunction

    function automatic logic lowers(input int line, input logic [3:0] group);
        if (lock_copy[group]) return line == 2;
        return (line == 2) ? !many_copy[group] : few_copy[group];
    endfunction

    // A locked step stops at a rail only once the fraction has reached its side
    function automatic logic rises(input int line, input logic [3:0] group);
        return valid_copy[group] && raises(line, group)
            && !(top_copy[group / 3] && (!lock_copy[group] || fraction_nonnegative));
    endfunction

    function automatic logic falls(input int line, input logic [3:0] group);
        return valid_copy[group] && lowers(line, group)
            && !(bottom_copy[group / 3] && (!lock_copy[group] || !fraction_positive));
    endfunction

    function automatic logic steps_up(input int line, input logic [3:0] group);
        return valid_copy[group] && !top_copy[group / 3] && raises(line, group)
            && (!lock_copy[group] || fraction_top);
    endfunction

    function automatic logic steps_down(input int line, input logic [3:0] group);
        return valid_copy[group] && !bottom_copy[group / 3] && lowers(line, group)
            && (!lock_copy[group] || fraction_bottom);
    endfunction

    function automatic logic moves(input int line, input logic [3:0] group);
        return rises(line, group) || falls(line, group);
    endfunction

    function automatic logic reverses(input int line, input logic [3:0] group);
        return moves(line, group) && trim_moved && servo_reversed
            && (raises(line, group) != trim_up);
    endfunction

    // ------------------------------------------------------------------------
    // Step candidates
    // ------------------------------------------------------------------------
    // Reversals count only once the servo has reversed. A disparity step
    // clears their history, including the direction of the last step.
    for (genvar line = 0; line < 3; line++) begin : step_candidate
        step_t next;

        always_comb begin
            next.trim = trim;
            if (steps_up(line, TRIM))        next.trim = word_up;
            else if (steps_down(line, TRIM)) next.trim = word_down;

            next.positive  = positive;
            next.unit      = unit;
            next.at_top    = at_top;
            next.at_bottom = at_bottom;
            next.near_rail = near_rail;
            if (steps_up(line, SIGN)) begin
                next.positive  = !negative;
                next.unit      = unit_up;
                next.at_top    = top_up;
                next.at_bottom = 1'b0;
                next.near_rail = near_rail_up;
            end else if (steps_down(line, SIGN)) begin
                next.positive  = positive && !unit;
                next.unit      = unit_down;
                next.at_top    = 1'b0;
                next.at_bottom = bottom_down;
                next.near_rail = near_rail_down;
            end

            next.dac_p = dac_p;
            if (steps_up(line, DAC_P))        next.dac_p = dac_p_up;
            else if (steps_down(line, DAC_P)) next.dac_p = dac_p_down;

            next.dac_n = dac_n;
            if (steps_up(line, DAC_N))        next.dac_n = dac_n_up;
            else if (steps_down(line, DAC_N)) next.dac_n = dac_n_down;

            next.ones_below = ones_below;
            if (steps_up(line, ONES))        next.ones_below = ones_below_up;
            else if (steps_down(line, ONES)) next.ones_below = ones_below_down;

            next.nonzero_below = nonzero_below;
            if (steps_up(line, NONZERO))        next.nonzero_below = nonzero_below_up;
            else if (steps_down(line, NONZERO)) next.nonzero_below = nonzero_below_down;

            next.fraction          = trim_fraction;
            next.fraction_top      = fraction_top;
            next.fraction_bottom   = fraction_bottom;
            next.fraction_positive = fraction_positive;
            if (locked(FRACTION) && rises(line, FRACTION)) begin
                next.fraction          = fraction_up;
                next.fraction_top      = below_top;
                next.fraction_bottom   = 1'b0;
                next.fraction_positive = fraction_nonnegative && !fraction_top;
            end else if (locked(FRACTION) && falls(line, FRACTION)) begin
                next.fraction          = fraction_down;
                next.fraction_top      = 1'b0;
                next.fraction_bottom   = above_bottom;
                next.fraction_positive = fraction_top || fraction_bottom;
            end

            next.reversal   = newest_reversal;
            next.trim_moved = trim_moved;
            next.trim_up    = trim_up;
            if (enabled(HISTORY)) begin
                next.reversal   = !disparate(HISTORY) && reverses(line, HISTORY);
                next.trim_moved = !disparate(HISTORY)
                               && (moves(line, HISTORY) || trim_moved);
                if (!disparate(HISTORY) && moves(line, HISTORY))
                    next.trim_up = raises(line, HISTORY);
            end

            next.reversal_count = reversal_count;
            if (enabled(COUNT)) begin
                if (disparate(COUNT))              next.reversal_count = '0;
                else if (reverses(line, COUNT))    next.reversal_count = count_with_reversal;
                else                               next.reversal_count = count_without_reversal;
            end
        end

        assign step_next[line] = next;
    end

    // ------------------------------------------------------------------------
    // Selection by the captured pair
    // ------------------------------------------------------------------------
    // A multiplexer a register input is the only logic between the capture
    // register and the loop registers. The flow synthesises it apart from
    // the candidates, so that the late selects are not moved into their
    // logic. freeze holds the servo and the trim registers here.
    localparam logic [SERVO_WIDTH-1:0] SERVO_FROZEN = {{(SERVO_BITS + 2){1'b1}}, 7'b0};

    wire [SERVO_WIDTH-1:0] servo_now = {servo, servo_up, servo_reversed, newest_flag, slow_count};
    wire [STEP_WIDTH-1:0]  step_now  = {trim, dac_p, dac_n, positive, unit, at_top, at_bottom, near_rail,
                                        ones_below, nonzero_below, trim_fraction, fraction_top,
                                        fraction_bottom, fraction_positive, newest_reversal,
                                        reversal_count, trim_moved, trim_up};

    logic [SERVO_WIDTH-1:0]   servo_chosen;
    logic [HISTORY_WIDTH-1:0] history_chosen;
    logic [STEP_WIDTH-1:0]    step_chosen;

    for (genvar copy = 0; copy < SERVO_COPIES; copy++) begin : servo_select
        localparam int LOW  = copy * LOADS;
        localparam int HIGH = (LOW + LOADS < SERVO_WIDTH ? LOW + LOADS : SERVO_WIDTH) - 1;
        localparam int BITS = HIGH - LOW + 1;

        wire [BITS-1:0] held = {BITS{freeze}} & SERVO_FROZEN[HIGH:LOW];

        assign servo_chosen[HIGH:LOW] = held & servo_now[HIGH:LOW]
                                      | ~held & ({BITS{slow_q[copy]}}   & servo_next[1][HIGH:LOW]
                                               | {BITS{steady_q[copy]}} & servo_next[0][HIGH:LOW]);
    end

    for (genvar copy = 0; copy < HISTORY_COPIES; copy++) begin : history_select
        localparam int LOW  = copy * LOADS;
        localparam int HIGH = (LOW + LOADS < HISTORY_WIDTH ? LOW + LOADS : HISTORY_WIDTH) - 1;
        localparam int BITS = HIGH - LOW + 1;

        assign history_chosen[HIGH:LOW] = {BITS{decision_q[copy]}} & history_next[1][HIGH:LOW]
                                        | {BITS{zero_q[copy]}}     & history_next[0][HIGH:LOW];
    end

    for (genvar copy = 0; copy < STEP_COPIES; copy++) begin : step_select
        localparam int LOW  = copy * LOADS;
        localparam int HIGH = (LOW + LOADS < STEP_WIDTH ? LOW + LOADS : STEP_WIDTH) - 1;
        localparam int BITS = HIGH - LOW + 1;

        assign step_chosen[HIGH:LOW] = freeze ? step_now[HIGH:LOW]
            : {BITS{step_steady_q[copy]}}                        & step_next[0][HIGH:LOW]
            | {BITS{step_slow_q[copy] && step_zero_q[copy]}}     & step_next[1][HIGH:LOW]
            | {BITS{step_slow_q[copy] && step_decision_q[copy]}} & step_next[2][HIGH:LOW];
    end

    servo_t   servo_selected;
    history_t history_selected;
    step_t    step_selected;

    assign servo_selected   = servo_chosen;
    assign history_selected = history_chosen;
    assign step_selected    = step_chosen;

    // ------------------------------------------------------------------------
    // Servo
    // ------------------------------------------------------------------------
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            servo          <= SERVO_BITS'(SERVO_MID);
            servo_moved    <= 1'b0;
            servo_up       <= 1'b0;
            servo_reversed <= 1'b0;
        end else begin
            servo          <= servo_selected.servo;
            servo_up       <= servo_selected.servo_up;
            servo_reversed <= servo_selected.servo_reversed;
            if (active) servo_moved <= 1'b1;
        end
    end

    assign delay_code = servo[SERVO_BITS-1 -: 6];

    // ------------------------------------------------------------------------
    // Data histories
    // ------------------------------------------------------------------------
    // These run through freeze. The ones window starts as an alternating
    // pattern so that it reads balanced until 64 decisions have passed.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ones_window    <= {32{2'b01}};
            ones_count     <= 7'd32;
            too_many_ones  <= 1'b0;
            too_few_ones   <= 1'b0;
            many_copy      <= '0;
            few_copy       <= '0;
            slow_window    <= '0;
            slow_count     <= '0;
            decision_count <= '0;
        end else begin
            ones_window[0] <= history_selected.one;
            ones_count     <= history_selected.ones_count;
            too_many_ones  <= history_selected.too_many_ones;
            too_few_ones   <= history_selected.too_few_ones;
            many_copy      <= {GROUPS{history_selected.too_many_ones}};
            few_copy       <= {GROUPS{history_selected.too_few_ones}};
            slow_window[0] <= servo_selected.flag;
            slow_count     <= servo_selected.slow_count;
            if (valid_q) begin
                ones_window[63:1] <= ones_window[62:0];
                slow_window[31:1] <= slow_window[30:0];
                if (decision_count != 7'(FULL_SPAN)) decision_count <= decision_count + 7'd1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Trim, reversals and lock
    // ------------------------------------------------------------------------
    // trim, dac_p and dac_n are registers of their own, so that no gate lies
    // between a register and the DAC switches.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim              <= '0;
            trim_copy         <= '0;
            flag_trim         <= '0;
            flag_positive     <= 1'b0;
            dac_p             <= '0;
            dac_n             <= '0;
            positive          <= 1'b0;
            unit              <= 1'b0;
            at_top            <= 1'b0;
            at_bottom         <= 1'b0;
            near_rail         <= 1'b0;
            top_copy          <= '0;
            bottom_copy       <= '0;
            ones_below        <= '0;
            nonzero_below     <= '0;
            fraction_top      <= 1'b0;
            fraction_bottom   <= 1'b0;
            fraction_positive <= 1'b0;
            trim_fraction     <= '0;
            reversal_window   <= '0;
            reversal_count    <= '0;
            trim_moved        <= 1'b0;
            trim_up           <= 1'b0;
            lock              <= 1'b0;
            lock_copy         <= '0;
        end else begin
            trim               <= step_selected.trim;
            trim_copy          <= step_selected.trim;
            flag_trim          <= step_selected.trim;
            flag_positive      <= step_selected.positive;
            dac_p              <= step_selected.dac_p;
            dac_n              <= step_selected.dac_n;
            positive           <= step_selected.positive;
            unit               <= step_selected.unit;
            at_top             <= step_selected.at_top;
            at_bottom          <= step_selected.at_bottom;
            near_rail          <= step_selected.near_rail;
            top_copy           <= {(GROUPS/3){step_selected.at_top}};
            bottom_copy        <= {(GROUPS/3){step_selected.at_bottom}};
            ones_below         <= step_selected.ones_below;
            nonzero_below      <= step_selected.nonzero_below;
            fraction_top       <= step_selected.fraction_top;
            fraction_bottom    <= step_selected.fraction_bottom;
            fraction_positive  <= step_selected.fraction_positive;
            trim_fraction      <= step_selected.fraction;
            reversal_window[0] <= step_selected.reversal;
            reversal_count     <= step_selected.reversal_count;
            trim_moved         <= step_selected.trim_moved;
            trim_up            <= step_selected.trim_up;
            if (active) begin
                reversal_window[31:1] <= disparity ? '0 : reversal_window[30:0];
                if (!disparity && lock_ready) begin
                    lock      <= 1'b1;
                    lock_copy <= '1;
                end
            end
        end
    end

endmodule
