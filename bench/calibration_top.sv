// Offset calibration against the model: redzo_cal sets the model's trim with the inputs shorted.
`timescale 1ns / 1ps

module calibration_top (
    input logic rst_n,
    input logic start,
    input logic range_sel,
    input logic signed [31:0] offset40_nv,  // injected offset, 40 mV range
    input logic signed [31:0] offset160_nv, // injected offset, 160 mV range
    output logic zero,
    output logic busy,
    output logic done,
    output logic rng,
    output logic [5:0] trim
);

    `include "parameters.svh"

    localparam real PERIOD = 976.5625;     // ns

    logic clk = 1'b0;
    logic dout;
    real vin;

    always #(PERIOD / 2.0) clk = ~clk;

    // Shorted inputs: the model sees only the injected offset of the range in use.
    always_comb vin = (rng ? offset160_nv : offset40_nv) * 1.0e-9;

    redzo_mod #(`REDZO_PARAMETERS) model (.clk(clk), .vin(vin), .rng(rng), .trim(trim), .dout(dout));

    redzo_cal calibration (.clk(clk), .rst_n(rst_n), .start(start), .range_sel(range_sel), .dout(dout),
        .zero(zero), .rng(rng), .trim(trim), .busy(busy), .done(done));

endmodule
