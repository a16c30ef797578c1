`timescale 1ns / 1ps

module tsense_tb;
    reg en = 1'b0;
    reg [3:0] trim = 4'b1000;
    real vdd = 1.2;
    real temperature = 37.0;
    real outp, outn;
    real disabled_p, disabled_n, cold, hot, slope, code_low, code_middle, code_high, step;
    real below_code, supply_low, supply_middle, supply_high, low_gate, high_gate;
    integer checks = 0;
    integer code;
    integer errors = 0;

    // the typical slope of the specification, and the trim step that the design aims at
    localparam real nominal_slope = 0.360e-3;
    localparam real least_slope = 0.30e-3;
    localparam real most_slope = 0.45e-3;
    localparam real least_step = 0.003;
    localparam real most_step = 0.03;
    localparam real settled = 1.0e-6;
    // the limiter's set point lies between 1.08 and 1.2 V at 37 C
    localparam real low_supply = 1.08;
    localparam real high_supply = 1.32;
    localparam real most_dropout = 0.02;
    localparam real least_headroom = 0.1;

    tsense dut (.en(en), .trim(trim), .vdd(vdd), .temperature(temperature), .outp(outp), .outn(outn));

    // $abs is an Icarus function that Verilator lacks
    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction


    task automatic check(input bit condition, input string what);
        checks = checks + 1;
        if (!condition) begin
            errors = errors + 1;
            $display("tsense_tb: FAIL at %0t: %s", $time, what);
        end
    endtask

    // A real output cannot be X or Z. The model gives NaN for an unknown input, so every
    // value that either output takes is checked for NaN and for the range 0 to vdd. The
    // check waits on the outputs' bits, because a NaN never equals itself, and Verilator
    // wakes a block that waits on a NaN real again and again until it gives up.
    wire [63:0] outp_bits = $realtobits(outp);
    wire [63:0] outn_bits = $realtobits(outn);

    always @(outp_bits, outn_bits) begin
        if (dut.is_nan(outp) || dut.is_nan(outn)) begin
            errors = errors + 1;
            $display("tsense_tb: FAIL at %0t: output is NaN", $time);
        end else if (outp < 0.0 || outp > vdd || outn < 0.0 || outn > vdd) begin
            errors = errors + 1;
            $display("tsense_tb: FAIL at %0t: output %g, %g outside 0 to %g V", $time, outp, outn, vdd);
        end
    end

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // en low after power-up
        #20000;
        disabled_p = outp;
        disabled_n = outn;
        check(disabled_p > 0.0 && disabled_n > 0.0, "en low outputs are positive");

        // start-up holds the outputs
        en = 1'b1;
        #1000;
        check(magnitude(outp - disabled_p) < settled && magnitude(outn - disabled_n) < settled,
               "outputs hold their en low values during start-up");

        // running at 37 C
        #199000;
        check(outp - outn > 0.0, "outp is above outn");
        check(outp - outn > least_slope * (temperature + 273.15) && outp - outn < most_slope * (temperature + 273.15),
               "output at 37 C within the slope range");

        // slope over 0 to 70 C
        temperature = 0.0;
        #5000 cold = outp - outn;
        temperature = 70.0;
        #5000 hot = outp - outn;
        slope = (hot - cold) / 70.0;
        check(slope > least_slope && slope < most_slope, $sformatf("slope %g mV/C", slope * 1e3));

        // trim codes 0000, 1000 and 1111
        temperature = 37.0;
        trim = 4'b0000;
        #5000 code_low = outp - outn;
        trim = 4'b1000;
        #5000 code_middle = outp - outn;
        trim = 4'b1111;
        #5000 code_high = outp - outn;
        check(code_low < code_middle && code_middle < code_high, "each higher code raises the output");
        step = $pow(code_high / code_low, 1.0 / 15.0) - 1.0;
        check(step > least_step && step < most_step, $sformatf("trim step %g %%", step * 100.0));
        below_code = 0.0;
        for (code = 0; code < 16; code = code + 1) begin
            trim = code[3:0];
            #5000;
            check(outp - outn > below_code, $sformatf("code %0d raises the output above code %0d", code, code - 1));
            below_code = outp - outn;
        end

        // supply below and above the limiter's set point
        trim = 4'b1000;
        vdd = low_supply;
        #5000 supply_low = outp - outn;
        low_gate = dut.load_gate;
        vdd = high_supply;
        #5000 supply_high = outp - outn;
        high_gate = dut.load_gate;
        vdd = 1.2;
        #5000 supply_middle = outp - outn;
        check(low_gate < low_supply && low_supply - low_gate < most_dropout,
              $sformatf("load_gate %g V follows vdd in dropout", low_gate));
        check(high_supply - high_gate > least_headroom,
              $sformatf("load_gate %g V regulates at %g V", high_gate, high_supply));
        check(supply_middle - supply_low > supply_high - supply_middle && supply_middle > supply_low,
              "the output moves more per volt below the set point than above it");

        // en low again
        trim = 4'b1000;
        en = 1'b0;
        #5000;
        check(magnitude(outp - disabled_p) < 1.0e-3 && magnitude(outn - disabled_n) < 1.0e-3,
               "outputs return to their en low values");

        $display("tsense_tb: cold %.4f mV, hot %.4f mV, slope %.5f mV/C, codes 0 8 15 %.4f %.4f %.4f mV",
                 cold * 1e3, hot * 1e3, slope * 1e3, code_low * 1e3, code_middle * 1e3, code_high * 1e3);
        $display("tsense_tb: at 1.08 1.2 1.32 V %.4f %.4f %.4f mV, load_gate %.4f V at 1.08 V and %.4f V at 1.32 V",
                 supply_low * 1e3, supply_middle * 1e3, supply_high * 1e3, low_gate, high_gate);
        if (errors != 0)
            $fatal(1, "tsense_tb: %0d of %0d checks and output samples failed", errors, checks);
        $display("tsense_tb: PASS, %0d checks and every output sample", checks);
        $finish;
    end
endmodule
