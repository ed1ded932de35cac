// SAR logic conversion bench

`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD = 1000.0 / 60.0;
    localparam real VREFN = 0.3;
    localparam real LSB = 1.0 / 256.0;
    localparam real MIDSCALE = VREFN + 128.0 * LSB;

    // Inputs sit this far inside a code's edges
    localparam real EDGE_MARGIN = 0.001 * LSB;

    // Comparator decision, after the falling edge of clk
    localparam real DECISION_DELAY = 2.0;

    // Checks well after the rising edge, ahead of the falling one
    localparam real CHECK_DELAY = 1.0;

    localparam int FRAME_CYCLES = 12;
    localparam int TRACK_CYCLES = 4;

    // Frames a burst runs back to back, and the idle cycles after it, the
    // first burst in the lowest byte
    localparam int BURSTS = 12;
    localparam logic [8*BURSTS-1:0] BURST_FRAMES = {8'd89, 8'd34, 8'd1, 8'd13, 8'd55, 8'd5,
                                                 8'd21, 8'd1, 8'd8, 8'd2, 8'd3, 8'd1};
    localparam logic [8*BURSTS-1:0] GAP_CYCLES = {8'd7, 8'd5, 8'd2, 8'd12, 8'd1, 8'd13,
                                               8'd9, 8'd6, 8'd4, 8'd3, 8'd2, 8'd1};

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       comp = 1'b0;
    logic       track;
    logic [7:0] dac;
    logic       comp_en;
    logic       ref_rst;
    logic       ref_set;
    logic [7:0] dout;
    logic       valid;

    sar_logic dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .comp    (comp),
        .track   (track),
        .dac     (dac),
        .comp_en (comp_en),
        .ref_rst (ref_rst),
        .ref_set (ref_set),
        .dout    (dout),
        .valid   (valid)
    );

    real inputs [$];
    int  expected [$];
    real held [$];
    real vin;
    real vin_held;
    int  next_input = 0;
    int  conversions = 0;
    int  failures = 0;
    int  frames_started = 0;
    int  age = -1;
    int  cycle = 0;
    int  seed = 7;
    logic [7:0] delivered = 8'd0;
    bit  checking = 1'b0;
    event frame_ended;

    always #(PERIOD / 2.0) clk = ~clk;

    function automatic int ideal_code(real level);
        real code;
        code = $floor((level - VREFN) / LSB);
        if (code < 0.0)
            return 0;
        if (code > 255.0)
            return 255;
        return int'(code);
    endfunction

    // Compare the top plate with mid-scale. A set bit pulls the top plate
    // down by its weight from the tracking word 0111_1111, so the trial code
    // is dac + 1 and comp = 1 keeps the bit.
    function automatic logic decide(real level, logic [7:0] word);
        real top;
        if ($isunknown(word))
            return 1'bx;
        top = level - (real'(word) - 127.0) * LSB;
        return top >= MIDSCALE;
    endfunction

    task automatic fail(string message);
        failures++;
        $display("failure: cycle %0d, %s", cycle, message);
    endtask

    function automatic string phase_name();
        if (age >= 0)
            return $sformatf("frame cycle %0d", age);
        return "idle";
    endfunction

    task automatic expect_bit(string name, logic actual, logic wanted);
        if (actual !== wanted)
            fail($sformatf("%s is %b, expected %b (%s)", name, actual, wanted, phase_name()));
    endtask

    // Plan the inputs: every code's lower edge, centre and upper edge, in a
    // scrambled code order, with inputs outside the span at both ends
    initial begin
        int code;
        inputs.push_back(VREFN - 0.3);
        inputs.push_back(VREFN + 256.0 * LSB + 0.5);
        for (int index = 0; index < 256; index++) begin
            code = (index * 167) % 256;
            inputs.push_back(VREFN + code * LSB + EDGE_MARGIN);
            inputs.push_back(VREFN + (code + 0.5) * LSB);
            inputs.push_back(VREFN + (code + 1) * LSB - EDGE_MARGIN);
        end
        inputs.push_back(VREFN - EDGE_MARGIN);
        inputs.push_back(VREFN + 256.0 * LSB + EDGE_MARGIN);
        vin = inputs[0];
    end

    // Sample the input as the switch opens
    always @(negedge track) begin
        if (next_input >= inputs.size()) begin
            fail("a frame sampled beyond the planned inputs");
        end else begin
            vin_held = vin;
            held.push_back(vin);
            expected.push_back(ideal_code(vin));
            next_input++;
            if (next_input < inputs.size())
                vin = inputs[next_input];
        end
    end

    // Decide in the low half of clk, never at the rising edge. The
    // comparator's output is left at a pseudo-random level while it is off.
    always @(negedge clk) begin
        #(DECISION_DELAY);
        if (comp_en === 1'b1)
            comp = decide(vin_held, dac);
        else
            comp = $random(seed);
    end

    // Follow the frame from start and check the controls every cycle
    always @(posedge clk) begin
        logic start_seen;
        logic strobe;
        real  level;
        int   code;

        start_seen = start;
        #(CHECK_DELAY);
        if (checking) begin
            cycle++;

            // Advance the frame, which starts at the first edge that sees start
            // in idle or at the edge that ends the previous frame
            strobe = 1'b0;
            if (age >= 0)
                age++;
            if (age == FRAME_CYCLES) begin
                strobe = 1'b1;
                age = -1;
            end
            if (age < 0 && start_seen) begin
                age = 0;
                frames_started++;
            end

            expect_bit("track", track, age < TRACK_CYCLES);
            expect_bit("comp_en", comp_en, age >= TRACK_CYCLES);
            expect_bit("ref_rst", ref_rst, age <= 0);
            expect_bit("ref_set", ref_set, age >= 2);
            expect_bit("valid", valid, strobe);

            // Check the code at every strobe
            if (valid === 1'b1) begin
                if (expected.size() == 0) begin
                    fail("valid with no conversion pending");
                end else begin
                    level = held.pop_front();
                    code = expected.pop_front();
                    conversions++;
                    if (dout !== code[7:0])
                        fail($sformatf("vin %.6f V gave dout %0d (%b), expected %0d",
                                       level, dout, dout, code));
                    if (conversions % 128 == 0)
                        $display("logic_bench: %0d of %0d inputs converted", conversions, inputs.size());
                end
                delivered = dout;

            // Hold the last delivered code in every other cycle, through the
            // decisions and the sampling edge as well
            end else if (dout !== delivered) begin
                fail($sformatf("dout is %b, expected the last delivered code %b (%s)", dout, delivered,
                               phase_name()));
            end

            if (strobe)
                -> frame_ended;
        end
    end

    // Run the bursts
    initial begin
        int remaining;
        int frames;
        int burst;

        $display("logic_bench: %0d inputs, clock period %.3f ns", inputs.size(), PERIOD);

        // Reset, released in the low half of clk
        repeat (2) @(negedge clk);
        #(PERIOD / 4.0) rst_n = 1'b1;
        @(posedge clk);
        checking = 1'b1;

        remaining = inputs.size();
        burst = 0;
        while (remaining > 0) begin
            frames = BURST_FRAMES[8 * (burst % BURSTS) +: 8];
            if (frames > remaining)
                frames = remaining;
            remaining -= frames;

            // Raise start, then drop it somewhere in the burst's last frame
            @(negedge clk);
            start = 1'b1;
            wait (frames_started == inputs.size() - remaining);
            repeat (1 + burst % FRAME_CYCLES) @(negedge clk);
            start = 1'b0;

            // Leave the converter idle for a while
            @(frame_ended);
            repeat (GAP_CYCLES[8 * (burst % BURSTS) +: 8] - 1) @(negedge clk);
            burst++;
        end
        repeat (FRAME_CYCLES) @(posedge clk);
        #(PERIOD / 2.0);

        // Count the inputs that never came out
        while (held.size() > 0)
            fail($sformatf("vin %.6f V sampled but never converted", held.pop_front()));
        for (int index = next_input; index < inputs.size(); index++)
            fail($sformatf("vin %.6f V never sampled", inputs[index]));

        $display("logic_bench: %0d bursts, %0d frames started, %0d cycles checked", burst, frames_started, cycle);
        $display("logic_bench summary: %0d failures in %0d conversions", failures, conversions);
        $display("end of logic_bench");
        $finish;
    end

endmodule
