`timescale 1ns / 1ps

module tsense (
    input wire en,
    input wire [3:0] trim,
    input real vdd,
    input real temperature,
    output real outp,
    output real outn
);

`include "tsense_parameters.svh"

    localparam real boltzmann = 1.380649e-23;
    localparam real charge = 1.602176634e-19;
    localparam real kelvin = 273.15;
    localparam real stack_ratio = 8.0;
    localparam real nominal_code = 8.0;
    localparam real load_capacitance = 2.0e-12;
    localparam real update_step_ns = 5.0;

    // one sample's mismatch, zero unless given as plusargs
    real npn_area_error = 0.0;
    real emitter_ratio_error = 0.0;
    real tail_error = 0.0;
    real load_gate_error = 0.0;
    real pair_offset = 0.0;

    real ibe1, ibe8, itail, load_gate;
    real emission, delta_vbe, ratio, differential, common_mode;
    real time_constant;
    real target_p, target_n;
    realtime enabled_at = 0.0;
    bit was_enabled = 1'b0;
    realtime updated_at = 0.0;
    bit tick = 1'b0;

    initial begin
        if ($value$plusargs("npn_area_error=%f", npn_area_error)) ;
        if ($value$plusargs("emitter_ratio_error=%f", emitter_ratio_error)) ;
        if ($value$plusargs("tail_error=%f", tail_error)) ;
        if ($value$plusargs("load_gate_error=%f", load_gate_error)) ;
        if ($value$plusargs("pair_offset=%f", pair_offset)) ;
    end

    function automatic real relative(input real at_reference, input real tc1, input real tc2, input real dt);
        return at_reference * (1.0 + tc1 * dt + tc2 * dt * dt);
    endfunction

    function automatic real absolute(input real at_reference, input real tc1, input real tc2, input real dt);
        return at_reference + tc1 * dt + tc2 * dt * dt;
    endfunction

    function automatic real supply_factor(input real linear, input real square, input real dv);
        return 1.0 + linear * dv + square * dv * dv;
    endfunction

    function automatic real lower(input real first, input real second);
        return first < second ? first : second;
    endfunction

    function automatic real load_width_of(input real code);
        // a high trim bit turns its fingers off
        return load_width + trim_unit_width * (15.0 - code);
    endfunction

    // a NaN never equals itself, but Verilator gives false for that test, so read the bits
    function automatic bit is_nan(input real value);
        reg [63:0] bits;
        bits = $realtobits(value);
        return bits[62:52] == 11'h7ff && bits[51:0] != 52'd0;
    endfunction

    always #(update_step_ns) tick = ~tick;

    always @(en, trim, vdd, temperature, tick) begin : equations
        real dt, dv, thermal_voltage, code, share, width_log, load_gate_step;
        bit running;
        real ibe1_fit, ibe8_fit, itail_fit, regulated, drop, load_gate_fit;

        dt = temperature - reference_temperature;
        dv = vdd - reference_vdd;
        thermal_voltage = boltzmann * (temperature + kelvin) / charge;
        code = trim;

        // bias block
        ibe1_fit = relative(ibe1_at_reference, ibe1_tc1, ibe1_tc2, dt);
        ibe8_fit = relative(ibe8_at_reference, ibe8_tc1, ibe8_tc2, dt);
        itail_fit = relative(itail_at_reference, itail_tc1, itail_tc2, dt);
        ibe1 = ibe1_fit * (1.0 + emitter_ratio_error)
            * supply_factor(absolute(ibe1_supply_at_reference, ibe1_supply_tc1, ibe1_supply_tc2, dt),
                            absolute(ibe1_supply_square_at_reference, ibe1_supply_square_tc1,
                                     ibe1_supply_square_tc2, dt), dv);
        ibe8 = ibe8_fit
            * supply_factor(absolute(ibe8_supply_at_reference, ibe8_supply_tc1, ibe8_supply_tc2, dt),
                            absolute(ibe8_supply_square_at_reference, ibe8_supply_square_tc1,
                                     ibe8_supply_square_tc2, dt), dv);
        itail = itail_fit * (1.0 + tail_error)
            * supply_factor(absolute(itail_supply_at_reference, itail_supply_tc1, itail_supply_tc2, dt),
                            absolute(itail_supply_square_at_reference, itail_supply_square_tc1,
                                     itail_supply_square_tc2, dt), dv);

        // load gate limiter, in dropout below its set point
        regulated = absolute(regulated_level_at_reference, regulated_level_tc1, regulated_level_tc2, dt);
        drop = absolute(pass_drop_at_reference, pass_drop_tc1, pass_drop_tc2, dt);
        load_gate_fit = lower(regulated, reference_vdd - drop);
        // The limiter's mismatch moves its regulated level only, since in dropout load_gate follows vdd.
        load_gate = lower(regulated + absolute(regulated_supply_at_reference, regulated_supply_tc1,
                                               regulated_supply_tc2, dt) * dv + load_gate_error, vdd - drop);
        load_gate_step = load_gate - load_gate_fit;

        // npn pair
        emission = relative(emission_at_reference, emission_tc1, emission_tc2, dt);
        delta_vbe = emission * thermal_voltage * $ln(stack_ratio * (1.0 + npn_area_error) * ibe1 / ibe8);

        // ratio stage
        width_log = $ln(load_width_of(nominal_code) / load_width_of(code));
        ratio = relative(ratio_at_reference, ratio_tc1, ratio_tc2, dt)
            * $exp(width_log * (absolute(trim_exponent_at_reference, trim_exponent_tc1, trim_exponent_tc2, dt)
                                + width_log * absolute(trim_curvature_at_reference, trim_curvature_tc1,
                                                       trim_curvature_tc2, dt)))
            * (1.0 + absolute(ratio_load_gate_at_reference, ratio_load_gate_tc1, ratio_load_gate_tc2, dt)
                     * load_gate_step + ratio_load_gate_square * load_gate_step * load_gate_step)
            * (1.0 + ratio_tail * (itail / itail_fit - 1.0))
            * (1.0 + ratio_emitter * ((ibe1 + ibe8) / (ibe1_fit + ibe8_fit) - 1.0));
        differential = ratio * (delta_vbe + pair_offset);
        common_mode = load_gate - absolute(load_drop_at_reference, load_drop_tc1, load_drop_tc2, dt)
            - load_drop_per_code * (code - nominal_code);
        time_constant = relative(output_resistance_at_reference, output_resistance_tc1,
                                 output_resistance_tc2, dt) * load_capacitance * 1.0e9;

        // enable and start-up
        // The en edge is taken here and not in a block of its own, which a simulator may
        // run after this one and so leave the outputs one update on their running targets.
        if (en === 1'b1 && !was_enabled) enabled_at = $realtime;
        was_enabled = en === 1'b1;
        running = en === 1'b1 && $realtime - enabled_at >= startup_delay * 1.0e9;
        if (running) begin
            target_p = common_mode + differential / 2.0;
            target_n = common_mode - differential / 2.0;
        end else begin
            target_p = vdd - absolute(outp_disabled_drop_at_reference, outp_disabled_drop_tc1,
                                      outp_disabled_drop_tc2, dt);
            target_n = vdd - absolute(outn_disabled_drop_at_reference, outn_disabled_drop_tc1,
                                      outn_disabled_drop_tc2, dt);
        end

        // first-order settling into the load
        if ((^{en, trim}) === 1'bx) begin
            outp = $bitstoreal(64'h7ff8000000000000);
            outn = $bitstoreal(64'h7ff8000000000000);
        end else if ($realtime == 0.0 || is_nan(outp) || is_nan(outn)) begin
            outp = target_p;
            outn = target_n;
        end else begin
            share = 1.0 - $exp(-($realtime - updated_at) / time_constant);
            outp = outp + share * (target_p - outp);
            outn = outn + share * (target_n - outn);
        end
        updated_at = $realtime;
    end

endmodule
