// Offset calibration: binary search of each range's trim code over shorted inputs.
module redzo_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       range_sel,
    input  logic       dout,
    output logic       zero,
    output logic       rng,
    output logic [5:0] trim,
    output logic       busy,
    output logic       done
);

  localparam int SETTLE_CYCLES = 32;
  localparam int WINDOW_CYCLES = 4096;
  localparam int TRIAL_CYCLES = SETTLE_CYCLES + WINDOW_CYCLES;
  localparam logic [5:0] MID_CODE = 6'd32;

  // Half a trim step against the DAC level, times the weight sum 2048 * 2049
  localparam logic signed [23:0] THRESHOLD_40 = 24'sd10491;  // 0.125 mV of 50 mV
  localparam logic signed [23:0] THRESHOLD_160 = 24'sd2623;  // 0.125 mV of 200 mV

  // RESET SYNCHRONISER
  // Asserted at once, released on a clock edge, so no register sees the release near its edge.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // STATE
  logic                busy_q;
  logic                done_q;
  logic                range_q;  // 0 for +-40 mV, 1 for +-160 mV
  logic [2:0]          bit_q;
  logic [5:0]          trial_q;
  logic [12:0]         phase_q;
  logic signed [23:0]  count_q;
  logic [5:0]          code_40_q;
  logic [5:0]          code_160_q;

  // WEIGHT
  // w = min(k + 1, 4096 - k) from the 12-bit window index k; ~k + 1 is 4096 - k.
  logic [11:0]         window_index;
  logic [11:0]         weight;
  logic                in_window;
  logic                last_cycle;
  logic signed [23:0]  term;
  logic signed [23:0]  count_next;
  logic signed [23:0]  threshold;
  logic                keep;
  logic [5:0]          decided;
  logic [5:0]          trial_bit;

  assign in_window    = phase_q >= 13'(SETTLE_CYCLES);
  assign window_index = 12'(phase_q - 13'(SETTLE_CYCLES));
  assign weight       = (window_index[11] ? ~window_index : window_index) + 12'd1;
  assign term         = dout ? $signed({12'd0, weight}) : -$signed({12'd0, weight});
  assign count_next   = count_q + term;
  assign last_cycle   = phase_q == 13'(TRIAL_CYCLES - 1);

  // DECISION
  // A higher code raises the input-referred offset, so a bit stays while the residual is
  // below half a step: the search rounds to the nearest code.
  assign threshold = range_q ? THRESHOLD_160 : THRESHOLD_40;
  assign keep      = count_next < threshold;
  assign trial_bit = 6'b000001 << bit_q;
  assign decided   = keep ? trial_q : (trial_q & ~trial_bit);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      busy_q     <= 1'b0;
      done_q     <= 1'b0;
      range_q    <= 1'b0;
      bit_q      <= 3'd5;
      trial_q    <= 6'd0;
      phase_q    <= 13'd0;
      count_q    <= 24'sd0;
      code_40_q  <= MID_CODE;
      code_160_q <= MID_CODE;
    end else if (!busy_q) begin
      if (start) begin
        busy_q  <= 1'b1;
        done_q  <= 1'b0;
        range_q <= 1'b0;
        bit_q   <= 3'd5;
        trial_q <= 6'b100000;
        phase_q <= 13'd0;
        count_q <= 24'sd0;
      end
    end else if (!last_cycle) begin
      phase_q <= phase_q + 13'd1;
      if (in_window) count_q <= count_next;
    end else begin
      phase_q <= 13'd0;
      count_q <= 24'sd0;
      if (bit_q != 3'd0) begin
        bit_q   <= bit_q - 3'd1;
        trial_q <= decided | (trial_bit >> 1);
      end else if (!range_q) begin
        code_40_q <= decided;
        range_q   <= 1'b1;
        bit_q     <= 3'd5;
        trial_q   <= 6'b100000;
      end else begin
        code_160_q <= decided;
        busy_q     <= 1'b0;
        done_q     <= 1'b1;
      end
    end
  end

  // OUTPUTS
  assign busy = busy_q;
  assign done = done_q;
  assign zero = busy_q;
  assign rng  = busy_q ? range_q : range_sel;
  assign trim = busy_q ? trial_q : (range_sel ? code_160_q : code_40_q);

endmodule
