// =============================================================================
// lazref_model.sv      Real-number model of the Lazref reference
// =============================================================================

`timescale 1us / 1ns

module lazref_model #(
    // PNP emitter-base voltage laws of one kit cell, one for each bias: Q1
    // at the PTAT current, Q0, and Q2 (Q3 follows Q2's law). Each gives V_EB
    // at the fixed current I_REF, and a current I adds N V_T ln(I / I_REF).
    parameter real Q1_VG    = 1.2,
    parameter real Q1_VR    = 0.65,
    parameter real Q1_ETA   = 3.0,
    parameter real Q1_C2    = 0.0,
    parameter real Q1_IREF  = 0.3e-6,
    parameter real Q0_VG    = 1.2,
    parameter real Q0_VR    = 0.59,
    parameter real Q0_ETA   = 3.0,
    parameter real Q0_C2    = 0.0,
    parameter real Q0_IREF  = 0.04e-6,
    parameter real Q2_VG    = 1.2,
    parameter real Q2_VR    = 0.67,
    parameter real Q2_ETA   = 3.0,
    parameter real Q2_C2    = 0.0,
    parameter real Q2_IREF  = 0.6e-6,
    parameter real VBE_N    = 1.0,

    // resistors at 27 C, R (1 + TC1 dT + TC2 dT^2) with dT = T - 27 C
    parameter real R0       = 47.0e3,
    parameter real R1       = 450.0e3,
    parameter real R2       = 450.0e3,
    parameter real R3       = 112.0e3,
    parameter real R4       = 112.0e3,
    parameter real R5       = 112.0e3,
    parameter real RD       = 900.0e3,
    parameter real RL       = 240.0e3,
    parameter real R0_TC1   = 0.0,
    parameter real R1_TC1   = 0.0,
    parameter real R2_TC1   = 0.0,
    parameter real R3_TC1   = 0.0,
    parameter real R4_TC1   = 0.0,
    parameter real R5_TC1   = 0.0,
    parameter real RD_TC1   = 0.0,
    parameter real RL_TC1   = 0.0,
    parameter real R0_TC2   = 0.0,
    parameter real R1_TC2   = 0.0,
    parameter real R2_TC2   = 0.0,
    parameter real R3_TC2   = 0.0,
    parameter real R4_TC2   = 0.0,
    parameter real R5_TC2   = 0.0,
    parameter real RD_TC2   = 0.0,
    parameter real RL_TC2   = 0.0,
    parameter real TAP      = 0.375,

    // output filter and the trim leaf's leakage into vl and vref,
    // FLAT + HOT exp((T - 125 C) / SCALE)
    parameter real RF             = 32.0e6,
    parameter real RF_TC1         = 0.0,
    parameter real RF_TC2         = 0.0,
    parameter real VL_LEAK_FLAT   = 0.0,
    parameter real VL_LEAK_HOT    = 0.0,
    parameter real VL_LEAK_SCALE  = 10.0,
    parameter real VREF_LEAK_FLAT  = 0.0,
    parameter real VREF_LEAK_HOT   = 0.0,
    parameter real VREF_LEAK_SCALE = 10.0,

    // amplifier input errors, offset plus output over gain, of A0, A1, A2
    parameter real A0_OS0   = 0.0,
    parameter real A0_OS1   = 0.0,
    parameter real A0_OS2   = 0.0,
    parameter real A0_PSR   = 0.0,
    parameter real A1_OS0   = 0.0,
    parameter real A1_OS1   = 0.0,
    parameter real A1_OS2   = 0.0,
    parameter real A1_PSR   = 0.0,
    parameter real A2_OS0   = 0.0,
    parameter real A2_OS1   = 0.0,
    parameter real A2_OS2   = 0.0,
    parameter real A2_PSR   = 0.0,

    // output mirror: M8 and the five trim units, in units of the M0 current
    parameter real M8       = 284.0 / 300.0,
    parameter real UNIT0    = 1.0 / 300.0,
    parameter real UNIT1    = 2.0 / 300.0,
    parameter real UNIT2    = 4.0 / 300.0,
    parameter real UNIT3    = 8.0 / 300.0,
    parameter real UNIT4    = 16.0 / 300.0,
    parameter real MIRROR_TC1 = 0.0,
    parameter real MIRROR_TC2 = 0.0,
    parameter real MIRROR_PSR = 0.0,

    // start-up
    parameter real VDD_START  = 1.2,
    parameter real DELAY_US   = 100.0,
    parameter real TAU_US     = 15.0,

    parameter real VDD_NOMINAL  = 1.8,
    parameter real TEMP_NOMINAL = 27.0
) (
    input  real        vdd,
    input  real        temp_c,
    input  logic [4:0] trim,
    output real        vref
);

    localparam real BOLTZMANN_Q = 8.617333e-5;
    localparam real KELVIN      = 273.15;
    localparam int  ITERATIONS  = 40;

    localparam int Q1 = 0;
    localparam int Q0 = 1;
    localparam int Q2 = 2;

    // kit cells in parallel: Q1, Q2 and Q3 of four, Q0 of 32
    localparam real Q1_UNITS = 4.0;
    localparam real Q0_UNITS = 32.0;

    // -------------------------------------------------------------------------
    // Device laws
    // -------------------------------------------------------------------------

    function automatic real law(input real vg, input real vr, input real eta, input real c2,
                                input real iref, input real temp, input real current);
        real x, vt;
        x  = (temp + KELVIN) / (TEMP_NOMINAL + KELVIN);
        vt = BOLTZMANN_Q * (temp + KELVIN);
        return vg - (vg - vr) * x - eta * vt * $ln(x) + c2 * (x - 1.0) * (x - 1.0)
             + VBE_N * vt * $ln(current / iref);
    endfunction

    function automatic real v_eb(input int device, input real temp, input real current);
        case (device)
            Q1:      return law(Q1_VG, Q1_VR, Q1_ETA, Q1_C2, Q1_IREF, temp, current);
            Q0:      return law(Q0_VG, Q0_VR, Q0_ETA, Q0_C2, Q0_IREF, temp, current);
            default: return law(Q2_VG, Q2_VR, Q2_ETA, Q2_C2, Q2_IREF, temp, current);
        endcase
    endfunction

    function automatic real drift(input real nominal, input real tc1, input real tc2,
                                  input real temp);
        real dt;
        dt = temp - TEMP_NOMINAL;
        return nominal * (1.0 + tc1 * dt + tc2 * dt * dt);
    endfunction

    function automatic real leakage(input real flat, input real hot, input real scale,
                                    input real temp);
        return flat + hot * $exp((temp - 125.0) / scale);
    endfunction

    function automatic real amplifier_error(input int index, input real temp, input real supply);
        real dt, dv;
        dt = temp - TEMP_NOMINAL;
        dv = supply - VDD_NOMINAL;
        case (index)
            0:       return A0_OS0 + A0_OS1 * dt + A0_OS2 * dt * dt + A0_PSR * dv;
            1:       return A1_OS0 + A1_OS1 * dt + A1_OS2 * dt * dt + A1_PSR * dv;
            default: return A2_OS0 + A2_OS1 * dt + A2_OS2 * dt * dt + A2_PSR * dv;
        endcase
    endfunction

    function automatic real mirror_ratio(input logic [4:0] code, input real temp, input real supply);
        real ratio;
        ratio = M8 + (code[0] ? UNIT0 : 0.0) + (code[1] ? UNIT1 : 0.0) + (code[2] ? UNIT2 : 0.0)
                   + (code[3] ? UNIT3 : 0.0) + (code[4] ? UNIT4 : 0.0);
        return drift(ratio, MIRROR_TC1, MIRROR_TC2, temp)
             * (1.0 + MIRROR_PSR * (supply - VDD_NOMINAL));
    endfunction

    // -------------------------------------------------------------------------
    // Core operating point
    // -------------------------------------------------------------------------

    // Q0 branch: I R0 + V_EB(Q0 unit, I/32) = V_B, solved by Newton
    function automatic real ptat_current(input real temp, input real v_b, input real r0,
                                         input real guess);
        real current, error, slope, vt;
        vt      = BOLTZMANN_Q * (temp + KELVIN);
        current = guess;
        for (int step = 0; step < 12; step++) begin
            error   = current * r0 + v_eb(Q0, temp, current / Q0_UNITS) - v_b;
            slope   = r0 + VBE_N * vt / current;
            current = current - error / slope;
            if (current < 1e-12)
                current = 1e-12;
        end
        return current;
    endfunction

    // Output current in units of the M0 current I, from the core equations:
    //   V_B = V_A + V_A0 / k,  I_Q0 R0 + V_EB0(I_Q0 / 32) = V_B
    //   I   = I_Q0 + V_B / R2 - (V_D - V_B) / R4
    //   I_Q1 = I + (V_C - V_A) / R3 - V_A / R1
    //   I_Q2 = I + I_M4 - (V_C - V_A) / R3 - V_C / R_D,  I_M4 = (V_E - V_F) / R5 + V_E / R_D
    //   V_E = V_C + V_A1 / k,  V_F = V_A + V_A2 / k
    task automatic operating_point(input real temp, input real supply,
                                   output real i_ref, output real v_a, output real v_b,
                                   output real v_c, output real v_d, output real v_e,
                                   output real v_f, output real i_q0, output real i_q1,
                                   output real i_q2, output real i_m4);
        real r0, r1, r2, r3, r4, r5, rd;
        real error_a0, error_a1, error_a2;

        r0 = drift(R0, R0_TC1, R0_TC2, temp);
        r1 = drift(R1, R1_TC1, R1_TC2, temp);
        r2 = drift(R2, R2_TC1, R2_TC2, temp);
        r3 = drift(R3, R3_TC1, R3_TC2, temp);
        r4 = drift(R4, R4_TC1, R4_TC2, temp);
        r5 = drift(R5, R5_TC1, R5_TC2, temp);
        rd = drift(RD, RD_TC1, RD_TC2, temp);

        error_a0 = amplifier_error(0, temp, supply);
        error_a1 = amplifier_error(1, temp, supply);
        error_a2 = amplifier_error(2, temp, supply);

        v_a   = v_eb(Q1, temp, Q1_IREF);
        v_c   = v_eb(Q2, temp, Q2_IREF);
        v_d   = v_c;
        i_q0  = Q1_IREF;
        i_ref = Q2_IREF;

        // fixed point, each pass contracts by about a third
        for (int step = 0; step < ITERATIONS; step++) begin
            v_b   = v_a + error_a0 / TAP;
            v_e   = v_c + error_a1 / TAP;
            v_f   = v_a + error_a2 / TAP;
            i_q0  = ptat_current(temp, v_b, r0, i_q0);
            i_ref = i_q0 + v_b / r2 - (v_d - v_b) / r4;
            i_m4  = (v_e - v_f) / r5 + v_e / rd;
            i_q1  = i_ref + (v_c - v_a) / r3 - v_a / r1;
            i_q2  = i_ref + i_m4 - (v_c - v_a) / r3 - v_c / rd;
            v_a   = v_eb(Q1, temp, i_q1 / Q1_UNITS);
            v_c   = v_eb(Q2, temp, i_q2 / Q1_UNITS);
            v_d   = v_eb(Q2, temp, (i_ref + i_m4 - (v_d - v_b) / r4 - v_d / rd) / Q1_UNITS);
        end
    endtask

    task automatic dc_output(input real supply, input real temp, input logic [4:0] code,
                             output real value);
        real i_ref, v_a, v_b, v_c, v_d, v_e, v_f, i_q0, i_q1, i_q2, i_m4;
        real leak_vl, leak_vref;
        operating_point(temp, supply, i_ref, v_a, v_b, v_c, v_d, v_e, v_f, i_q0, i_q1, i_q2,
                        i_m4);
        // current leaked into vref returns to vl through R_F
        leak_vl   = leakage(VL_LEAK_FLAT, VL_LEAK_HOT, VL_LEAK_SCALE, temp);
        leak_vref = leakage(VREF_LEAK_FLAT, VREF_LEAK_HOT, VREF_LEAK_SCALE, temp);
        value = drift(RL, RL_TC1, RL_TC2, temp) * (i_ref * mirror_ratio(code, temp, supply)
                                          + leak_vl + leak_vref)
              + drift(RF, RF_TC1, RF_TC2, temp) * leak_vref;
    endtask

    // -------------------------------------------------------------------------
    // Start-up
    // -------------------------------------------------------------------------

    // The core is taken to release vg as the supply reaches VDD_START. V_REF
    // stays at vss for the hold timer's DELAY_US after that, then rises to
    // its DC value with the time constant TAU_US of R_L and C_F. A supply
    // that falls below VDD_START restarts the sequence, as the start-up
    // circuit does once a dip stops the core. Shallower dips that the core
    // rides through restart the model too, so it gives their worst case.
    localparam real STEP_US = 0.1;

    real target;
    real released_at;
    bit  supply_seen;
    bit  stale;

    initial begin
        vref        = 0.0;
        target      = 0.0;
        supply_seen = 0;
        released_at = 0.0;
        stale       = 1;
    end

    always @(vdd or temp_c or trim)
        stale = 1;

    always #(STEP_US) begin
        if (stale) begin
            stale = 0;
            if (vdd >= VDD_START)
                dc_output(vdd, temp_c, trim, target);
        end

        if (vdd < VDD_START) begin
            supply_seen = 0;
            vref        = 0.0;
        end else begin
            if (!supply_seen) begin
                supply_seen = 1;
                released_at = $realtime + DELAY_US;
            end
            if ($realtime >= released_at)
                vref = vref + (target - vref) * (1.0 - $exp(-STEP_US / TAU_US));
        end
    end

endmodule
