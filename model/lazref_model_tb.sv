// =============================================================================
// lazref_model_tb.sv      Model evaluation at listed operating points
// =============================================================================

`timescale 1us / 1ns

module lazref_model_tb;

    real        vdd    = 0.0;
    real        temp_c = 27.0;
    logic [4:0] trim   = 5'd16;
    real        vref;

    lazref_model #(`LAZREF_MODEL_PARAMETERS) dut (
        .vdd    (vdd),
        .temp_c (temp_c),
        .trim   (trim),
        .vref   (vref)
    );

    // -------------------------------------------------------------------------
    // DC points
    // -------------------------------------------------------------------------

    // Each line of the points file holds supply, temperature and code. Every
    // point prints V_REF and the core's operating point.
    string file_name;
    int    file, fields, code;
    real   supply, temp, value;
    real   i_ref, v_a, v_b, v_c, v_d, v_e, v_f, i_q0, i_q1, i_q2, i_m4;

    task automatic dc_points;
        file = $fopen(file_name, "r");
        if (file == 0)
            $fatal(1, "model error: cannot open %s", file_name);
        while (!$feof(file)) begin
            fields = $fscanf(file, "%f %f %d\n", supply, temp, code);
            if (fields != 3)
                $fatal(1, "model error: unreadable line in %s", file_name);
            if (code < 0 || code > 31)
                $fatal(1, "model error: code %0d", code);
            dut.dc_output(supply, temp, code[4:0], value);
            dut.operating_point(temp, supply, i_ref, v_a, v_b, v_c, v_d, v_e, v_f,
                                i_q0, i_q1, i_q2, i_m4);
            $display("point %.4f %.4f %0d %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e",
                     supply, temp, code, value, i_ref, v_a, v_b, v_c, v_d, v_e, v_f,
                     i_q0, i_q1, i_q2, i_m4);
        end
        $fclose(file);
    endtask

    // -------------------------------------------------------------------------
    // Start-up from a supply ramp, with an optional dip
    // -------------------------------------------------------------------------

    real ramp_us, stop_us, final_vdd;
    real dip_level, dip_at_us, dip_fall_us, dip_hold_us, dip_rise_us;
    bit  dip = 0;

    function automatic real supply_at(input real time_us);
        real rise_at;
        if (time_us < ramp_us)
            return final_vdd * time_us / ramp_us;
        if (!dip || time_us < dip_at_us)
            return final_vdd;
        if (time_us < dip_at_us + dip_fall_us)
            return final_vdd + (dip_level - final_vdd) * (time_us - dip_at_us) / dip_fall_us;
        rise_at = dip_at_us + dip_fall_us + dip_hold_us;
        if (time_us < rise_at)
            return dip_level;
        if (time_us < rise_at + dip_rise_us)
            return dip_level + (final_vdd - dip_level) * (time_us - rise_at) / dip_rise_us;
        return final_vdd;
    endfunction

    task automatic ramp;
        for (real time_us = 0.0; time_us <= stop_us; time_us += 1.0) begin
            vdd = supply_at(time_us);
            #0.5;
            $display("wave %.1f %.6f %.9e", $realtime - 0.5, vdd, vref);
            #0.5;
        end
    endtask

    initial begin
        if ($value$plusargs("points=%s", file_name))
            dc_points();
        if ($value$plusargs("ramp_us=%f", ramp_us)) begin
            if (!$value$plusargs("stop_us=%f", stop_us) ||
                !$value$plusargs("vdd=%f", final_vdd) ||
                !$value$plusargs("temp=%f", temp_c))
                $fatal(1, "model error: a ramp needs +stop_us, +vdd and +temp");
            if (!$value$plusargs("code=%d", code))
                code = 16;
            trim = code[4:0];
            if ($value$plusargs("dip_level=%f", dip_level)) begin
                if (!$value$plusargs("dip_at_us=%f", dip_at_us) ||
                    !$value$plusargs("dip_fall_us=%f", dip_fall_us) ||
                    !$value$plusargs("dip_hold_us=%f", dip_hold_us) ||
                    !$value$plusargs("dip_rise_us=%f", dip_rise_us))
                    $fatal(1, "model error: a dip needs its time, edges and length");
                if (dip_at_us < ramp_us || dip_fall_us <= 0.0 || dip_rise_us <= 0.0)
                    $fatal(1, "model error: dip before the end of the ramp or without edges");
                dip = 1;
            end
            ramp();
        end
        $display("model done");
        $finish;
    end

endmodule
