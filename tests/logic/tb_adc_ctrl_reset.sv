// Reset test of adc_ctrl: counts output bits that are ever X or Z once reset is asserted.
`timescale 1ns / 1ps

module tb_adc_ctrl_reset;

    localparam real PERIOD = 62.5;
    localparam int WIDTH = 76;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        en = 1'bx;
    logic        start = 1'bx;
    logic        test = 1'bx;
    logic        test_scan = 1'bx;
    logic        dec_a = 1'bx;
    logic        dec_b = 1'bx;
    logic        sample, cmp_en, pd, cmp_clk, delta_a, data_valid, scan_out, scan_frame;
    logic [10:0] a_hi, a_lo, b_hi, b_lo;
    logic [11:0] data_a, data_b;

    adc_ctrl dut (.*);

    always #(PERIOD / 2) clk = !clk;

    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown = '0; // bits seen as X or Z at least once
    int               checks = 0;

    assign outputs = {sample, cmp_en, pd, cmp_clk, delta_a, a_hi, a_lo, b_hi, b_lo, data_a, data_b,
                      data_valid, scan_out, scan_frame};

    task automatic check();
        for (int index = 0; index < WIDTH; index++)
            if ($isunknown(outputs[index]))
                unknown[index] = 1'b1;
        checks++;
    endtask

    // The comparators hold a valid level once they are enabled. Before that their latches
    // may power up either way, which the controller must ignore.
    always @(negedge clk)
        if (cmp_en === 1'b1) begin
            dec_a <= $random;
            dec_b <= $random;
        end

    always @(negedge clk) if (rst_n !== 1'bx) check();
    always @(posedge clk) if (rst_n !== 1'bx) #1 check();

    initial begin
        // reset at power-up, while every other input is still unknown
        #10 rst_n = 1'b0;
        #0.1 check();
        repeat (3) @(negedge clk);

        // release into idle with the mode pins set, comparators still unknown
        en = 1'b0;
        start = 1'b0;
        test = 1'b1;
        test_scan = 1'b1;
        #5 rst_n = 1'b1;
        repeat (10) @(negedge clk);

        // run and check every half cycle
        en = 1'b1;
        start = 1'b1;
        repeat (16 * 5) @(negedge clk);

        // reset again in the middle of a conversion
        #11 rst_n = 1'b0;
        #0.1 check();
        #20 rst_n = 1'b1;
        repeat (16 * 2) @(negedge clk);

        $display("checks: %0d, unknown bits: %b", checks, unknown);
        $display("reset_unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
