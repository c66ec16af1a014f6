// Sequencer of the kayshape converter: switch roles, cyclic digits, loop count and the 9-bit word.
`timescale 1ns / 1ps

module kayshape_seq
    import kayshape_pkg::*;
#(
    parameter int WAIT = 6                  // clocks with the op-amp in reset after wake
) (
    input  logic        clk,
    input  logic        en,                 // asynchronous enable
    input  logic [1:0]  cmp_hi,             // [0] holds d1 d3 d5, [1] holds d2 d4 d6
    input  logic [1:0]  cmp_lo,
    input  logic        ds_bit,
    output logic [25:0] role,               // bit 2i: role i in the next high half, 2i+1: next low half
    output logic [8:0]  word,
    output logic        valid
);

    // ROLES
    localparam logic [ROLES-1:0] IDLE = ROLES'((1 << RESET_A) | (1 << RESET_B) | (1 << RESET_OPAMP) | (1 << RESET_INT));

    function automatic logic [ROLES-1:0] half_roles(input logic [2:0] phase, input logic select, input logic first);
        logic [ROLES-1:0] r;
        r = '0;
        case (phase)
            3'd0: begin
                r[SAMPLE_IN_A] = 1'b1;
                r[RESET_B]     = 1'b1;
                r[RESET_OPAMP] = 1'b1;
                r[SUBADC_IN]   = 1'b1;
                r[STROBE]      = 1'b1;
            end
            3'd1, 3'd3, 3'd5: begin
                r[AMP_A]        = 1'b1;
                r[SAMPLE_OUT_B] = 1'b1;
                r[STROBE]       = 1'b1;
            end
            3'd2, 3'd4: begin
                r[SAMPLE_OUT_A] = 1'b1;
                r[AMP_B]        = 1'b1;
                r[STROBE]       = 1'b1;
            end
            default: begin
                r[RESET_A]     = 1'b1;
                r[AMP_B]       = 1'b1;
                r[HOLD_SAMPLE] = 1'b1;
            end
        endcase
        r[HOLD_SELECT] = select;
        r[RESET_INT]   = first;
        return r;
    endfunction

    function automatic logic signed [2:0] digit(input logic hi, input logic lo);
        if (hi && !lo) return 3'sd1;
        if (lo && !hi) return -3'sd1;
        return 3'sd0;
    endfunction

    // ENABLE SYNCHRONISER
    logic en_meta;
    logic enabled;                              // also the reset of everything below

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_meta <= 1'b0;
            enabled <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            enabled <= en_meta;
        end
    end

    // FRAME STATE
    localparam int WAIT_BITS = $clog2(WAIT + 1);

    logic [WAIT_BITS-1:0] wait_count;
    logic                 running;
    logic [1:0]           period;
    logic                 select;               // hold capacitor integrated in this frame
    logic                 first;                // frame whose residue is the first one

    logic                 start_next;
    logic                 running_next;
    logic [1:0]           period_next;
    logic                 select_next;
    logic                 first_next;

    assign start_next   = !running && wait_count == '0;
    assign running_next = running || start_next;
    assign period_next  = running ? period + 2'd1 : 2'd0;
    assign select_next  = running ? (period == 2'd3 ? !select : select) : 1'b0;
    assign first_next   = running ? (period == 2'd3 ? 1'b0 : first) : 1'b1;

    always_ff @(posedge clk or negedge enabled) begin
        if (!enabled) begin
            wait_count <= WAIT_BITS'(WAIT - 1);
            running    <= 1'b0;
            period     <= 2'd0;
            select     <= 1'b0;
            first      <= 1'b1;
        end else begin
            if (!running && wait_count != '0)
                wait_count <= wait_count - 1'b1;
            running <= running_next;
            period  <= period_next;
            select  <= select_next;
            first   <= first_next;
        end
    end

    // ROLE BITS
    // Low-half bits change on the rising edge that starts their period, high-half bits on the
    // falling edge before their period, so swdrv's latches never see a change while open.
    logic [ROLES-1:0] role_high, role_low;
    logic [ROLES-1:0] role_high_next;

    always_comb begin
        if (running)
            role_high_next = half_roles({period + 2'd1, 1'b0}, period == 2'd3 ? !select : select,
                                        period == 2'd3 ? 1'b0 : first);
        else if (wait_count == '0)
            role_high_next = half_roles(3'd0, 1'b0, 1'b1);
        else
            role_high_next = IDLE;
    end

    always_ff @(posedge clk or negedge enabled) begin
        if (!enabled)
            role_low <= IDLE;
        else if (running_next)
            role_low <= half_roles({period_next, 1'b1}, select_next, first_next);
        else
            role_low <= IDLE;
    end

    always_ff @(negedge clk or negedge enabled) begin
        if (!enabled)
            role_high <= IDLE;
        else
            role_high <= role_high_next;
    end

    always_comb begin
        for (int i = 0; i < ROLES; i++) begin
            role[2 * i]     = role_high[i];
            role[2 * i + 1] = role_low[i];
        end
    end

    // CYCLIC DIGITS
    // Odd digits are held for the rising edge, even digits for the falling edge.
    logic signed [6:0] code_odd, code_even;
    logic signed [7:0] code;

    always_ff @(posedge clk or negedge enabled) begin
        if (!enabled)
            code_odd <= '0;
        else if (running && period != 2'd3)
            code_odd <= (period == 2'd0 ? 7'sd0 : code_odd)
                        + (7'(digit(cmp_hi[0], cmp_lo[0])) <<< (5 - 2 * period));
    end

    always_ff @(negedge clk or negedge enabled) begin
        if (!enabled)
            code_even <= '0;
        else if (running && period != 2'd0)
            code_even <= (period == 2'd1 ? 7'sd0 : code_even)
                         + (7'(digit(cmp_hi[1], cmp_lo[1])) <<< (6 - 2 * period));
    end

    // LOOP COUNT
    logic [2:0] count;

    always_ff @(negedge clk or negedge enabled) begin
        if (!enabled)
            count <= '0;
        else if (running)
            count <= (period == 2'd0 ? 3'd0 : count) + 3'(ds_bit);
    end

    // WORD
    // The code of one frame meets the count of the next: W = 4 C + n - 2.
    logic [1:0] frames;                         // frames completed, up to two

    always_ff @(posedge clk or negedge enabled) begin
        if (!enabled) begin
            code   <= '0;
            frames <= '0;
            word   <= '0;
            valid  <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (running && period == 2'd3) begin
                code <= 8'(code_odd) + 8'(code_even);
                if (frames != 2'd2)
                    frames <= frames + 2'd1;
                if (frames != 2'd0) begin
                    word  <= 9'({code, 2'b00} + 10'(count) - 10'd2);
                    valid <= 1'b1;
                end
            end
        end
    end

endmodule
