// ============================================================================
// duras_cal.sv    Background offset calibration of the DURAS slice
// ============================================================================

module duras_cal #(
    parameter int SERVO_FRACTION  = 1,   // fractional bits below the delay code
    parameter int ACQUIRE_CODES   = 4,   // delay codes a bit until the servo first reverses
    parameter int TRIM_FRACTION   = 3,   // fractional bits below the trim code once locked
    parameter int LOCK_REVERSALS  = 8,
    parameter int ONES_LOW        = 24,  // decided ones over 64 bits, PRBS7 gives 27 to 37
    parameter int ONES_HIGH       = 40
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

    localparam int TRIM_MAX   = 63 << TRIM_FRACTION;
    localparam int TRIM_STEP  = 1 << TRIM_FRACTION;
    localparam int SERVO_BITS = 6 + SERVO_FRACTION;
    localparam int SERVO_MAX  = (1 << SERVO_BITS) - 1;
    localparam int SERVO_JUMP = ACQUIRE_CODES << SERVO_FRACTION;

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
    // A slow flag lengthens the delay and a resolved decision shortens it, which
    // holds the flag threshold at the median overdrive of the data.
    logic [SERVO_BITS-1:0] servo, servo_raise, servo_lower, servo_step;
    logic                  servo_moved, servo_up, servo_reversed;

    assign servo_step = servo_reversed ? SERVO_BITS'(1) : SERVO_BITS'(SERVO_JUMP);

    always_comb begin
        servo_raise = (servo > SERVO_BITS'(SERVO_MAX) - servo_step) ? SERVO_BITS'(SERVO_MAX)
                                                                   : servo + servo_step;
        servo_lower = (servo < servo_step) ? '0 : servo - servo_step;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            servo          <= SERVO_BITS'(32 << SERVO_FRACTION);
            servo_moved    <= 1'b0;
            servo_up       <= 1'b0;
            servo_reversed <= 1'b0;
        end else if (active) begin
            servo       <= slow_q ? servo_raise[SERVO_BITS-1:0] : servo_lower[SERVO_BITS-1:0];
            servo_moved <= 1'b1;
            servo_up    <= slow_q;
            if (servo_moved && servo_up != slow_q) servo_reversed <= 1'b1;
        end
    end

    assign delay_code = servo[SERVO_BITS-1 -: 6];

    // ------------------------------------------------------------------------
    // Ones over the last 64 bits
    // ------------------------------------------------------------------------
    // The window starts as an alternating pattern, so it reads balanced at reset.
    logic [63:0] ones_window;
    logic [6:0]  ones_count;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ones_window <= {32{2'b01}};
            ones_count  <= 7'd32;
        end else if (valid_q) begin
            ones_window <= {ones_window[62:0], decision_q};
            ones_count  <= ones_count + 7'(decision_q) - 7'(ones_window[63]);
        end
    end

    wire too_many_ones = ones_count > 7'(ONES_HIGH);
    wire too_few_ones  = ones_count < 7'(ONES_LOW);

    // ------------------------------------------------------------------------
    // Trim value
    // ------------------------------------------------------------------------
    // Held with TRIM_FRACTION bits below the code. Until lock every step is a
    // whole code; once locked a slow flag moves only one fraction, so the data
    // pattern alone cannot walk the code. The disparity rule acts only before
    // lock, because long PRBS orders leave the 24 to 40 window now and then.
    logic signed [10:0] trim_value;
    logic signed [10:0] trim_next;
    logic signed [7:0]  code, code_next;

    always_comb begin
        trim_next = trim_value;
        if (!lock && too_many_ones)
            trim_next = trim_value + 11'(TRIM_STEP);
        else if (!lock && too_few_ones)
            trim_next = trim_value - 11'(TRIM_STEP);
        else if (slow_q)
            trim_next = trim_value + (decision_q ? -11'(lock ? 1 : TRIM_STEP)
                                                 :  11'(lock ? 1 : TRIM_STEP));
        if (trim_next >  11'(TRIM_MAX)) trim_next =  11'(TRIM_MAX);
        if (trim_next < -11'(TRIM_MAX)) trim_next = -11'(TRIM_MAX);
    end

    function automatic logic signed [7:0] round_code(input logic signed [10:0] value);
        logic signed [10:0] biased;
        biased = value + 11'(TRIM_STEP / 2);
        return 8'(biased >>> TRIM_FRACTION);
    endfunction

    assign code      = round_code(trim_value);
    assign code_next = round_code(trim_next);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) trim_value <= '0;
        else if (active) trim_value <= trim_next;
    end

    // ------------------------------------------------------------------------
    // Reversals and lock
    // ------------------------------------------------------------------------
    logic [31:0] reversal_window;
    logic [5:0]  reversal_count;
    logic        trim_moved, trim_up;

    wire code_step  = active && (code_next != code);
    wire step_up    = code_next > code;
    wire disparity  = !lock && (too_many_ones || too_few_ones);
    wire reversal   = code_step && trim_moved && (step_up != trim_up) && servo_reversed;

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
            end else begin
                reversal_window <= {reversal_window[30:0], reversal};
                reversal_count  <= reversal_count + 6'(reversal) - 6'(reversal_window[31]);
            end
            if (code_step) begin
                trim_moved <= 1'b1;
                trim_up    <= step_up;
            end
            if (reversal_count >= 6'(LOCK_REVERSALS)) lock <= 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------
    wire [5:0] magnitude = code[7] ? 6'(-code) : 6'(code);

    assign trim  = {code[7], magnitude};
    assign dac_p = code[7] ? 6'd0 : magnitude;
    assign dac_n = code[7] ? magnitude : 6'd0;

endmodule
