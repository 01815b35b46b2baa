// bilevel_clamp real-number model

`timescale 1ns / 1ps

module bilevel_clamp #(
    parameter real trigger_v,
    parameter real hold_v,
    parameter real on_ohm,
    parameter real full_v,
    parameter real full_ohm,
    parameter real leak_ref_v,
    parameter real leak_cold_c,
    parameter real leak_room_c,
    parameter real leak_hot_c,
    parameter real leak_cold_a,
    parameter real leak_room_a,
    parameter real leak_hot_a,
    parameter real efold_cold_v,
    parameter real efold_room_v,
    parameter real efold_hot_v,
    parameter real flag_rise_ns,
    parameter real flag_fall_ns,
    parameter real temperature_c
) (
    input  real  VDD,
    input  real  VSS,
    input  real  VDDL,
    output real  I_VDD,
    output logic EOS_FLAG
);

    // Interpolate linearly in temperature between the three fitted points
    function automatic real between(input real cold, input real room, input real hot);
        if (temperature_c <= leak_room_c)
            return cold + (room - cold) * (temperature_c - leak_cold_c) / (leak_room_c - leak_cold_c);
        return room + (hot - room) * (temperature_c - leak_room_c) / (leak_hot_c - leak_room_c);
    endfunction

    // Off state: I = I0(T) exp((V - Vref) / Ve(T)), with ln I0 and Ve taken between the fitted temperatures
    localparam real leak_a = $exp(between($ln(leak_cold_a), $ln(leak_room_a), $ln(leak_hot_a)));
    localparam real efold_v = between(efold_cold_v, efold_room_v, efold_hot_v);

    function automatic real leakage(input real rail);
        if (rail <= 0.0) return 0.0;
        return leak_a * $exp((rail - leak_ref_v) / efold_v);
    endfunction

    // On branch: I = (V - Vhold) / Ron, no more than the clamp passes with GATE at the rail
    function automatic real conduction(input real rail);
        real held, full;
        held = (rail - hold_v) / on_ohm;
        full = (rail - full_v) / full_ohm;
        return held < full ? (held > 0.0 ? held : 0.0) : (full > 0.0 ? full : 0.0);
    endfunction

    real rail = 0.0;
    logic fired = 1'b0;
    logic flag_state = 1'b0;

    // Fire at the trigger, let go below the hold
    always @(VDD, VSS) begin
        rail = VDD - VSS;
        if (!fired && rail >= trigger_v)
            fired = 1'b1;
        else if (fired && rail < hold_v)
            fired = 1'b0;
        I_VDD = leakage(rail) + (fired ? conduction(rail) : 0.0);
    end

    // Follow the pair after the flag's own delays
    always @(fired)
        if (fired)
            flag_state <= #(flag_rise_ns) 1'b1;
        else
            flag_state <= #(flag_fall_ns) 1'b0;

    // Hold EOS_FLAG low while the core supply is down
    assign EOS_FLAG = flag_state && (VDDL > VSS);

endmodule
