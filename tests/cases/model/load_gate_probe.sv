`timescale 1ns / 1ps

module load_gate_probe;
    reg en = 1'b1;
    reg [3:0] trim = 4'b1000;
    real vdd = 1.2;
    real temperature = 37.0;
    real outp, outn;

    tsense dut (.en(en), .trim(trim), .vdd(vdd), .temperature(temperature), .outp(outp), .outn(outn));

    initial begin
        if ($value$plusargs("vdd=%f", vdd)) ;
        #10;
        $display("load_gate %.9e", dut.load_gate);
        $finish;
    end
endmodule
