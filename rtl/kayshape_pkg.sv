// Switch roles that the sequencer sets and the real-number model obeys.
`timescale 1ns / 1ps

package kayshape_pkg;

    localparam int SAMPLE_IN_A  = 0;
    localparam int SAMPLE_OUT_A = 1;
    localparam int AMP_A        = 2;
    localparam int RESET_A      = 3;
    localparam int SAMPLE_OUT_B = 4;
    localparam int AMP_B        = 5;
    localparam int RESET_B      = 6;
    localparam int RESET_OPAMP  = 7;
    localparam int SUBADC_IN    = 8;
    localparam int STROBE       = 9;
    localparam int HOLD_SAMPLE  = 10;
    localparam int HOLD_SELECT  = 11;
    localparam int RESET_INT    = 12;
    localparam int ROLES        = 13;

endpackage
