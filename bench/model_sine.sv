// Model at a sine input on the 160 mV range: writes the bits of a long record, one a line.
`timescale 1ns / 1fs

module model_sine;

    `include "parameters.svh"

    // Keep the 1 fs precision. At 1 ps the half period rounds to 488.281 ns, the clock
    // is no longer 1.024 MHz, and a sine that should fit the record drifts off its bin.
    localparam real PERIOD = 976.5625;     // ns
    localparam real PI = 3.14159265358979323846;

    logic clk = 1'b0;
    real vin = 0.0;
    logic rng = 1'b1;
    logic [5:0] trim = 6'd32;
    logic dout;
    real amplitude, frequency;              // V, Hz
    integer cycles, settle = 1024, edge_index = 0, written = 0, file;
    string out;

    redzo_mod #(`REDZO_PARAMETERS) dut (.clk(clk), .vin(vin), .rng(rng), .trim(trim), .dout(dout));

    initial begin
        if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("frequency=%f", frequency)
                || !$value$plusargs("cycles=%d", cycles) || !$value$plusargs("out=%s", out)) begin
            $display("Error: model_sine needs +amplitude, +frequency, +cycles and +out");
            $fatal(1);
        end
        void'($value$plusargs("settle=%d", settle));
        if (cycles < 1 || settle < 0) begin
            $display("Error: model_sine needs +cycles above 0 and +settle of 0 or more");
            $fatal(1);
        end
        file = $fopen(out, "w");
        if (file == 0) begin
            $display("Error: model_sine cannot open %s", out);
            $fatal(1);
        end
        forever begin
            #(PERIOD / 2.0) clk = 1'b1;
            #(PERIOD / 2.0) clk = 1'b0;
        end
    end

    // INPUT
    // The model reads vin at each clock edge and holds it over the half period that ends
    // there. vin changes a quarter period after each edge, away from the edges, and takes
    // the sine at that instant, the middle of the half period it stands for.
    initial begin
        #(PERIOD / 4.0);
        forever begin
            vin = amplitude * $sin(2.0 * PI * frequency * $realtime * 1.0e-9);
            #(PERIOD / 2.0);
        end
    end

    // RECORD
    // The bit decided at rising edge n is read at the falling edge after it.
    always @(negedge clk) begin
        if (edge_index >= settle) begin
            $fdisplay(file, "%b", dout);
            written = written + 1;
        end
        edge_index = edge_index + 1;
        if (written == cycles) begin
            $fclose(file);
            $display("bits = %0d", written);
            $finish;
        end
    end

endmodule
