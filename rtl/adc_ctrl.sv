// Conversion control of the bidbranch SAR ADC: two branches, twelve decisions in a 16-cycle frame.
module adc_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        start,
    input  logic        test,
    input  logic        test_scan,
    input  logic        dec_a,
    input  logic        dec_b,
    output logic        sample,
    output logic        cmp_en,
    output logic        pd,
    output logic        cmp_clk,
    output logic [10:0] a_hi,
    output logic [10:0] a_lo,
    output logic [10:0] b_hi,
    output logic [10:0] b_lo,
    output logic        delta_a,
    output logic [11:0] data_a,
    output logic [11:0] data_b,
    output logic        data_valid,
    output logic        scan_out,
    output logic        scan_frame
);

    // CYCLE NUMBERS
    localparam logic [3:0] SAMPLING  = 4'd0;
    localparam logic [3:0] FIRST     = 4'd1;  // decision 1, delta switches
    localparam logic [3:0] LAST_STEP = 4'd11; // decision 11 sets step 11
    localparam logic [3:0] LAST      = 4'd12; // decision 12, no step
    localparam logic [3:0] TRACK     = 4'd13;
    localparam logic [3:0] FINAL     = 4'd15;

    localparam int SCAN_BITS = 24;

    logic [3:0] cycle;      // number of the cycle now running
    logic       active;     // low while idle, the inverse of pd
    logic       pending;    // START pulse kept for the next conversion
    logic       start_seen; // START at the last clocked edge

    logic [3:0] cycle_next;
    logic       active_next;
    logic       choosing; // the next conversion is decided at this edge
    logic       due;
    logic       deciding;
    logic       stepping;
    logic       delta_off; // mode of the running conversion
    logic       scan_mode;

    logic [SCAN_BITS-2:0]         scan_shift;
    logic [$clog2(SCAN_BITS)-1:0] scan_left; // bits still to shift after scan_out
    logic                         scan_start;

    logic clock_on;
    logic gated_clock;

    logic                   data_load;
    logic                   data_clock;
    logic                   scan_on;
    logic                   scan_clock;
    logic [LAST_STEP:FIRST] step_on;
    logic [LAST_STEP:FIRST] step_clock;

    // REQUESTS
    // START high at a decision asks for the next conversion, so START held high converts
    // continuously. A pulse that rises between decisions is kept in pending for the next one, and
    // every pulse that rises before that decision is served by the same conversion.
    assign choosing = !active || cycle == LAST;
    assign due      = en && (start || pending);

    always_ff @(posedge gated_clock or negedge rst_n) begin
        if (!rst_n) begin
            pending    <= 1'b0;
            start_seen <= 1'b0;
        end else begin
            start_seen <= start;
            if (choosing || !active_next)
                pending <= 1'b0;
            else if (start && !start_seen)
                pending <= 1'b1;
        end
    end

    // SEQUENCE
    // A conversion that has passed its sampling edge always runs until decision 12 is captured.
    // The next one is decided at that edge, and en alone is looked at in its tracking cycles. Out of
    // idle, the controller tracks for three cycles before its first sampling edge.
    always_comb begin
        cycle_next  = cycle;
        active_next = active;
        if (!active) begin
            if (due) begin
                active_next = 1'b1;
                cycle_next  = TRACK;
            end
        end else if (cycle < LAST) begin
            cycle_next = cycle + 4'd1;
        end else if (cycle == LAST ? !due : !en) begin
            active_next = 1'b0;
            cycle_next  = SAMPLING;
        end else begin
            cycle_next = (cycle == FINAL) ? SAMPLING : cycle + 4'd1;
        end
    end

    assign deciding  = active && cycle >= FIRST && cycle <= LAST;
    assign stepping  = active && cycle >= FIRST && cycle <= LAST_STEP;

    always_ff @(posedge gated_clock or negedge rst_n) begin
        if (!rst_n)
            cycle <= SAMPLING;
        else
            cycle <= cycle_next;
    end

    assign active = !pd;

    // MODE
    // test and test_scan are taken at the sampling edge and hold to the end of the conversion, so
    // that a change takes effect from the next sampling edge, for delta and for scanning alike.
    always_ff @(posedge gated_clock or negedge rst_n) begin
        if (!rst_n) begin
            delta_off <= 1'b0;
            scan_mode <= 1'b0;
        end else if (active_next && cycle_next == SAMPLING) begin
            delta_off <= test && !test_scan;
            scan_mode <= test && test_scan;
        end
    end

    // PHASE OUTPUTS
    // sample stays low while idle so that the bootstrap capacitor keeps its charge. delta_a
    // switches at the edge that starts cycle 1, one cycle after the mode is taken. pd follows the
    // sequence and not the clock enable, so the bias is off while a frame or data_valid finishes.
    // pd is also the sequence's own idle state, so that no second flip-flop holds active.
    always_ff @(posedge gated_clock or negedge rst_n) begin
        if (!rst_n) begin
            sample  <= 1'b0;
            cmp_en  <= 1'b0;
            pd      <= 1'b1;
            delta_a <= 1'b0;
        end else begin
            pd     <= !active_next;
            sample <= active_next && cycle_next >= TRACK;
            cmp_en <= active_next && cycle_next >= FIRST && cycle_next <= LAST;
            if (active && cycle == SAMPLING)
                delta_a <= !delta_off;
            else if (!deciding || cycle == LAST)
                delta_a <= 1'b0;
        end
    end

    // DAC STEPS
    // Decision k is read in cycle k and sets step k on the next edge. The hi buses keep
    // decisions 1 to 11 until the frame ends, so they double as the first eleven data bits. The
    // four lines of a step have their own clock, which runs only at the edge that sets them and at
    // the edge after decision 12 that clears them. They load at every edge of that clock, so the
    // gate's enable is their load rule.
    for (genvar step = FIRST; step <= LAST_STEP; step++) begin : steps
        localparam int LINE = LAST_STEP - step;

        assign step_on[step] = deciding && (cycle == step || cycle == LAST);

        sg13g2_lgcp_1 step_clock_gate (
            .GCLK (step_clock[step]),
            .CLK  (gated_clock),
            .GATE (step_on[step])
        );

        always_ff @(posedge step_clock[step] or negedge rst_n) begin
            if (!rst_n) begin
                a_hi[LINE] <= 1'b0;
                a_lo[LINE] <= 1'b0;
                b_hi[LINE] <= 1'b0;
                b_lo[LINE] <= 1'b0;
            end else begin
                a_hi[LINE] <= stepping && dec_a;
                a_lo[LINE] <= stepping && !dec_a;
                b_hi[LINE] <= stepping && dec_b;
                b_lo[LINE] <= stepping && !dec_b;
            end
        end
    end

    // RAW DATA
    // data_valid is a one-cycle pulse in cycle 13, and data_a and data_b hold until the next
    // conversion ends. data_a and data_b load at every edge of their own clock, which runs only at
    // the edge that captures decision 12.
    assign data_load = active && cycle == LAST;

    always_ff @(posedge gated_clock or negedge rst_n) begin
        if (!rst_n)
            data_valid <= 1'b0;
        else
            data_valid <= data_load;
    end

    sg13g2_lgcp_1 data_clock_gate (
        .GCLK (data_clock),
        .CLK  (gated_clock),
        .GATE (data_load)
    );

    always_ff @(posedge data_clock or negedge rst_n) begin
        if (!rst_n) begin
            data_a <= '0;
            data_b <= '0;
        end else begin
            data_a <= {a_hi, dec_a};
            data_b <= {b_hi, dec_b};
        end
    end

    // SCAN
    // A frame takes 24 cycles, longer than a conversion, so a conversion that ends while a
    // frame is still running is not scanned. Running continuously, every second one is. A frame
    // once started always completes, whatever en, test and test_scan do meanwhile.
    // The frame's registers are clocked only while it starts, shifts or clears its last bit.
    assign scan_start = active && cycle == LAST && scan_mode && scan_left == '0;
    assign scan_on    = scan_start || scan_left != '0 || scan_out;

    sg13g2_lgcp_1 scan_clock_gate (
        .GCLK (scan_clock),
        .CLK  (gated_clock),
        .GATE (scan_on)
    );

    always_ff @(posedge scan_clock or negedge rst_n) begin
        if (!rst_n) begin
            scan_shift <= '0;
            scan_left  <= '0;
            scan_out   <= 1'b0;
            scan_frame <= 1'b0;
        end else if (scan_start) begin
            scan_out   <= a_hi[10];
            scan_shift <= {a_hi[9:0], dec_a, b_hi, dec_b};
            scan_left  <= SCAN_BITS - 1;
            scan_frame <= 1'b1;
        end else begin
            scan_frame <= 1'b0;
            if (scan_left != '0) begin
                scan_out   <= scan_shift[SCAN_BITS-2];
                scan_shift <= {scan_shift[SCAN_BITS-3:0], 1'b0};
                scan_left  <= scan_left - 1'b1;
            end else begin
                scan_out <= 1'b0;
            end
        end
    end

    // CLOCK GATE
    // The clock runs while a conversion is active or due, a frame is shifting, or data_valid or
    // scan_frame has still to fall. A frame's last bit stays on scan_out after scan_left reaches
    // zero, so scan_out keeps the clock for the edge that clears it. en counts only together with
    // START, because en alone starts no conversion, and a clock enabled by en would run the
    // controller at 16 MHz between triggered conversions while en stays high. rst_n shuts the gate,
    // so that cmp_clk stays low in reset whatever en and START do. The steps, the raw data and the
    // frame have gates of their own below this one.
    assign clock_on = rst_n && (active || due || scan_left != '0 || scan_out || data_valid || scan_frame);

    sg13g2_lgcp_1 clock_gate (
        .GCLK (gated_clock),
        .CLK  (clk),
        .GATE (clock_on)
    );

    assign cmp_clk = gated_clock;

endmodule
