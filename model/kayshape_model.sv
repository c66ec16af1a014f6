// Real-number model of kayshape_ana: the MDAC banks, the comparator pair and the Gm-C loop.
`timescale 1ns / 1ps

module kayshape_model
    import kayshape_pkg::*;
(
    input  real         vin,
    input  logic        clk,
    input  logic        en,
    input  logic [25:0] role,
    output logic [1:0]  cmp_hi,
    output logic [1:0]  cmp_lo,
    output logic        ds_bit
);

    // PARAMETERS
    // Each is read at time 0 from a plusarg of the same name (+gain_a=2.001). The defaults are ideal.
    real vref         = 0.52;               // VREFP - VREFN
    real gain_a       = 2.0;                // residue gain
    real gain_b       = 2.0;
    real cubic_a      = 0.0;                // residue compression, V/V^3
    real cubic_b      = 0.0;
    real dac_a        = 1.0;                // DAC step, in vref
    real dac_b        = 1.0;
    real offset_a     = 0.0;                // at the residue output
    real offset_b     = 0.0;
    real prev_a       = 0.0;                // per unit of the other bank's digit in the phase before
    real prev_b       = 0.0;
    real first_gain   = 2.0;                // bank A's first cycle, sampled with the op-amp in reset
    real first_offset = 0.0;
    real thr_hi_in    = 0.13;               // comparator pair on the input
    real thr_lo_in    = -0.13;
    real thr_hi_res   = 0.13;               // comparator pair on the residue
    real thr_lo_res   = -0.13;
    real hold_share   = 0.0;                // share of the Gm input kept over a hold swap
    real loop_gain    = 0.35;               // Gm T / C_int per period
    real leak         = 0.0;                // state lost per period, loop_gain / (Gm Ro)
    real ifb_ratio    = 1.0;                // Ifb / (Gm vref)
    real state_clip   = 0.4;                // integrator clip
    real noise_rms    = 0.0;                // input-referred, per sample
    int  seed         = 1;

    task automatic take(input string name, inout real value);
        void'($value$plusargs({name, "=%f"}, value));
        if ($test$plusargs("show_params"))
            $display("%s = %.9g", name, value);
    endtask

    int noise_state;

    initial begin
        take("vref", vref);
        take("gain_a", gain_a);
        take("gain_b", gain_b);
        take("cubic_a", cubic_a);
        take("cubic_b", cubic_b);
        take("dac_a", dac_a);
        take("dac_b", dac_b);
        take("offset_a", offset_a);
        take("offset_b", offset_b);
        take("prev_a", prev_a);
        take("prev_b", prev_b);
        take("first_gain", first_gain);
        take("first_offset", first_offset);
        take("thr_hi_in", thr_hi_in);
        take("thr_lo_in", thr_lo_in);
        take("thr_hi_res", thr_hi_res);
        take("thr_lo_res", thr_lo_res);
        take("hold_share", hold_share);
        take("loop_gain", loop_gain);
        take("leak", leak);
        take("ifb_ratio", ifb_ratio);
        take("state_clip", state_clip);
        take("noise_rms", noise_rms);
        void'($value$plusargs("seed=%d", seed));
        if ($test$plusargs("show_params"))
            $display("seed = %0d", seed);
        noise_state = seed;
    end

    // STATE
    real bank_a, bank_b;                    // sampled voltages
    bit  first;                             // bank A holds the input, not a residue
    real out;                               // op-amp output in this half
    int  digit;                             // latest decision
    int  applied;                           // digit on the DAC of the last amplify phase
    real hold [2];
    int  integrated;                        // hold capacitor on the Gm input
    real state;
    real state_peak;                        // largest state magnitude before the clip
    int  clipped;                           // periods that hit the clip
    logic [ROLES-1:0] now;                  // roles of the half in progress

    function automatic real clip(input real x, input real limit);
        return x > limit ? limit : (x < -limit ? -limit : x);
    endfunction

    function automatic real gauss();
        return $dist_normal(noise_state, 0, 1_000_000) / 1.0e6;
    endfunction

    // RESIDUE
    // out = gain v + cubic v^3 + offset - dac d vref + prev d_prev, where d_prev is the digit that
    // the other bank applied in the phase before. The first cycle of a frame has no d_prev.
    function automatic real residue_a(input real v, input int d, input int d_prev, input bit from_input);
        return (from_input ? first_gain : gain_a) * v + cubic_a * v * v * v
               + (from_input ? first_offset : offset_a) - dac_a * d * vref + prev_a * d_prev;
    endfunction

    function automatic real residue_b(input real v, input int d, input int d_prev);
        return gain_b * v + cubic_b * v * v * v + offset_b - dac_b * d * vref + prev_b * d_prev;
    endfunction

    // HALF PHASES
    // Decide at the end of a half, capture, and settle the half that starts.
    task automatic end_of_half(input logic [ROLES-1:0] ending, input logic [ROLES-1:0] starting, output logic hi,
                               output logic lo, output logic strobed);
        real sample;

        sample = vin;
        if (ending[SAMPLE_IN_A] && noise_rms != 0.0)
            sample += noise_rms * gauss();

        strobed = ending[STROBE];
        if (strobed) begin
            if (ending[SUBADC_IN]) begin
                hi = sample > thr_hi_in;
                lo = sample < thr_lo_in;
            end else begin
                hi = out > thr_hi_res;
                lo = out < thr_lo_res;
            end
            digit = (hi && !lo) ? 1 : ((lo && !hi) ? -1 : 0);
        end

        if (ending[SAMPLE_IN_A]) begin
            bank_a = sample;
            first  = 1'b1;
        end
        if (ending[SAMPLE_OUT_A]) begin
            bank_a = out;
            first  = 1'b0;
        end
        if (ending[SAMPLE_OUT_B]) bank_b = out;
        if (ending[HOLD_SAMPLE])  hold[!ending[HOLD_SELECT]] = out;

        if (starting[AMP_A]) begin
            out = residue_a(bank_a, digit, first ? 0 : applied, first);
            applied = digit;
        end else if (starting[AMP_B] && !ending[AMP_B]) begin
            out = residue_b(bank_b, digit, applied);
            applied = digit;
        end
    endtask

    // LOOP AND EVEN DECISIONS
    // The loop steps once a period: the bit held from the last rising edge steered the feedback
    // over the period that ends now, on the hold capacitor of the frame that ends with it. Four
    // bits are counted a frame, so the loop follows a residue only within +-vref/2. Beyond it the
    // sequencer's count saturates and the state runs towards the clip.
    logic loop_bit;

    always @(posedge clk or negedge en) begin
        if (!en) begin
            cmp_hi[1] <= 1'b0;
            cmp_lo[1] <= 1'b0;
            ds_bit    <= 1'b0;
            loop_bit   = 1'b0;
            state      = 0.0;
            hold[0]    = 0.0;
            hold[1]    = 0.0;
            integrated = 0;
            now        = '0;
        end else begin
            logic [ROLES-1:0] starting;
            logic hi, lo, strobed;

            // The Gm input node shares its charge with the hold capacitor it meets at a swap.
            if (now[HOLD_SELECT] != integrated) begin
                hold[now[HOLD_SELECT]] = hold_share * hold[integrated] + (1.0 - hold_share) * hold[now[HOLD_SELECT]];
                integrated = now[HOLD_SELECT];
            end

            if (now[RESET_INT])
                state = 0.0;
            else
                state = state * (1.0 - leak)
                        + loop_gain * (hold[integrated] - (loop_bit ? 0.5 : -0.5) * ifb_ratio * vref);
            if (state > state_peak || -state > state_peak)
                state_peak = state > 0.0 ? state : -state;
            if (state > state_clip || -state > state_clip)
                clipped++;
            state = clip(state, state_clip);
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

    // ODD DECISIONS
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
        bank_a     = 0.0;
        bank_b     = 0.0;
        first      = 1'b0;
        out        = 0.0;
        hold[0]    = 0.0;
        hold[1]    = 0.0;
        integrated = 0;
        state      = 0.0;
        state_peak = 0.0;
        clipped    = 0;
        digit      = 0;
        applied    = 0;
    end

endmodule
