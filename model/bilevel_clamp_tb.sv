// bilevel_clamp model testbench

`timescale 1ns / 1ps

module bilevel_clamp_tb;

    `include "bilevel_clamp_fit.svh"

    real vdd = 0.0;
    real vss = 0.0;
    real vddl = 0.0;
    real current;
    logic flag;
    integer errors = 0;

    bilevel_clamp #(
        .trigger_v(FIT_TRIGGER_V), .hold_v(FIT_HOLD_V), .on_ohm(FIT_ON_OHM),
        .full_v(FIT_FULL_V), .full_ohm(FIT_FULL_OHM), .leak_ref_v(FIT_LEAK_REF_V),
        .leak_cold_c(FIT_LEAK_COLD_C), .leak_room_c(FIT_LEAK_ROOM_C), .leak_hot_c(FIT_LEAK_HOT_C),
        .leak_cold_a(FIT_LEAK_COLD_A), .leak_room_a(FIT_LEAK_ROOM_A), .leak_hot_a(FIT_LEAK_HOT_A),
        .efold_cold_v(FIT_EFOLD_COLD_V), .efold_room_v(FIT_EFOLD_ROOM_V), .efold_hot_v(FIT_EFOLD_HOT_V),
        .flag_rise_ns(FIT_FLAG_RISE_NS), .flag_fall_ns(FIT_FLAG_FALL_NS),
        .temperature_c(FIT_TEMPERATURE_C)
    ) dut (
        .VDD(vdd), .VSS(vss), .VDDL(vddl), .I_VDD(current), .EOS_FLAG(flag)
    );

    // Count any unknown output or a current that is not a number
    task automatic check(input string step);
        if ($isunknown(flag) || current != current) begin
            errors = errors + 1;
            if (errors <= 5) $display("model_tb: unknown output in %s at %0t ns: EOS_FLAG=%b I_VDD=%g", step, $time, flag, current);
        end
    endtask

    // Step the rail by 0.1 mV every 0.1 us, a 1 V/ms ramp
    task automatic ramp(input real from, input real to, input real level, input logic rising, output real crossed);
        real step;
        crossed = -1.0;
        step = rising ? 1e-4 : -1e-4;
        vdd = from;
        #100;
        while (rising ? vdd < to : vdd > to) begin
            vdd = vdd + step;
            #100;
            check("ramp");
            if (crossed < 0.0 && (rising ? current >= level : current < level)) begin
                crossed = vdd;
                return;
            end
        end
    endtask

    real trigger, hold, peak, rail_50ns, charge, source, slot;
    real flag_up, flag_down;
    integer i;

    initial begin
        $display("model_tb: parameters from the fit at %0g C", FIT_TEMPERATURE_C);
        vddl = 1.2;
        #10 check("start");
        if (flag !== 1'b0) begin
            errors = errors + 1;
            $display("model_tb: EOS_FLAG is %b at power-up", flag);
        end

        // Ramp the rail up and read the trigger at 10 mA
        ramp(0.0, 5.5, 10e-3, 1'b1, trigger);
        if (trigger < 0.0) begin
            errors = errors + 1;
            $display("model_tb: the rail reached 5.5 V without 10 mA");
        end
        #10 if (flag !== 1'b1) begin
            errors = errors + 1;
            $display("model_tb: EOS_FLAG is %b with the pair fired", flag);
        end

        // Ramp the fired rail down from 5.2 V and read the hold at 10 mA
        ramp(5.2, 2.0, 10e-3, 1'b0, hold);
        if (hold < 0.0) begin
            errors = errors + 1;
            $display("model_tb: the pair never let go down to 2.0 V");
        end

        // Rest unpowered so that the flag falls
        vdd = 0.0;
        #1000 check("rest");
        if (flag !== 1'b0) begin
            errors = errors + 1;
            $display("model_tb: EOS_FLAG is %b after the rail went down", flag);
        end

        // Drive 1 kV through 1.5 kohm into 100 pF, 10 ns rise, 100 ns flat, 10 ns fall, in 5 ps steps
        flag_up = -1.0;
        flag_down = -1.0;
        peak = 0.0;
        for (i = 0; i < 400000; i = i + 1) begin
            slot = i * 0.005;
            source = slot < 10.0 ? slot / 10.0 : slot < 110.0 ? 1.0 : slot < 120.0 ? (120.0 - slot) / 10.0 : 0.0;
            source = source * 1000.0 / 1500.0;
            charge = (source - current) * 5e-12 / 100e-12;
            vdd = vdd + charge;
            #0.005;
            check("hbm");
            if (vdd > peak) peak = vdd;
            if (i == 10000) rail_50ns = vdd;
            if (flag_up < 0.0 && flag === 1'b1) flag_up = slot;
            if (flag_up >= 0.0 && flag_down < 0.0 && flag === 1'b0) flag_down = slot;
        end
        if (flag_up < 0.0 || flag_up > 110.0) begin
            errors = errors + 1;
            $display("model_tb: EOS_FLAG did not rise during the HBM pulse");
        end
        if (flag_down < 120.0) begin
            errors = errors + 1;
            $display("model_tb: EOS_FLAG did not fall after the HBM pulse");
        end

        $display("model_trigger_v = %.6f", trigger);
        $display("model_hold_v = %.6f", hold);
        $display("model_hbm_50ns_v = %.6f", rail_50ns);
        $display("model_hbm_peak_v = %.6f", peak);
        $display("model_flag_up_ns = %.4f", flag_up);
        $display("model_flag_down_ns = %.4f", flag_down);
        $display("model_errors = %0d", errors);
        if (errors == 0) $display("model_tb: PASS");
        else $fatal(1, "model_tb: FAIL, %0d errors", errors);
        $finish;
    end

endmodule
