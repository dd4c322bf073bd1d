// Vector wrapper of adc_ctrl for d_cosim, which maps each vector to its nodes MSB first.
// ngspice backs up a few picoseconds after the clock edges, and the Icarus shim reports every
// back-up longer than one time unit as a time reversal, so the unit is 100 ps.
`timescale 100ps / 100ps

// The Icarus shim carries at most 32 bits a port, so the 76 outputs leave in three words.
// flow/ctrl_harness.py writes the SPICE harness from the port map below, highest bit first.
module adc_ctrl_cosim (
    input  wire [7:0]  pins_in,         // clk rst_n en start test test_scan dec_a dec_b
    output wire [31:0] pins_out_high,   // bits 75 to 44
    output wire [31:0] pins_out_middle, // bits 43 to 12
    output wire [11:0] pins_out_low     // bits 11 to 0
);

    wire [75:0] pins_out;

    assign {pins_out_high, pins_out_middle, pins_out_low} = pins_out;

    adc_ctrl control (
        .clk        (pins_in[7]),
        .rst_n      (pins_in[6]),
        .en         (pins_in[5]),
        .start      (pins_in[4]),
        .test       (pins_in[3]),
        .test_scan  (pins_in[2]),
        .dec_a      (pins_in[1]),
        .dec_b      (pins_in[0]),
        .sample     (pins_out[75]),
        .cmp_en     (pins_out[74]),
        .pd         (pins_out[73]),
        .cmp_clk    (pins_out[72]),
        .delta_a    (pins_out[71]),
        .a_hi       (pins_out[70:60]),
        .a_lo       (pins_out[59:49]),
        .b_hi       (pins_out[48:38]),
        .b_lo       (pins_out[37:27]),
        .data_a     (pins_out[26:15]),
        .data_b     (pins_out[14:3]),
        .data_valid (pins_out[2]),
        .scan_out   (pins_out[1]),
        .scan_frame (pins_out[0])
    );

endmodule
