// Power-up of redzo_cal with every input unknown until reset, then a scan of its outputs for X and Z.
`timescale 1ns / 1ps
module reset_bench;

  localparam real HALF_PERIOD = 488.28125;

  logic       clk;
  logic       rst_n;
  logic       start;
  logic       range_sel;
  logic       dout;
  logic       zero;
  logic       rng;
  logic [5:0] trim;
  logic       busy;
  logic       done;
  int         checks = 0;

  redzo_cal dut (.*);

  task automatic check(input string label);
    $display("reset_check %s zero=%b rng=%b trim=%b busy=%b done=%b", label, zero, rng, trim, busy,
             done);
    checks++;
  endtask

  // POWER-UP
  initial begin
    clk       = 1'bx;
    rst_n     = 1'bx;
    start     = 1'bz;
    range_sel = 1'bx;
    dout      = 1'bx;
    #5000;
    rst_n = 1'b0;
    clk   = 1'b0;
    fork
      forever #HALF_PERIOD clk = ~clk;
    join_none

    // Inputs stay unknown through two clock edges in reset.
    #2000;
    start     = 1'b0;
    range_sel = 1'b0;
    dout      = 1'b0;
    #100;
    check("in_reset");

    // RELEASE
    // Released in the low half of the clock, away from a rising edge.
    @(negedge clk);
    #100;
    rst_n = 1'b1;
    #10;
    check("after_release");
    repeat (4) @(posedge clk);
    #100;
    check("cycle_4");
    range_sel = 1'b1;
    #100;
    check("cycle_4_range_160");

    // FIRST CALIBRATION STEPS
    // A start and a toggling bitstream move every register once more.
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (40) begin
      @(negedge clk);
      dout = ~dout;
    end
    check("calibrating");

    // END OF CALIBRATION
    // Bounded wait of one calibration and a margin, so a search that never ends cannot hang the run.
    for (int cycle = 0; cycle < 50000 && !done; cycle++) begin
      @(negedge clk);
      dout = ~dout;
    end
    range_sel = 1'b0;
    #100;
    check("calibrated");
    range_sel = 1'b1;
    #100;
    check("calibrated_range_160");
    $display("reset_end checks=%0d", checks);
    $finish;
  end

endmodule
