// Real-number model of the Redzo modulator, updated once each half clock period.
`timescale 1ns / 1ps

module redzo_mod #(
    // INTEGRATORS
    parameter real TAU1 = 0.944e-6,        // Rin Cint, s
    parameter real TAU2 = 5.6e-6,          // R2 C2, s
    parameter real TAUZ = 1.709e-6,        // Rz C2, s
    parameter real GAIN1 = 6000.0,         // OTA1 DC gain
    parameter real GAIN2 = 3000.0,         // OTA2 DC gain
    parameter real LIMIT1 = 1.0,           // largest |v1|, V
    parameter real LIMIT2 = 1.0,           // largest |v2|, V

    // FEEDBACK PULSE, INPUT-REFERRED, FOR DOUT 1 AND 0
    parameter real PULSE40_ONE = -0.1,
    parameter real PULSE40_ZERO = 0.1,
    parameter real PULSE160_ONE = -0.4,
    parameter real PULSE160_ZERO = 0.4,
    parameter real REFERENCE = 0.8,        // refp - refn, V

    // TRIM, INPUT-REFERRED
    parameter real TRIM_CODE0 = 8.0e-3,    // code 0 against code 32
    parameter real TRIM_BIT0 = -0.25e-3,   // change for each bit
    parameter real TRIM_BIT1 = -0.5e-3,
    parameter real TRIM_BIT2 = -1.0e-3,
    parameter real TRIM_BIT3 = -2.0e-3,
    parameter real TRIM_BIT4 = -4.0e-3,
    parameter real TRIM_BIT5 = -8.0e-3,

    // OFFSET AT CODE 32 AND NOISE, INPUT-REFERRED
    parameter real OFFSET40 = 0.0,
    parameter real OFFSET160 = 0.0,
    parameter real NOISE = 0.0,            // white density, V/sqrt(Hz)
    parameter integer SEED = 1
) (
    input logic clk,                       // decides on the rising edge
    input var real vin,                    // differential input, V
    input logic rng,                       // 1 for the 160 mV range
    input logic [5:0] trim,
    output logic dout
);

    real v1 = 0.0;                         // first integrator output
    real w = 0.0;                          // C2 voltage, so v2 = k v1 + w
    real v2 = 0.0;                         // second integrator output
    real last_edge = -1.0;                 // ns
    integer seed = SEED;

    initial dout = 1'b0;

    // The second integrator's output steps by Rz/R2 = TAUZ/TAU2 times v1: the loop's zero.
    localparam real K = TAUZ / TAU2;

    function automatic real clip(input real value, input real limit);
        if (value > limit) return limit;
        if (value < -limit) return -limit;
        return value;
    endfunction

    function automatic real trim_input(input logic [5:0] code);
        return TRIM_CODE0 + code[0] * TRIM_BIT0 + code[1] * TRIM_BIT1 + code[2] * TRIM_BIT2
            + code[3] * TRIM_BIT3 + code[4] * TRIM_BIT4 + code[5] * TRIM_BIT5;
    endfunction

    function automatic real pulse(input logic range_160, input logic bit_value);
        if (range_160) return bit_value ? PULSE160_ONE : PULSE160_ZERO;
        return bit_value ? PULSE40_ONE : PULSE40_ZERO;
    endfunction

    // One half period of h seconds with the input u held.
    // dv1/dt = u/TAU1 - v1 (1 + Rin/Rdac)/(GAIN1 TAU1), Rin/Rdac = pulse/REFERENCE
    // dw/dt = v1/TAU2 - w/(GAIN2 TAU2)
    task automatic integrate(input real u, input real h);
        real level, leak1, v1_next;
        level = rng ? PULSE160_ZERO - PULSE160_ONE : PULSE40_ZERO - PULSE40_ONE;
        leak1 = (1.0 + 0.5 * level / REFERENCE) / (GAIN1 * TAU1);
        v1_next = clip(v1 + (u / TAU1 - leak1 * v1) * h, LIMIT1);
        w = w + (0.5 * (v1 + v1_next) / TAU2 - w / (GAIN2 * TAU2)) * h;
        v1 = v1_next;
        w = clip(K * v1 + w, LIMIT2) - K * v1;
        v2 = K * v1 + w;
    endtask

    function automatic real input_sum(input real h);
        real noise_sample;
        noise_sample = 0.0;
        if (NOISE > 0.0) noise_sample = NOISE / $sqrt(2.0 * h) * $dist_normal(seed, 0, 1000000) / 1.0e6;
        return vin + (rng ? OFFSET160 : OFFSET40) + trim_input(trim) + noise_sample;
    endfunction

    // CLK LOW: RETURN-TO-ZERO PULSE
    // The half that ends at a rising edge carried the pulse of the previous decision.
    always @(posedge clk) begin
        if (last_edge >= 0.0) begin
            real h;
            h = ($realtime - last_edge) * 1.0e-9;
            integrate(input_sum(h) + pulse(rng, dout), h);
        end
        last_edge = $realtime;
        dout <= v2 > 0.0;
    end

    // CLK HIGH: NO PULSE
    always @(negedge clk) begin
        if (last_edge >= 0.0) begin
            real h;
            h = ($realtime - last_edge) * 1.0e-9;
            integrate(input_sum(h), h);
        end
        last_edge = $realtime;
    end

endmodule
