`timescale 1ns / 1ps

module tsense_sweep;
    reg en = 1'b0;
    reg [3:0] trim = 4'b1000;
    real vdd = 1.2;
    real temperature = 0.0;
    real outp, outn;
    real first_temperature = 0.0;
    real last_temperature = 70.0;
    real temperature_step = 1.0;
    real settle_ns = 500.0;
    real startup_ns = 50000.0;
    integer code = 8;
    integer low_code, high_code, steps, index;

    tsense dut (.en(en), .trim(trim), .vdd(vdd), .temperature(temperature), .outp(outp), .outn(outn));

    initial begin
        if ($value$plusargs("vdd=%f", vdd)) ;
        if ($value$plusargs("first_temperature=%f", first_temperature)) ;
        if ($value$plusargs("last_temperature=%f", last_temperature)) ;
        if ($value$plusargs("temperature_step=%f", temperature_step)) ;
        if ($value$plusargs("code=%d", code)) ;
        if ($value$plusargs("settle_ns=%f", settle_ns)) ;
        low_code = code;
        high_code = code;
        if ($test$plusargs("all_codes")) begin
            low_code = 0;
            high_code = 15;
        end
        steps = $rtoi((last_temperature - first_temperature) / temperature_step + 0.5);
        temperature = first_temperature;

        // power up with en low, then enable
        #10 en = 1'b1;
        #(startup_ns);

        // sweep each code over temperature
        for (code = low_code; code <= high_code; code = code + 1) begin
            trim = code;
            for (index = 0; index <= steps; index = index + 1) begin
                temperature = first_temperature + index * temperature_step;
                #(settle_ns);
                $display("sweep %.4f %0d %.9e %.9e", temperature, code, outp, outn);
            end
        end
        $finish;
    end
endmodule
