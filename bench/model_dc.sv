// Model at one DC input: prints the bits of the measured window, the peak and rms swings.
`timescale 1ns / 1ps

module model_dc;

    `include "parameters.svh"

    localparam real PERIOD = 976.5625;     // ns

    logic clk = 1'b0;
    real vin = 0.0;
    logic rng = 1'b1;
    logic [5:0] trim = 6'd32;
    logic dout;
    integer code = 32, range_160 = 1, settle = 32, cycles = 256, half = 0;
    real peak1 = 0.0, peak2 = 0.0, square1 = 0.0, square2 = 0.0, last1 = 0.0, last2 = 0.0;
    string bits = "";

    redzo_mod #(`REDZO_PARAMETERS) dut (.clk(clk), .vin(vin), .rng(rng), .trim(trim), .dout(dout));

    initial begin
        if (!$value$plusargs("vin=%f", vin) || !$value$plusargs("code=%d", code)
                || !$value$plusargs("range_160=%d", range_160)) begin
            $display("Error: model_dc needs +vin, +code and +range_160");
            $fatal(1);
        end
        void'($value$plusargs("settle=%d", settle));
        void'($value$plusargs("cycles=%d", cycles));
        trim = code;
        rng = range_160;
        forever begin
            #(PERIOD / 2.0) clk = 1'b1;
            #(PERIOD / 2.0) clk = 1'b0;
        end
    end

    // WINDOW
    // As on the transistor bench: peaks from rising edge settle to rising edge settle +
    // cycles, and the bit decided at a rising edge read at the falling edge after it.
    // Each edge is read 1 ns late: at the edge itself this block can run before the model's
    // update and see the value of the edge before. Edges count from 0; rising ones are even.
    always @(posedge clk or negedge clk) begin
        #1;
        if (half >= 2 * settle) begin
            if (!clk) bits = {bits, dout ? "1" : "0"};
            if ((dut.v1 < 0.0 ? -dut.v1 : dut.v1) > peak1) peak1 = dut.v1 < 0.0 ? -dut.v1 : dut.v1;
            if ((dut.v2 < 0.0 ? -dut.v2 : dut.v2) > peak2) peak2 = dut.v2 < 0.0 ? -dut.v2 : dut.v2;
        end
        // Mean square of each half period, with the swing taken as linear across it.
        if (half > 2 * settle) begin
            square1 = square1 + (last1 * last1 + last1 * dut.v1 + dut.v1 * dut.v1) / 3.0;
            square2 = square2 + (last2 * last2 + last2 * dut.v2 + dut.v2 * dut.v2) / 3.0;
        end
        last1 = dut.v1;
        last2 = dut.v2;
        if (half == 2 * (settle + cycles)) begin
            $display("bits %s", bits);
            $display("peaks %g %g", peak1, peak2);
            $display("rms %g %g", $sqrt(square1 / (2 * cycles)), $sqrt(square2 / (2 * cycles)));
            $finish;
        end
        half = half + 1;
    end

endmodule
