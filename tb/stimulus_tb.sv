// The adc bench's DC stimulus through the ideal model: prints each converted input and its word.
`timescale 1ns / 1ps

module stimulus_tb;

    localparam real PERIOD = 50.0;

    logic        clk = 1'b0;
    logic        en = 1'b0;
    real         vin = 0.0;
    logic [25:0] role;
    logic [1:0]  cmp_hi, cmp_lo;
    logic        ds_bit;
    logic [8:0]  word;
    logic        valid;
    real         sampled [$];
    real         inputs [$];

    always #(PERIOD / 2) clk = !clk;

    kayshape_seq #(.WAIT(6)) sequencer (.clk, .en, .cmp_hi, .cmp_lo, .ds_bit, .role, .word, .valid);
    kayshape_model model (.vin, .clk, .en, .role, .cmp_hi, .cmp_lo, .ds_bit);

    always @(negedge clk)
        if (en && sequencer.running && sequencer.period == 2'd0)
            sampled.push_back(vin);

    always @(posedge clk)
        if (valid)
            $display("word %.6f %0d", sampled.pop_front(), word[8] ? int'(word) - 512 : int'(word));

    initial begin
        int frames, offsets, fd;
        real v;
        string file;

        if (!$value$plusargs("frames=%d", frames)) frames = 2;
        if (!$value$plusargs("offsets=%d", offsets)) offsets = 50;
        if (!$value$plusargs("inputs=%s", file)) $fatal(1, "no +inputs=FILE");
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "cannot open %s", file);
        while ($fscanf(fd, "%f", v) == 1) inputs.push_back(v);
        $fclose(fd);
        if (inputs.size() < 3) $fatal(1, "too few inputs in %s", file);

        // Each offset set starts from wake, with its first input held until the first word.
        for (int o = 0; o < offsets; o++) begin
            real offset;
            offset = 0.52 / 256.0 * o / offsets;
            en = 1'b0;
            vin = inputs[0] + offset;
            sampled.delete();
            repeat (4) @(posedge clk);
            $display("set %.6f", offset);
            @(negedge clk) en = 1'b1;
            foreach (inputs[k]) begin
                vin = inputs[k] + offset;
                if (k == 0) wait (sequencer.running);
                repeat (4 * frames) @(posedge clk);
            end
            repeat (12) @(posedge clk);
        end
        $finish;
    end

endmodule
