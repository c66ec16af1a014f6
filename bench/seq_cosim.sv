// The sequencer as ngspice's d_cosim sees it.
`timescale 1ns / 1ps

// d_cosim under Icarus stalls on a port wider than 32 bits, so the word has a port of its own.
// It also passes every input change through x, which Icarus takes as an extra clock edge, so
// each input bit keeps its last known level.
module seq_cosim (
    input  logic [6:0]  in,                 // ds_bit cmp_lo[1:0] cmp_hi[1:0] en clk
    output logic [25:0] role,
    output logic [9:0]  out                 // valid word[8:0]
);

    logic [6:0] known = '0;

    always @(in)
        for (int i = 0; i < 7; i++)
            if (in[i] === 1'b0 || in[i] === 1'b1)
                known[i] = in[i];

    kayshape_seq #(.WAIT(6)) sequencer (
        .clk    (known[0]),
        .en     (known[1]),
        .cmp_hi (known[3:2]),
        .cmp_lo (known[5:4]),
        .ds_bit (known[6]),
        .role   (role),
        .word   (out[8:0]),
        .valid  (out[9])
    );

endmodule
