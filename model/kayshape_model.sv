// Real-number model of kayshape_ana: the MDAC banks, the comparator pair and the Gm-C loop.
`timescale 1ns / 1ps

module kayshape_model
    import kayshape_pkg::*;
#(
    parameter real VREF       = 0.52,       // VREFP - VREFN
    parameter real GAIN_A     = 2.0,        // residue gain of bank A
    parameter real GAIN_B     = 2.0,
    parameter real DAC_A      = 1.0,        // DAC step of bank A, in Vref
    parameter real DAC_B      = 1.0,
    parameter real THR_HI     = 0.13,       // pair thresholds, differential
    parameter real THR_LO     = -0.13,
    parameter real LOOP_GAIN  = 0.35,       // Gm T / C_int, integrator step per volt of residue per period
    parameter real IFB_RATIO  = 1.0,        // Ifb / (Gm Vref)
    parameter real LEAK       = 0.0,        // state lost per period, 1 / (Gm Ro) per Gm T / C_int
    parameter real STATE_CLIP = 0.4,        // integrator clip
    parameter real NOISE_RMS  = 0.0,        // input-referred noise per sample
    parameter int  SEED       = 1
) (
    input  real         vin,
    input  logic        clk,
    input  logic        en,
    input  logic [25:0] role,
    output logic [1:0]  cmp_hi,
    output logic [1:0]  cmp_lo,
    output logic        ds_bit
);

    real bank_a, bank_b;                    // sampled voltages
    real out;                               // op-amp output in this half
    real hold [2];
    real state;
    int  digit;                             // latest decision
    logic [ROLES-1:0] now;                       // roles of the half in progress
    int  seed = SEED;

    function automatic real clip(input real x, input real limit);
        return x > limit ? limit : (x < -limit ? -limit : x);
    endfunction

    // Decide at the end of a half and settle the half that starts.
    task automatic end_of_half(input logic [ROLES-1:0] ending, input logic [ROLES-1:0] starting, output logic hi,
                               output logic lo, output logic strobed);
        real sample;

        sample = vin + NOISE_RMS * $dist_normal(seed, 0, 1000) / 1000.0;
        strobed = ending[STROBE];
        if (strobed) begin
            real seen;
            seen = ending[SUBADC_IN] ? sample : out;
            hi = seen > THR_HI;
            lo = seen < THR_LO;
            digit = (hi && !lo) ? 1 : ((lo && !hi) ? -1 : 0);
        end
        if (ending[SAMPLE_IN_A])  bank_a = sample;
        if (ending[SAMPLE_OUT_A]) bank_a = out;
        if (ending[SAMPLE_OUT_B]) bank_b = out;
        if (ending[HOLD_SAMPLE])  hold[!ending[HOLD_SELECT]] = out;

        if (starting[AMP_A])
            out = GAIN_A * bank_a - DAC_A * digit * VREF;
        else if (starting[AMP_B] && !ending[AMP_B])
            out = GAIN_B * bank_b - DAC_B * digit * VREF;
    endtask

    // LOOP AND EVEN DECISIONS
    // The loop steps once a period: the bit held from the last rising edge steered the feedback
    // over the period that ends now, on the hold capacitor of the frame that ends with it.
    logic loop_bit;

    always @(posedge clk or negedge en) begin
        if (!en) begin
            cmp_hi[1] <= 1'b0;
            cmp_lo[1] <= 1'b0;
            ds_bit    <= 1'b0;
            loop_bit  = 1'b0;
            state     = 0.0;
            now       = '0;
        end else begin
            logic [ROLES-1:0] starting;
            logic hi, lo, strobed;

            if (now[RESET_INT])
                state = 0.0;
            else
                state = clip(state * (1.0 - LEAK)
                             + LOOP_GAIN * (hold[now[HOLD_SELECT]] - (loop_bit ? 0.5 : -0.5) * IFB_RATIO * VREF),
                             STATE_CLIP);
            loop_bit = state > 0.0;
            ds_bit <= #1 loop_bit;

            for (int i = 0; i < ROLES; i++) starting[i] = role[2 * i];
            end_of_half(now, starting, hi, lo, strobed);
            if (strobed) begin
                cmp_hi[1] <= #2 hi;
                cmp_lo[1] <= #2 lo;
            end
            now = starting;
        end
    end

    always @(negedge clk or negedge en) begin
        if (!en) begin
            cmp_hi[0] <= 1'b0;
            cmp_lo[0] <= 1'b0;
        end else begin
            logic [ROLES-1:0] starting;
            logic hi, lo, strobed;
            for (int i = 0; i < ROLES; i++) starting[i] = role[2 * i + 1];
            end_of_half(now, starting, hi, lo, strobed);
            if (strobed) begin
                cmp_hi[0] <= #2 hi;
                cmp_lo[0] <= #2 lo;
            end
            now = starting;
        end
    end

    initial begin
        bank_a  = 0.0;
        bank_b  = 0.0;
        out     = 0.0;
        hold[0] = 0.0;
        hold[1] = 0.0;
        state   = 0.0;
        digit   = 0;
    end

endmodule
