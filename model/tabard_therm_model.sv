// ---------------------------------------------------------------------------
// tabard_therm_model.sv    real-number model of the channel
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// ---------------------------------------------------------------------------
// Analog part: bridge, difference amplifier, ladder and comparator
// ---------------------------------------------------------------------------

// Every resistance follows R(T) = R27 (1 + TC1 dT + TC2 dT^2), dT = T - 27 C.
// The defaults are rounded from the model bench's fit at tt (ladder weights
// and drifts left ideal); the model bench overrides all of them with the
// values fitted to its own block runs at each corner.
module tabard_therm_analog #(
    // bridge arms: bp half high_po over generic_po, bn half the mirror
    parameter real R_HIGH_P27    = 9.9429e3,
    parameter real TC1_HIGH_P    = 0.3547e-3,
    parameter real TC2_HIGH_P    = 0.854e-6,
    parameter real R_GENERIC_P27 = 9.7336e3,
    parameter real TC1_GENERIC_P = 0.8916e-3,
    parameter real TC2_GENERIC_P = 0.844e-6,
    parameter real R_GENERIC_N27 = 9.7336e3,
    parameter real TC1_GENERIC_N = 0.8916e-3,
    parameter real TC2_GENERIC_N = 0.844e-6,
    parameter real R_HIGH_N27    = 9.9429e3,
    parameter real TC1_HIGH_N    = 0.3547e-3,
    parameter real TC2_HIGH_N    = 0.854e-6,

    // supply switch, vtop = (TOP_RATIO + TOP_RATIO_TC dT) vdd
    parameter real TOP_RATIO     = 0.99909,
    parameter real TOP_RATIO_TC  = 0.0,

    // gain network: input resistors, feedback, mid-scale tap and the twin of R2
    parameter real R1_P27        = 15.155e3,
    parameter real R1_N27        = 15.155e3,
    parameter real R2_27         = 242.49e3,
    parameter real R_TAP_TOP27   = 80.828e3,
    parameter real R_TAP_BOTTOM27 = 80.828e3,
    parameter real R_TWIN27      = 202.07e3,
    parameter real TC1_GAIN      = 0.4663e-3,
    parameter real TC2_GAIN      = 1.123e-6,

    // op-amp input offset, sum_p - sum_n, Vos(T) = VOS0 + VOS1 dT + VOS2 dT^2
    parameter real OPAMP_VOS0    = -0.061e-3,
    parameter real OPAMP_VOS1    = 0.0,
    parameter real OPAMP_VOS2    = 0.0,

    // ladder: vdac = vdd (LADDER_ZERO + sum of d[i] WEIGHT_i), each term
    // linear in dT
    parameter real LADDER_ZERO   = 0.0,
    parameter real LADDER_ZERO_TC = 0.0,
    parameter real WEIGHT_9      = 512.0 / 1024.0,
    parameter real WEIGHT_8      = 256.0 / 1024.0,
    parameter real WEIGHT_7      = 128.0 / 1024.0,
    parameter real WEIGHT_6      =  64.0 / 1024.0,
    parameter real WEIGHT_5      =  32.0 / 1024.0,
    parameter real WEIGHT_4      =  16.0 / 1024.0,
    parameter real WEIGHT_3      =   8.0 / 1024.0,
    parameter real WEIGHT_2      =   4.0 / 1024.0,
    parameter real WEIGHT_1      =   2.0 / 1024.0,
    parameter real WEIGHT_0      =   1.0 / 1024.0,
    parameter real WEIGHT_TC_9   = 0.0,
    parameter real WEIGHT_TC_8   = 0.0,
    parameter real WEIGHT_TC_7   = 0.0,
    parameter real WEIGHT_TC_6   = 0.0,
    parameter real WEIGHT_TC_5   = 0.0,
    parameter real WEIGHT_TC_4   = 0.0,
    parameter real WEIGHT_TC_3   = 0.0,
    parameter real WEIGHT_TC_2   = 0.0,
    parameter real WEIGHT_TC_1   = 0.0,
    parameter real WEIGHT_TC_0   = 0.0,

    // comparator offset, ain - vdac at the decision threshold
    parameter real CMP_VOS0      = -0.91e-3,
    parameter real CMP_VOS1      = 0.0,
    parameter real CMP_VOS2      = 0.0,
    parameter real STROBE_NS     = 27.0
) (
    input  real        temp_c,
    input  real        vdd,
    input  logic       en,
    input  logic [9:0] dac,
    input  logic       cmp_clk,
    output logic       cmp
);

    localparam real T_REF = 27.0;

    // -----------------------------------------------------------------------
    // Equations
    // -----------------------------------------------------------------------

    function automatic real resistance(input real r27, input real tc1, input real tc2,
                                       input real temperature);
        real dt;
        dt = temperature - T_REF;
        return r27 * (1.0 + tc1 * dt + tc2 * dt * dt);
    endfunction

    function automatic real parallel(input real a, input real b);
        return a * b / (a + b);
    endfunction

    function automatic real opamp_offset(input real temperature);
        real dt;
        dt = temperature - T_REF;
        return OPAMP_VOS0 + OPAMP_VOS1 * dt + OPAMP_VOS2 * dt * dt;
    endfunction

    function automatic real comparator_offset(input real temperature);
        real dt;
        dt = temperature - T_REF;
        return CMP_VOS0 + CMP_VOS1 * dt + CMP_VOS2 * dt * dt;
    endfunction

    // Difference amplifier with an ideal op-amp behind its offset. Each half
    // bridge is its Thevenin source; the + input sees it through R1_P and the
    // tap's Thevenin source through the twin of R2, the - input through R1_N
    // and R2 from ain.
    function automatic real amplifier_output(input real temperature, input real supply);
        real vtop, r_high_p, r_generic_p, r_generic_n, r_high_n;
        real vp, vn, r_source_p, r_source_n;
        real r1_p, r1_n, r2, r_tap_top, r_tap_bottom, r_twin;
        real v_mid, r_mid, g_in_p, g_in_n, sum_p, sum_n;

        vtop        = (TOP_RATIO + TOP_RATIO_TC * (temperature - T_REF)) * supply;
        r_high_p    = resistance(R_HIGH_P27, TC1_HIGH_P, TC2_HIGH_P, temperature);
        r_generic_p = resistance(R_GENERIC_P27, TC1_GENERIC_P, TC2_GENERIC_P, temperature);
        r_generic_n = resistance(R_GENERIC_N27, TC1_GENERIC_N, TC2_GENERIC_N, temperature);
        r_high_n    = resistance(R_HIGH_N27, TC1_HIGH_N, TC2_HIGH_N, temperature);

        // bridge
        vp         = vtop * r_generic_p / (r_high_p + r_generic_p);
        vn         = vtop * r_high_n / (r_generic_n + r_high_n);
        r_source_p = parallel(r_high_p, r_generic_p);
        r_source_n = parallel(r_generic_n, r_high_n);

        // gain network
        r1_p     = resistance(R1_P27, TC1_GAIN, TC2_GAIN, temperature);
        r1_n     = resistance(R1_N27, TC1_GAIN, TC2_GAIN, temperature);
        r2       = resistance(R2_27, TC1_GAIN, TC2_GAIN, temperature);
        r_tap_top    = resistance(R_TAP_TOP27, TC1_GAIN, TC2_GAIN, temperature);
        r_tap_bottom = resistance(R_TAP_BOTTOM27, TC1_GAIN, TC2_GAIN, temperature);
        r_twin       = resistance(R_TWIN27, TC1_GAIN, TC2_GAIN, temperature);
        g_in_p   = 1.0 / (r_source_p + r1_p);
        g_in_n   = 1.0 / (r_source_n + r1_n);

        // mid-scale tap as its Thevenin source
        v_mid = vtop * r_tap_bottom / (r_tap_top + r_tap_bottom);
        r_mid = r_twin + parallel(r_tap_top, r_tap_bottom);

        // node equations
        sum_p = (vp * g_in_p + v_mid / r_mid) / (g_in_p + 1.0 / r_mid);
        sum_n = sum_p - opamp_offset(temperature);
        return sum_n + r2 * (sum_n - vn) * g_in_n;
    endfunction

    function automatic real ladder_output(input logic [9:0] code, input real temperature,
                                          input real supply);
        real dt, level;
        dt    = temperature - T_REF;
        level = LADDER_ZERO + LADDER_ZERO_TC * dt;
        if (code[9]) level += WEIGHT_9 + WEIGHT_TC_9 * dt;
        if (code[8]) level += WEIGHT_8 + WEIGHT_TC_8 * dt;
        if (code[7]) level += WEIGHT_7 + WEIGHT_TC_7 * dt;
        if (code[6]) level += WEIGHT_6 + WEIGHT_TC_6 * dt;
        if (code[5]) level += WEIGHT_5 + WEIGHT_TC_5 * dt;
        if (code[4]) level += WEIGHT_4 + WEIGHT_TC_4 * dt;
        if (code[3]) level += WEIGHT_3 + WEIGHT_TC_3 * dt;
        if (code[2]) level += WEIGHT_2 + WEIGHT_TC_2 * dt;
        if (code[1]) level += WEIGHT_1 + WEIGHT_TC_1 * dt;
        if (code[0]) level += WEIGHT_0 + WEIGHT_TC_0 * dt;
        return supply * level;
    endfunction

    // -----------------------------------------------------------------------
    // Comparator
    // -----------------------------------------------------------------------

    real ain;
    real vdac;

    always @* begin
        ain  = amplifier_output(temp_c, vdd);
        vdac = ladder_output(dac, temp_c, vdd);
    end

    // The latch decides one strobe delay after cmp_clk rises and holds its
    // decision through the reset phase.
    always @(posedge cmp_clk or negedge en) begin
        if (!en)
            cmp <= 1'b0;
        else
            cmp <= #(STROBE_NS) (ain - vdac > comparator_offset(temp_c));
    end

endmodule

// ---------------------------------------------------------------------------
// Channel: the analog part under its own SAR sequence
// ---------------------------------------------------------------------------

// Same ports and timing as tabard_therm: start is sampled at edge 0, edge 1
// loads the MSB trial, edges 2 to 11 take the decisions, edge 11 loads code
// and raises done for one cycle. en clears the sequence at once and releases
// it through two synchroniser stages. The analog part's parameters are set
// on the instance analog, by defparam from a fitted set.
module tabard_therm_model #(
    parameter real CLOCK_TO_Q_NS  = 1.0
) (
    input  logic       clk,
    input  logic       start,
    input  logic       en,
    input  real        temp_c,
    input  real        vdd,
    output logic [9:0] code,
    output logic       done
);

    logic [1:0] enable_sync;
    logic       busy;
    int         step;
    logic [9:0] trial;
    logic [9:0] result;
    logic       cmp_clk;
    logic       cmp;

    tabard_therm_analog analog (
        .temp_c  (temp_c),
        .vdd     (vdd),
        .en      (en),
        .dac     (busy && step > 0 ? trial | result : 10'd0),
        .cmp_clk (cmp_clk),
        .cmp     (cmp)
    );

    // -----------------------------------------------------------------------
    // Enable synchroniser
    // -----------------------------------------------------------------------

    always @(posedge clk or negedge en) begin
        if (!en)
            enable_sync <= 2'b00;
        else
            enable_sync <= {enable_sync[0], 1'b1};
    end

    // -----------------------------------------------------------------------
    // SAR sequence
    // -----------------------------------------------------------------------

    // No decision in the cycle that loads the MSB trial.
    assign cmp_clk = ~clk & busy & (step > 0);

    always @(posedge clk or negedge enable_sync[1]) begin
        if (!enable_sync[1]) begin
            busy   <= 1'b0;
            step   <= 0;
            trial  <= '0;
            result <= '0;
            code   <= '0;
            done   <= 1'b0;
        end else begin
            done <= #(CLOCK_TO_Q_NS) 1'b0;

            if (!busy) begin
                busy <= start;
                step <= 0;
            end else if (step == 0) begin
                step  <= 1;
                trial <= 10'b10_0000_0000;
            end else begin
                // keep the trial bit where ain is above the trial level
                if (trial[0]) begin
                    busy   <= 1'b0;
                    step   <= 0;
                    trial  <= '0;
                    result <= '0;
                    code   <= #(CLOCK_TO_Q_NS) result | (cmp ? trial : 10'd0);
                    done   <= #(CLOCK_TO_Q_NS) 1'b1;
                end else begin
                    step   <= step + 1;
                    result <= result | (cmp ? trial : 10'd0);
                    trial  <= trial >> 1;
                end
            end
        end
    end

endmodule
