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
    input  logic       clk,         // clki, every register runs on its falling edge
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
    // Decision register
    // ------------------------------------------------------------------------
    // The flags of decision n are taken at the falling edge after it, and act
    // at the next falling edge, so decision n+2 sees the new trim.
    logic decision_q, slow_q, valid_q;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            decision_q <= 1'b0;
            slow_q     <= 1'b0;
            valid_q    <= 1'b0;
        end else begin
            decision_q <= decision;
            slow_q     <= slow;
            valid_q    <= 1'b1;
        end
    end

    wire active = valid_q && !freeze;

    // ------------------------------------------------------------------------
    // Delay servo
    // ------------------------------------------------------------------------
    // One accumulator step a bit, also from reset. A larger acquisition step
    // overshoots the data band, which spans only 15 to 33 ps.
    logic [SERVO_BITS-1:0] servo;
    logic                  servo_moved, servo_up, servo_reversed;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            servo          <= SERVO_BITS'(SERVO_MID);
            servo_moved    <= 1'b0;
            servo_up       <= 1'b0;
            servo_reversed <= 1'b0;
        end else if (active) begin
            if (slow_q && servo != SERVO_BITS'(SERVO_MAX))
                servo <= servo + 1'b1;
            else if (!slow_q && servo != '0)
                servo <= servo - 1'b1;
            servo_moved <= 1'b1;
            servo_up    <= slow_q;
            if (servo_moved && servo_up != slow_q) servo_reversed <= 1'b1;
        end
    end

    assign delay_code = servo[SERVO_BITS-1 -: 6];

    // ------------------------------------------------------------------------
    // Data histories
    // ------------------------------------------------------------------------
    // These run through freeze. The ones window starts as an alternating
    // pattern so that it reads balanced until 64 decisions have passed.
    logic [63:0] ones_window;
    logic [6:0]  ones_count;
    logic [31:0] slow_window;
    logic [5:0]  slow_count;
    logic [6:0]  decision_count;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ones_window    <= {32{2'b01}};
            ones_count     <= 7'd32;
            slow_window    <= '0;
            slow_count     <= '0;
            decision_count <= '0;
        end else if (valid_q) begin
            ones_window <= {ones_window[62:0], decision_q};
            ones_count  <= ones_count + 7'(decision_q) - 7'(ones_window[63]);
            slow_window <= {slow_window[30:0], slow_q};
            slow_count  <= slow_count + 6'(slow_q) - 6'(slow_window[31]);
            if (decision_count != 7'(FULL_SPAN)) decision_count <= decision_count + 7'd1;
        end
    end

    wire too_many_ones = ones_count > 7'(ONES_HIGH);
    wire too_few_ones  = ones_count < 7'(ONES_LOW);
    wire disparity     = !lock && (too_many_ones || too_few_ones);

    // ------------------------------------------------------------------------
    // Trim value
    // ------------------------------------------------------------------------
    // T is held as a code and a fraction of -HALF_CODE to +HALF_CODE around
    // it, so the output code is T rounded to the nearest code, and a tie keeps
    // the code it has. Before lock the fraction stays zero.
    logic signed [6:0]             trim_code, code_next;
    logic signed [TRIM_FRACTION:0] trim_fraction, fraction_next;

    wire raise     = disparity ? too_many_ones : (slow_q && !decision_q);
    wire lower     = disparity ? too_few_ones  : (slow_q &&  decision_q);
    wire at_top    = trim_code ==  7'sd63;
    wire at_bottom = trim_code == -7'sd63;

    always_comb begin
        code_next     = trim_code;
        fraction_next = trim_fraction;
        if (!lock) begin
            if (raise && !at_top)
                code_next = trim_code + 7'sd1;
            else if (lower && !at_bottom)
                code_next = trim_code - 7'sd1;
        end else if (raise && !(at_top && trim_fraction >= 0)) begin
            if (trim_fraction == HALF_CODE) begin
                code_next     = trim_code + 7'sd1;
                fraction_next = FRACTION_LSB - HALF_CODE;
            end else begin
                fraction_next = trim_fraction + FRACTION_LSB;
            end
        end else if (lower && !(at_bottom && trim_fraction <= 0)) begin
            if (trim_fraction == -HALF_CODE) begin
                code_next     = trim_code - 7'sd1;
                fraction_next = HALF_CODE - FRACTION_LSB;
            end else begin
                fraction_next = trim_fraction - FRACTION_LSB;
            end
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_code     <= '0;
            trim_fraction <= '0;
        end else if (active) begin
            trim_code     <= code_next;
            trim_fraction <= fraction_next;
        end
    end

    // ------------------------------------------------------------------------
    // Reversals and lock
    // ------------------------------------------------------------------------
    // Reversals count only once the servo has reversed. A disparity step
    // clears the history, including the direction of the last step.
    logic [31:0] reversal_window;
    logic [5:0]  reversal_count;
    logic        trim_moved, trim_up;

    wire trim_step = active && (code_next != trim_code || fraction_next != trim_fraction);
    wire reversal  = trim_step && trim_moved && (raise != trim_up) && servo_reversed;

    wire lock_ready = reversal_count >= 6'(LOCK_REVERSALS)
                   && decision_count == 7'(FULL_SPAN)
                   && slow_count >= 6'(SLOW_LOW)
                   && slow_count <= 6'(SLOW_HIGH);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reversal_window <= '0;
            reversal_count  <= '0;
            trim_moved      <= 1'b0;
            trim_up         <= 1'b0;
            lock            <= 1'b0;
        end else if (active) begin
            if (disparity) begin
                reversal_window <= '0;
                reversal_count  <= '0;
                trim_moved      <= 1'b0;
            end else begin
                reversal_window <= {reversal_window[30:0], reversal};
                reversal_count  <= reversal_count + 6'(reversal) - 6'(reversal_window[31]);
                if (trim_step) begin
                    trim_moved <= 1'b1;
                    trim_up    <= raise;
                end
                if (lock_ready) lock <= 1'b1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------
    wire       negative  = trim_code[6];
    wire [5:0] magnitude = negative ? 6'(-trim_code) : 6'(trim_code);

    assign trim  = {negative, magnitude};
    assign dac_p = negative ? 6'd0 : magnitude;
    assign dac_n = negative ? magnitude : 6'd0;

endmodule
