// Behavioural view of the bidbranch ADC macro, with the RTL controller around an ideal core.
`timescale 1ns / 1ps

// The transistor converter at typ without mismatch takes every decision of the dc bench
// (tests/cases/dc_decisions_typ.txt) as an ideal one with a common input-referred offset of -0.61
// to -0.70 LSB. The comparator noise at typ, 153 uV (estimate from .noise) at 0.649 mV per LSB, is
// 0.24 LSB rms.
module bidbranch_adc #(
    parameter real OFFSET_A_LSB = -0.65,  // input-referred, branch A
    parameter real OFFSET_B_LSB = -0.65,  // input-referred, branch B
    parameter real NOISE_LSB    = 0.24,   // rms per decision, input-referred
    parameter int  SEED         = 1
) (
    input  real         VINP,
    input  real         VINN,
    input  real         VREF,
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        EN,
    input  logic        START,
    input  logic        TEST,
    input  logic        TEST_SCAN,
    output logic [11:0] DATA_A,
    output logic [11:0] DATA_B,
    output logic        DATA_VALID,
    output logic        SCAN_OUT,
    output logic        SCAN_FRAME,
    output logic        PD
);

    `include "bidbranch_adc_weights.svh"

    logic        sample;
    logic        cmp_en;
    logic        cmp_clk;
    logic        delta_a;
    logic [10:0] a_hi;
    logic [10:0] a_lo;
    logic [10:0] b_hi;
    logic [10:0] b_lo;
    logic        dec_a;
    logic        dec_b;

    real    held       = 0.0;   // differential input at the sampling edge, LSB
    logic   held_valid = 1'b0;  // low until a sampling edge with VREF above zero
    integer noise_state = SEED;

    // CONTROLLER
    adc_ctrl control (
        .clk        (CLK),
        .rst_n      (RST_N),
        .en         (EN),
        .start      (START),
        .test       (TEST),
        .test_scan  (TEST_SCAN),
        .dec_a      (dec_a),
        .dec_b      (dec_b),
        .sample     (sample),
        .cmp_en     (cmp_en),
        .cmp_clk    (cmp_clk),
        .pd         (PD),
        .a_hi       (a_hi),
        .a_lo       (a_lo),
        .b_hi       (b_hi),
        .b_lo       (b_lo),
        .delta_a    (delta_a),
        .data_a     (DATA_A),
        .data_b     (DATA_B),
        .data_valid (DATA_VALID),
        .scan_out   (SCAN_OUT),
        .scan_frame (SCAN_FRAME)
    );

    // SAMPLING
    // Full scale is 2 VREF differential over 1024 LSB.
    always @(negedge sample) begin
        held_valid = VREF > 0.0;
        held       = held_valid ? (VINP - VINN) * 512.0 / VREF : 0.0;
    end

    // DAC LEVEL
    // Step k is bit 11 - k of the hi and lo buses. hi moves the level up by the step's weight and
    // lo moves it down, both low leave it at the sampling level.
    function automatic real dac_level(input logic [10:0] hi, input logic [10:0] lo);
        dac_level = 0.0;
        for (int step = 1; step <= STEPS; step++) begin
            if (hi[STEPS - step])
                dac_level += step_weight(step);
            if (lo[STEPS - step])
                dac_level -= step_weight(step);
        end
    endfunction

    // NOISE
    // Both comparators draw from one seeded sequence, A before B.
    function real noise_draw();
        noise_draw = NOISE_LSB > 0.0 ? NOISE_LSB * $dist_normal(noise_state, 0, 1000000) / 1.0e6 : 0.0;
    endfunction

    // COMPARATORS
    // A decision taken with the bias powered down, with no valid sample or with an unknown DAC
    // line is unknown. Unknown lines are found by a reduction XOR, because Icarus 13 returns 1 from
    // $isunknown on a concatenation wider than 32 bits even when every bit is known.
    always @(negedge cmp_clk) begin
        if (cmp_en === 1'b1) begin
            if (PD !== 1'b0 || !held_valid || (^{a_hi, a_lo, b_hi, b_lo, delta_a}) === 1'bx) begin
                dec_a <= 1'bx;
                dec_b <= 1'bx;
            end else begin
                dec_a <= held + OFFSET_A_LSB + noise_draw()
                         > dac_level(a_hi, a_lo) - (delta_a ? DELTA_LSB : 0.0);
                dec_b <= held + OFFSET_B_LSB + noise_draw() > dac_level(b_hi, b_lo);
            end
        end
    end

endmodule
