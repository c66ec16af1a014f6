// Self-checking bench of the sequencer around the real-number model.
`timescale 1ns / 1ps

module kayshape_tb;
    import kayshape_pkg::*;

    localparam real VREF        = 0.52;
    localparam real PERIOD      = 50.0;
    localparam int  CLOCKS      = 4;        // clocks per frame
    localparam int  WAIT        = 6;
    localparam int  FIRST_VALID = 2 + WAIT + 2 * CLOCKS;    // rising edges from EN to the first VALID

    // Resets of both banks, the op-amp and the integrator, in both halves.
    localparam logic [25:0] IDLE_ROLES = (26'b11 << 2 * RESET_A) | (26'b11 << 2 * RESET_B)
                                         | (26'b11 << 2 * RESET_OPAMP) | (26'b11 << 2 * RESET_INT);

    logic        clk = 1'b0;
    logic        clock_on = 1'b0;
    logic        en = 1'b1;
    real         vin = 0.0;
    logic [25:0] role;
    logic [1:0]  cmp_hi, cmp_lo;
    logic        ds_bit;
    logic [8:0]  word;
    logic        valid;

    int failures = 0;
    int unknown = 0;
    int words = 0;

    initial begin
        wait (clock_on);
        forever #(PERIOD / 2) clk = !clk;
    end

    kayshape_seq #(.WAIT(WAIT)) sequencer (
        .clk, .en, .cmp_hi, .cmp_lo, .ds_bit, .role, .word, .valid
    );

    kayshape_model model (
        .vin, .clk, .en, .role, .cmp_hi, .cmp_lo, .ds_bit
    );

    // RESET TEST
    // Every output must be known while EN is low and on every edge after it rises.
    task automatic count_unknown();
        if ((^{role, word, valid}) === 1'bx) begin
            unknown++;
            $display("unknown output at %0t ns: role %b word %b valid %b", $time, role, word, valid);
        end
    endtask

    task automatic check_idle(input string when);
        count_unknown();
        if (role !== IDLE_ROLES || word !== '0 || valid !== 1'b0) begin
            failures++;
            $display("%s at %0t ns: role %b (idle %b) word %b valid %b", when, $time, role, IDLE_ROLES,
                     word, valid);
        end
    endtask

    logic checking = 1'b0;

    always @(clk) begin
        if (checking) count_unknown();
        if (checking && !en) check_idle("EN low");
    end

    // FIRST WORD
    // Rising edges are counted from EN at the bench. VALID read at an edge was set by the one before.
    int wakes = 0;
    int first_valid = -1;

    always @(posedge en) begin
        int clocks;
        clocks = 0;
        forever begin
            @(posedge clk);
            if (!en || valid === 1'b1) break;
            clocks++;
        end
        if (en) begin
            wakes++;
            if (first_valid < 0) first_valid = clocks;
            $display("wake %0d: first VALID %0d clocks after EN", wakes, clocks);
            if (clocks != FIRST_VALID) begin
                failures++;
                $display("first VALID %0d clocks after EN, expected %0d", clocks, FIRST_VALID);
            end
        end
    end

    // INPUT HISTORY
    // Bank A takes the input at the end of P0; its word leaves two frames later.
    real sampled [$];

    always @(negedge clk)
        if (en && sequencer.running && sequencer.period == 2'd0)
            sampled.push_back(vin);

    function automatic int signed_word(input logic [8:0] w);
        return w[8] ? int'(w) - 512 : int'(w);
    endfunction

    // WORD CHECK
    // A word whose input was also converted in the frame before is within one LSB.
    real average;
    int  in_average;
    real previous = 1.0e9;
    real worst = 0.0;

    always @(posedge clk) begin
        if (valid) begin
            real v, expected, error;
            v = sampled.pop_front();
            words++;
            expected = 256.0 * v / VREF;
            error = signed_word(word) - expected;
            if (v == previous && (error > worst || -error > worst))
                worst = error > 0.0 ? error : -error;
            if (v == previous && (error > 1.0 || error < -1.0)) begin
                failures++;
                $display("word %0d for %.4f V, expected %.2f, error %.2f LSB", signed_word(word), v,
                         expected, error);
            end
            previous = v;
            average += signed_word(word);
            in_average++;
        end
    end

    task automatic hold_input(input real v, input int frames);
        vin = v;
        repeat (frames * CLOCKS) @(posedge clk);
    endtask

    initial begin
        int seed;

        seed = 7;

        // EN dropped with the clock stopped
        // The registers are unknown until EN falls, and no clock edge may be needed to clear them.
        #(2 * PERIOD);
        en = 1'b0;
        #1;
        check_idle("EN low with the clock stopped");
        #(PERIOD);
        checking = 1'b1;
        clock_on = 1'b1;
        #(7 * PERIOD);
        @(negedge clk) en = 1'b1;

        // DC steps over the input range, two frames each
        for (int i = 0; i < 12; i++)
            hold_input(-0.49 + 0.98 * i / 11.0, 2);

        // random DC inputs
        repeat (200)
            hold_input($dist_uniform(seed, -49000, 49000) / 1.0e5, 2);

        // 16-word average of one DC input
        hold_input(0.123456, 3);
        average = 0.0;
        in_average = 0;
        repeat (16) @(posedge valid);
        if ((average / in_average - 256.0 * 0.123456 / VREF) > 0.2
            || (average / in_average - 256.0 * 0.123456 / VREF) < -0.2) begin
            failures++;
            $display("16-word average %.3f, expected %.3f", average / in_average, 256.0 * 0.123456 / VREF);
        end

        // EN low in mid-frame, then a second wake
        #(3.3 * PERIOD);
        en = 1'b0;
        #1;
        check_idle("EN low in mid-frame");
        #(0.5 * PERIOD);
        check_idle("EN low in mid-frame, one edge later");
        sampled.delete();
        previous = 1.0e9;
        #(4 * PERIOD);
        @(negedge clk) en = 1'b1;
        hold_input(0.2, 4);
        hold_input(-0.3, 4);

        if (words < 200) begin
            failures++;
            $display("only %0d words", words);
        end
        if (wakes != 2) begin
            failures++;
            $display("%0d of 2 wakes gave a VALID", wakes);
        end
        $display("words = %0d", words);
        $display("worst_error_lsb = %.3f", worst);
        $display("first_valid_clocks = %0d", first_valid);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
