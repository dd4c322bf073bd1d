// Self-checking testbench of adc_ctrl against a cycle model and a behavioural SAR.
`timescale 1ns / 1ps

module tb_adc_ctrl;

    localparam real PERIOD = 62.5;
    localparam real DELTA = 32.0;
    localparam real OFFSET_A = -2.1; // comparator offsets in LSB, unequal so that the branches
    localparam real OFFSET_B = 5.3;  // decide differently even with delta off
    localparam int MIN_CONVERSIONS = 200;
    localparam int MIN_FRAMES = 20;
    localparam int MIN_DISTURBED = 200; // frames and conversions with a pin changing while they run
    localparam int SHOWN = 20; // mismatches printed in full
    localparam int STRETCH = 160; // cycles of a triggered case
    localparam int MIN_TRIGGERED_FRAMES = 100;

    // DUT
    logic        clk = 1'b0;
    logic        rst_n = 1'bx; // asserted after time 0, so that the flip-flops see its edge
    logic        en = 1'b0;
    logic        start = 1'b1;
    logic        test = 1'b0;
    logic        test_scan = 1'b0;
    logic        dec_a = 1'b0;
    logic        dec_b = 1'b0;
    logic        sample, cmp_en, pd, cmp_clk, delta_a, data_valid, scan_out, scan_frame;
    logic [10:0] a_hi, a_lo, b_hi, b_lo;
    logic [11:0] data_a, data_b;

    adc_ctrl dut (.*);

    always #(PERIOD / 2) clk = !clk;

    int failures = 0;
    int conversions = 0;
    int frames = 0;
    integer seed = 1;

    function automatic int step_size(int step);
        case (step)
            1: return 272;
            2: return 144;
            3: return 72;
            4: return 40;
            5: return 22;
            6: return 12;
            7: return 6;
            8: return 4;
            9: return 2;
            default: return 1;
        endcase
    endfunction

    task automatic fail(string what);
        failures++;
        if (failures <= SHOWN)
            $display("%t: %s", $realtime, what);
    endtask

    // ANALOG SIDE
    // The DAC level of a branch is read from the control lines as they are, so a line that
    // switches the wrong step or at the wrong edge changes the decisions that follow.
    real input_now = 0.37; // changes every cycle
    real input_held = 0.0;

    function automatic real dac_level(logic [10:0] hi, logic [10:0] lo);
        real level = 0.0;
        for (int step = 1; step <= 11; step++) begin
            if (hi[11 - step]) level += step_size(step);
            if (lo[11 - step]) level -= step_size(step);
        end
        return level;
    endfunction

    always @(negedge sample) input_held = input_now;

    // The latch output is scrambled while the comparator is disabled, so that a capture in a
    // cycle without a decision shows up as a wrong code.
    always @(negedge clk) begin
        if (cmp_en) begin
            dec_a <= input_held + OFFSET_A + (delta_a ? DELTA : 0.0) > dac_level(a_hi, a_lo);
            dec_b <= input_held + OFFSET_B > dac_level(b_hi, b_lo);
        end else begin
            dec_a <= $random(seed);
            dec_b <= $random(seed);
        end
    end

    // REFERENCE MODEL
    int          position = -1; // cycle of the conversion frame, -1 while idle
    logic        model_sample = 0, model_cmp_en = 0, model_delta = 0;
    logic        model_delta_off = 0, model_scan_mode = 0; // taken at the sampling edge
    logic [10:0] model_a_hi = 0, model_a_lo = 0, model_b_hi = 0, model_b_lo = 0;
    logic [11:0] model_data_a = 0, model_data_b = 0;
    logic        model_valid = 0, model_scan_out = 0, model_scan_frame = 0;
    logic        model_pending = 0, model_start_seen = 0, model_pd = 1;
    logic        model_clock = 0; // the clock of the flip-flops rose at the last edge
    logic [11:0] bits_a, bits_b;
    real         model_input, level_a, level_b;
    logic        scan_queue[$];

    task automatic model_reset();
        position = -1;
        {model_sample, model_cmp_en, model_delta, model_valid, model_scan_out, model_scan_frame} = '0;
        {model_delta_off, model_scan_mode} = '0;
        {model_pending, model_start_seen} = '0;
        model_pd = 1;
        {model_a_hi, model_a_lo, model_b_hi, model_b_lo} = '0;
        {model_data_a, model_data_b} = '0;
        scan_queue.delete();
    endtask

    task automatic model_edge();
        int  was = position;
        bit  decision_a, decision_b;
        bit  scan_free = scan_queue.size() == 0;
        bit  due = en && (start || model_pending);

        // clock of the flip-flops
        model_clock = was != -1 || due || !scan_free || model_valid || model_scan_frame || model_scan_out;

        // frame position
        if (was == -1)
            position = due ? 13 : -1;
        else if (was < 12)
            position = was + 1;
        else if (was == 12 ? !due : !en)
            position = -1;
        else
            position = (was + 1) % 16;
        model_pd = position == -1;

        // START pulse kept for the next conversion
        if (was == -1 || was == 12 || position == -1)
            model_pending = 0;
        else if (start && !model_start_seen)
            model_pending = 1;
        model_start_seen = start;

        // decision of the cycle that ends
        model_valid = 0;
        if (was >= 1 && was <= 12) begin
            decision_a = model_input + OFFSET_A + (model_delta ? DELTA : 0.0) > level_a;
            decision_b = model_input + OFFSET_B > level_b;
            bits_a[12 - was] = decision_a;
            bits_b[12 - was] = decision_b;
            if (was <= 11) begin
                model_a_hi[11 - was] = decision_a;
                model_a_lo[11 - was] = !decision_a;
                model_b_hi[11 - was] = decision_b;
                model_b_lo[11 - was] = !decision_b;
                level_a += decision_a ? step_size(was) : -step_size(was);
                level_b += decision_b ? step_size(was) : -step_size(was);
            end else begin
                {model_a_hi, model_a_lo, model_b_hi, model_b_lo} = '0;
                model_data_a = bits_a;
                model_data_b = bits_b;
                model_valid = 1;
            end
        end

        // sampling and delta
        if (position == 0) begin
            model_input = input_now;
            level_a = 0.0;
            level_b = 0.0;
            model_delta_off = test && !test_scan;
            model_scan_mode = test && test_scan;
        end
        if (position == 1)
            model_delta = !model_delta_off;
        if (position < 1 || position > 12)
            model_delta = 0;
        model_sample = position >= 13;
        model_cmp_en = position >= 1 && position <= 12;

        // scan
        model_scan_frame = 0;
        if (scan_queue.size() != 0) begin
            model_scan_out = scan_queue.pop_front();
        end else begin
            model_scan_out = 0;
        end
        if (model_valid && model_scan_mode && scan_free) begin
            for (int bit_index = 11; bit_index >= 0; bit_index--)
                scan_queue.push_back(bits_a[bit_index]);
            for (int bit_index = 11; bit_index >= 0; bit_index--)
                scan_queue.push_back(bits_b[bit_index]);
            model_scan_out = scan_queue.pop_front();
            model_scan_frame = 1;
        end
    endtask

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            model_reset();
        else
            model_edge();
    end

    always @(posedge clk) if (!rst_n) model_clock = 0;

    // COMPARISON
    task automatic compare(string name, logic [11:0] got, logic [11:0] want);
        if (got !== want)
            fail($sformatf("%s is %b, model %b (frame cycle %0d)", name, got, want, position));
    endtask

    task automatic compare_all();
        compare("sample", sample, model_sample);
        compare("cmp_en", cmp_en, model_cmp_en);
        compare("pd", pd, model_pd);
        compare("delta_a", delta_a, model_delta);
        compare("a_hi", a_hi, model_a_hi);
        compare("a_lo", a_lo, model_a_lo);
        compare("b_hi", b_hi, model_b_hi);
        compare("b_lo", b_lo, model_b_lo);
        compare("data_a", data_a, model_data_a);
        compare("data_b", data_b, model_data_b);
        compare("data_valid", data_valid, model_valid);
        compare("scan_out", scan_out, model_scan_out);
        compare("scan_frame", scan_frame, model_scan_frame);
    endtask

    always @(negedge clk) compare_all();

    // GATED CLOCK
    // Edges of the flip-flops' clock and of cmp_clk since the last falling edge of clk, against the
    // model.
    int clock_edges = 0;
    int comparator_edges = 0;
    int all_clock_edges = 0;
    int all_comparator_edges = 0;

    always @(posedge dut.clock_gate.GCLK) begin
        clock_edges++;
        all_clock_edges++;
    end

    always @(posedge cmp_clk) begin
        comparator_edges++;
        all_comparator_edges++;
    end

    always @(negedge clk) begin
        if (clock_edges != model_clock)
            fail($sformatf("the flip-flops' clock rose %0d times in a cycle, model %0d (frame cycle %0d)",
                           clock_edges, model_clock, position));
        if (comparator_edges != clock_edges)
            fail($sformatf("cmp_clk rose %0d times in a cycle, the flip-flops' clock %0d", comparator_edges,
                           clock_edges));
        clock_edges = 0;
        comparator_edges = 0;
    end

    // RECONSTRUCTION
    // Every code must come back to its held input within one LSB, as a check of the whole loop
    // that does not depend on the model.
    function automatic real estimate(logic [11:0] code);
        real value = code[0] ? 0.5 : -0.5;
        for (int step = 1; step <= 11; step++)
            value += code[12 - step] ? step_size(step) : -step_size(step);
        return value;
    endfunction

    logic delta_seen = 0;
    real  error_a, error_b;
    always @(posedge clk) if (cmp_en) delta_seen <= delta_a;

    always @(posedge clk) begin
        if (data_valid) begin
            conversions++;
            error_a = estimate(data_a) - input_held - OFFSET_A - (delta_seen ? DELTA : 0.0);
            error_b = estimate(data_b) - input_held - OFFSET_B;
            if (error_a > 1.0 || error_a < -1.0)
                fail($sformatf("code A %b is %f for input %f", data_a, estimate(data_a), input_held));
            if (error_b > 1.0 || error_b < -1.0)
                fail($sformatf("code B %b is %f for input %f", data_b, estimate(data_b), input_held));
        end
        if (scan_frame)
            frames++;
    end

    // TESTER VIEW
    // Where the architecture is silent, a user can expect these rules, checked here from the ports
    // alone. A conversion takes its mode from test and test_scan at its sampling edge and keeps it,
    // for delta and for scanning alike. Once past that edge it always delivers its 12 decisions, and
    // only reset cuts it short. A conversion sampled in scan mode is scanned unless a frame is still
    // running when it ends. A frame runs all 24 bits whatever en, test and test_scan do meanwhile,
    // only reset drops it, and scan_out is low between frames. pd is low from the first tracking
    // cycle to the edge that captures decision 12 of the last conversion, and high otherwise.
    logic        sampled_delta_off = 0;
    logic        sampled_scan = 0;
    logic [2:0]  sampled_pins;
    int          since_sampling = -1; // cycles since the sampling edge, -1 if no conversion is due
    logic        conversion_disturbed = 0;
    logic [23:0] frame_bits;
    int          frame_bit = -1; // bit of the running frame shown now, -1 between frames
    logic [2:0]  frame_pins;
    logic        frame_disturbed = 0;
    int          frames_read = 0;
    int          disturbed_frames = 0;
    int          disturbed_conversions = 0;
    int          triggered_frames = 0;

    // sampling edge
    always @(negedge sample) begin
        if (rst_n === 1'b1) begin
            sampled_delta_off = test && !test_scan;
            sampled_scan = test && test_scan;
            sampled_pins = {en, test, test_scan};
            since_sampling = en ? 0 : -1;
            conversion_disturbed = 0;
        end
    end

    always @(negedge rst_n) begin
        since_sampling = -1;
        frame_bit = -1;
    end

    always @(negedge clk) begin
        if (rst_n === 1'b1) begin

            // delta
            if (delta_a !== (cmp_en && !sampled_delta_off))
                fail($sformatf("delta_a is %b with cmp_en %b, sampled with test %b test_scan %b",
                               delta_a, cmp_en, sampled_pins[1], sampled_pins[0]));

            // whole conversions only
            if (since_sampling >= 0) begin
                since_sampling++;
                if ({en, test, test_scan} != sampled_pins)
                    conversion_disturbed = 1;
            end
            if (cmp_en !== (since_sampling >= 2 && since_sampling <= 13))
                fail($sformatf("cmp_en is %b in cycle %0d of a conversion (-1 outside)", cmp_en,
                               since_sampling - 1));
            if (pd !== !(sample || since_sampling >= 1 && since_sampling <= 13))
                fail($sformatf("pd is %b with sample %b in cycle %0d of a conversion (-1 outside)", pd, sample,
                               since_sampling - 1));
            if (data_valid !== (since_sampling == 14))
                fail($sformatf("data_valid is %b in cycle %0d of a conversion (-1 outside)", data_valid,
                               since_sampling - 1));
            if (since_sampling == 14) begin
                if (conversion_disturbed)
                    disturbed_conversions++;
                since_sampling = -1;
            end

            // scan frames
            if (frame_bit >= 0 && frame_bit < 23) begin
                frame_bit++;
                if ({en, test, test_scan} != frame_pins)
                    frame_disturbed = 1;
                if (scan_frame)
                    fail($sformatf("scan_frame in bit %0d of a running frame", frame_bit + 1));
                if (scan_out !== frame_bits[23 - frame_bit])
                    fail($sformatf("bit %0d of the frame is %b, its conversion %b", frame_bit + 1, scan_out,
                                   frame_bits[23 - frame_bit]));
                if (frame_bit == 23) begin
                    frames_read++;
                    if (frame_disturbed)
                        disturbed_frames++;
                end
            end else if (scan_frame) begin
                if (!data_valid)
                    fail("scan_frame without a finished conversion");
                else if (!sampled_scan)
                    fail($sformatf("frame of a conversion sampled with test %b test_scan %b",
                                   sampled_pins[1], sampled_pins[0]));
                frame_bits = {data_a, data_b};
                frame_bit = 0;
                frame_pins = {en, test, test_scan};
                frame_disturbed = 0;
                if (scan_out !== frame_bits[23])
                    fail($sformatf("bit 1 of the frame is %b, its conversion %b", scan_out, frame_bits[23]));
            end else begin
                if (data_valid && sampled_scan)
                    fail("a conversion sampled in scan mode is not scanned, and no frame is running");
                if (scan_out !== 1'b0)
                    fail("scan_out is not low between frames");
            end
        end else if (pd !== 1'b1 || cmp_clk !== 1'b0) begin
            fail($sformatf("pd is %b and cmp_clk %b in reset", pd, cmp_clk));
        end
    end

    // STIMULUS
    task automatic cycles(int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic conversions_in_mode(int count, logic test_level, logic scan_level);
        test = test_level;
        test_scan = scan_level;
        en = 1;
        start = 1;
        cycles(16 * count);
    endtask

    task automatic flip(int pin);
        case (pin)
            0: en = !en;
            1: test = !test;
            2: test_scan = !test_scan;
            default: {test, test_scan} = ~{test, test_scan};
        endcase
    endtask

    // Once en has been low for 16 cycles the controller is idle whatever it was doing, so it must
    // track for three cycles and flag its first conversion 17 cycles after en rises.
    task automatic resume();
        en = 1;
        for (int count = 1; count <= 33; count++) begin
            cycles(1);
            if (count <= 4 && sample !== (count <= 3))
                fail($sformatf("sample is %b %0d cycles after en rose from idle", sample, count));
            if (data_valid !== (count == 17 || count == 33))
                fail($sformatf("data_valid is %b %0d cycles after en rose from idle", data_valid, count));
        end
    endtask

    // Change one pin (or test and test_scan together) a given number of cycles after a frame starts,
    // or after a conversion ends outside scan mode, and change it back after hold cycles.
    task automatic disturb(logic test_level, logic scan_level, int pin, int offset, int hold);
        int waited = 0;

        test = test_level;
        test_scan = scan_level;
        en = 1;
        do begin
            cycles(1);
            waited++;
        end while (!(test_level && scan_level ? scan_frame : data_valid) && waited < 64);
        if (waited == 64)
            fail("no frame or conversion end to start from");

        cycles(offset);
        flip(pin);
        cycles(hold);
        if (pin == 0 && hold >= 16)
            resume();
        else
            flip(pin);
    endtask

    // TRIGGERED CONVERSIONS
    typedef logic [STRETCH-1:0] cycle_set;

    function automatic cycle_set at(int count);
        return cycle_set'(1) << count;
    endfunction

    // Wait until the controller is idle with no frame left, START low.
    task automatic settle();
        int waited = 0;

        start = 0;
        do begin
            cycles(1);
            waited++;
        end while (!(pd && !data_valid && (frame_bit < 0 || frame_bit == 23) && !scan_out) && waited < 200);
        if (waited == 200)
            fail("the controller did not go idle");
        cycles(1);
    endtask

    // After the macro has gone idle, neither the flip-flops' clock nor cmp_clk may rise, whatever en
    // does while START stays low.
    task automatic quiet(int count);
        int clock_before = all_clock_edges;
        int comparator_before = all_comparator_edges;

        repeat (count) begin
            cycles(1);
            if (!pd || sample || data_valid)
                fail($sformatf("pd %b, sample %b, data_valid %b while idle", pd, sample, data_valid));
        end
        if (all_clock_edges != clock_before || all_comparator_edges != comparator_before)
            fail($sformatf("the flip-flops' clock rose %0d times and cmp_clk %0d times while idle with en %b",
                           all_clock_edges - clock_before, all_comparator_edges - comparator_before, en));
    endtask

    // From idle with en high, START is driven high in the cycles of starts, counted from 0, and
    // data_valid must be high exactly at the falling edges of valid, counted from the first.
    task automatic triggered(cycle_set starts, cycle_set valid);
        settle();
        for (int count = 0; count < STRETCH - 1; count++) begin
            start = starts[count];
            cycles(1);
            if (data_valid !== valid[count + 1])
                fail($sformatf("data_valid is %b %0d cycles into a triggered case, START %b", data_valid,
                               count + 1, starts));
        end
        settle();
        quiet(40);
    endtask

    task automatic triggered_cases();
        cycle_set starts;
        cycle_set valid;

        // one pulse
        triggered(at(0), at(17));

        // a second pulse 1 to 40 cycles after the first; two adjacent cycles are one pulse, and a
        // pulse up to the last cycle of the conversion gets the next one at once
        for (int gap = 1; gap <= 40; gap++)
            triggered(at(0) | at(gap),
                      gap == 1 ? at(17) : gap <= 16 ? at(17) | at(33) : at(17) | at(gap + 17));

        // back to back, each pulse on the last cycle of the conversion before
        starts = '0;
        valid = '0;
        for (int pulse = 0; pulse < 6; pulse++) begin
            starts |= at(16 * pulse);
            valid |= at(16 * pulse + 17);
        end
        triggered(starts, valid);

        // closer than a conversion: pulses that rise before a decision share the conversion after it
        triggered(at(0) | at(4) | at(9), at(17) | at(33));
        triggered(at(0) | at(4) | at(9) | at(20), at(17) | at(33) | at(49));
        triggered(at(0) | at(5) | at(16), at(17) | at(33));
        triggered(at(0) | at(15) | at(17), at(17) | at(33) | at(49));

        // START held for 5 cycles is one pulse, for 17 cycles it spans two decisions
        triggered(at(5) - 1, at(17));
        triggered(at(17) - 1, at(17) | at(33));
    endtask

    always @(negedge clk) begin
        case ($unsigned($random(seed)) % 8)
            0: input_now = 540.37;
            1: input_now = -540.37;
            2: input_now = ($signed($random(seed)) % 4000) / 100.0 + 0.003;
            default: input_now = ($signed($random(seed)) % 54000) / 100.0 + 0.003;
        endcase
    end

    initial begin
        $timeformat(-9, 2, " ns", 0);
        if ($test$plusargs("dump")) begin
            $dumpfile("tb_adc_ctrl.vcd");
            $dumpvars(0, tb_adc_ctrl);
        end

        // reset and idle
        #1 rst_n = 0;
        cycles(3);
        rst_n = 1;
        cycles(5);
        if (sample !== 0)
            fail("sample is not low while idle");

        // the three modes
        conversions_in_mode(60, 0, 0);
        conversions_in_mode(60, 1, 0);
        conversions_in_mode(60, 1, 1);
        conversions_in_mode(20, 0, 1);

        // en, test and test_scan changed in every cycle of a frame and of the conversion after it
        for (int mode = 0; mode < 3; mode++)
            for (int pin = 0; pin < 4; pin++)
                for (int offset = 0; offset < 32; offset++)
                    for (int hold = 1; hold <= 21; hold += 10)
                        disturb(mode >= 1, mode == 2, pin, offset, hold);

        // en toggling, mode changes at any cycle
        repeat (2000) begin
            @(negedge clk);
            if ($unsigned($random(seed)) % 20 == 0) en = !en;
            if ($unsigned($random(seed)) % 40 == 0) test = !test;
            if ($unsigned($random(seed)) % 40 == 0) test_scan = !test_scan;
        end

        // long idle, then three tracking cycles before the next sampling edge
        en = 0;
        test = 1;
        test_scan = 1;
        cycles(40);
        quiet(960);
        en = 1;
        cycles(1);
        repeat (3) begin
            if (sample !== 1)
                fail("sample not high in the tracking cycles after idle");
            cycles(1);
        end
        if (sample !== 0)
            fail("no sampling edge after three tracking cycles");
        cycles(16 * 20);

        // triggered conversions in the three modes
        start = 0;
        for (int mode = 0; mode < 3; mode++) begin
            test = mode >= 1;
            test_scan = mode == 2;
            triggered_cases();
        end

        // en falling in every cycle of a triggered conversion in scan mode and of its frame
        triggered_frames = frames_read;
        test = 1;
        test_scan = 1;
        for (int offset = 0; offset < 42; offset++) begin
            for (int hold = 1; hold <= 31; hold += 15) begin
                settle();
                start = 1;
                cycles(1);
                start = 0;
                cycles(offset);
                en = 0;
                cycles(hold);
                en = 1;
            end
        end

        // random START pulses, en and mode changes
        for (int rate = 4; rate <= 32; rate *= 2) begin
            repeat (1000) begin
                @(negedge clk);
                start = $unsigned($random(seed)) % rate == 0;
                if ($unsigned($random(seed)) % 60 == 0) en = !en;
                if ($unsigned($random(seed)) % 80 == 0) test = !test;
                if ($unsigned($random(seed)) % 80 == 0) test_scan = !test_scan;
            end
        end
        en = 1;
        test = 1;
        test_scan = 1;
        triggered(at(0) | at(30) | at(60), at(17) | at(47) | at(77));
        triggered_frames = frames_read - triggered_frames;

        // asynchronous reset in the middle of a conversion
        start = 1;
        cycles(5);
        #7.3 rst_n = 0;
        #1;
        if ({sample, cmp_en, delta_a, a_hi, a_lo, b_hi, b_lo, data_a, data_b, data_valid, scan_out, scan_frame} !== '0
            || pd !== 1)
            fail("outputs not cleared at once by reset");
        cycles(2);

        // START and en during reset start nothing
        repeat (4) begin
            start = !start;
            cycles(1);
        end
        start = 1;
        cycles(1);
        start = 0;
        #5 rst_n = 1;
        quiet(40);
        conversions_in_mode(20, 1, 1);

        if (conversions < MIN_CONVERSIONS)
            fail($sformatf("only %0d conversions checked", conversions));
        if (frames < MIN_FRAMES)
            fail($sformatf("only %0d scan frames checked", frames));
        if (triggered_frames < MIN_TRIGGERED_FRAMES)
            fail($sformatf("only %0d frames of triggered conversions read whole", triggered_frames));
        if (disturbed_frames < MIN_DISTURBED || disturbed_conversions < MIN_DISTURBED)
            fail($sformatf("only %0d frames and %0d conversions read with a pin changing", disturbed_frames,
                           disturbed_conversions));
        $display("conversions checked: %0d, scan frames: %0d, read whole: %0d", conversions, frames, frames_read);
        $display("read with a pin changing: %0d frames, %0d conversions", disturbed_frames, disturbed_conversions);
        $display("frames of triggered conversions read whole: %0d", triggered_frames);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
