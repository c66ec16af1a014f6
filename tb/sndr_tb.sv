// The sequencer and the real-number model on a sine or on held DC inputs, writing the words to a file.
`timescale 1ns / 1ps

module sndr_tb;

    localparam real PERIOD = 50.0;
    localparam real FRAME  = 4 * PERIOD;
    localparam real LEAD   = 0.001;         // vin is set this long before each clock edge
    localparam int  WAKE   = 16;            // words dropped after wake in the sine run

    logic        clk = 1'b0;
    logic        en = 1'b0;
    real         vin = 0.0;
    logic [25:0] role;
    logic [1:0]  cmp_hi, cmp_lo;
    logic        ds_bit;
    logic [8:0]  word;
    logic        valid;

    always #(PERIOD / 2) clk = !clk;

    kayshape_seq #(.WAIT(6)) sequencer (.clk, .en, .cmp_hi, .cmp_lo, .ds_bit, .role, .word, .valid);
    kayshape_model model (.vin, .clk, .en, .role, .cmp_hi, .cmp_lo, .ds_bit);

    // SETTINGS
    real   amp = 0.0;
    real   freq = 0.0;
    int    words = 0;
    int    frames = 2;                      // frames each held input is converted in
    string out_file;
    string inputs_file;
    real   inputs [$];
    bit    held;                            // DC inputs instead of the sine
    int    fd;

    initial begin
        real v;
        int  in_fd;

        held = $value$plusargs("inputs=%s", inputs_file);
        if (!$value$plusargs("out=%s", out_file)) $fatal(1, "no +out=FILE");
        if (held) begin
            in_fd = $fopen(inputs_file, "r");
            if (in_fd == 0) $fatal(1, "cannot open %s", inputs_file);
            while ($fscanf(in_fd, "%f", v) == 1) inputs.push_back(v);
            $fclose(in_fd);
            if (inputs.size() == 0) $fatal(1, "no inputs in %s", inputs_file);
            if ($value$plusargs("frames=%d", frames) && frames < 1) $fatal(1, "+frames must be at least 1");
            words = frames * inputs.size();
        end else begin
            if (!$value$plusargs("amp=%f", amp)) $fatal(1, "no +amp=VOLTS");
            if (!$value$plusargs("freq=%f", freq)) $fatal(1, "no +freq=HZ");
            if (!$value$plusargs("words=%d", words) || words < 1) $fatal(1, "no +words=COUNT");
        end
        fd = $fopen(out_file, "w");
        if (fd == 0) $fatal(1, "cannot write %s", out_file);
    end

    // INPUT
    // vin takes the value of the edge that follows, one step early, so the model's sampling edge
    // never races the update. A held input k is converted in frames k F to k F + F - 1 and changes
    // in P4 of the frame before, as on the transistors (F = 2).
    real first_frame = -1.0;

    always @(posedge sequencer.running) first_frame = $realtime;

    function automatic real stimulus(input real t);
        int k;
        if (!held)
            return amp * $sin(2.0 * 3.14159265358979323846 * freq * t * 1.0e-9);
        if (first_frame < 0.0)
            return inputs[0];
        k = $floor((t - first_frame + FRAME / 2) / (frames * FRAME));
        return inputs[k < 0 ? 0 : (k >= inputs.size() ? inputs.size() - 1 : k)];
    endfunction

    initial begin
        #(PERIOD / 2 - LEAD);
        forever begin
            vin = stimulus($realtime + LEAD);
            #(PERIOD / 2);
        end
    end

    // WORDS
    // valid is high from one rising edge to the next, so the word is read in between.
    int seen = 0;
    int written = 0;

    always @(negedge clk) begin
        if (valid) begin
            seen++;
            if (held || seen > WAKE) begin
                $fdisplay(fd, "%0d", word[8] ? int'(word) - 512 : int'(word));
                written++;
                if (written == words) begin
                    $fclose(fd);
                    $display("state_peak = %.6f", model.state_peak);
                    $display("clipped = %0d", model.clipped);
                    $finish;
                end
            end
        end
    end

    // WAKE AND WATCHDOG
    initial begin
        #(10 * PERIOD);
        @(negedge clk) en = 1'b1;
        #((WAKE + words + 20) * FRAME);
        $fatal(1, "%0d of %0d words after %0.0f ns", written, words, $realtime);
    end

endmodule
