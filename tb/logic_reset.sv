// SAR logic reset test

`timescale 1ns / 1ps

module logic_reset;

    localparam real PERIOD = 1000.0 / 60.0;
    localparam real DECISION_DELAY = 2.0;

    // Check 4 ns after reset moves, because the routed netlist takes 2.7 ns from
    // rst_n to its outputs at the slow Liberty corner and a unit delay per flip-flop
    // in simulation
    localparam real SETTLE = 4.0;
    localparam int  HOLD_CYCLES = 2;
    localparam int  IDLE_CYCLES = 6;

    // Idle, TRACK0 to TRACK3, then C7 to C0
    localparam int  STATES = 13;
    localparam int  TRACK_STATES = 5;

    localparam logic [7:0] TRACK_WORD = 8'b0111_1111;

    // Outputs in idle after a reset, packed as in outputs below
    localparam logic [20:0] IDLE_OUTPUTS = {1'b1, TRACK_WORD, 1'b0, 1'b1, 1'b0, 8'd0, 1'b0};

    // Every input starts unknown
    logic       clk;
    logic       rst_n;
    logic       start;
    logic       comp;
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

    logic [20:0] outputs;
    logic [7:0]  pattern = 8'd0;
    bit          running = 1'b0;
    int          unknown = 0;
    int          checked = 0;

    assign outputs = {track, dac, comp_en, ref_rst, ref_set, dout, valid};

    always begin
        wait (running);
        #(PERIOD / 2.0) clk = 1'b1;
        #(PERIOD / 2.0) clk = 1'b0;
    end

    function automatic string output_name(int index);
        if (index == 20) return "track";
        if (index >= 12) return $sformatf("dac[%0d]", index - 12);
        if (index == 11) return "comp_en";
        if (index == 10) return "ref_rst";
        if (index == 9)  return "ref_set";
        if (index >= 1)  return $sformatf("dout[%0d]", index - 1);
        return "valid";
    endfunction

    function automatic string state_name(int state);
        if (state == 0)
            return "idle";
        if (state < TRACK_STATES)
            return $sformatf("TRACK%0d", state - 1);
        return $sformatf("C%0d", STATES - 1 - state);
    endfunction

    // Outputs in a state of a frame that follows a conversion of the pattern
    function automatic logic [20:0] frame_outputs(int state, logic [7:0] code);
        logic [7:0] word;
        int         bit_index;
        if (state < TRACK_STATES)
            return {1'b1, TRACK_WORD, 1'b0, state <= 1, state >= 3, code, state == 1};
        bit_index = STATES - 1 - state;
        word = (code & (8'hFF << (bit_index + 1))) | (TRACK_WORD >> (7 - bit_index));
        return {1'b0, word, 1'b1, 1'b0, 1'b1, code, 1'b0};
    endfunction

    // Compare every output bit and count the unknown or wrong ones
    task automatic check(string where, logic [20:0] wanted);
        for (int index = 20; index >= 0; index--) begin
            checked++;
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                unknown++;
                $display("failure: %s: %s is %b", where, output_name(index), outputs[index]);
            end else if (outputs[index] !== wanted[index]) begin
                unknown++;
                $display("failure: %s: %s is %b, expected %b", where, output_name(index),
                         outputs[index], wanted[index]);
            end
        end
    endtask

    // Decide each trial bit from the pattern, in the low half of clk. The
    // comparator's output is unknown whenever it is off.
    always @(negedge clk) begin
        int bit_index;
        #(DECISION_DELAY);
        comp = 1'bx;
        if (comp_en === 1'b1 && rst_n === 1'b1 && !$isunknown(dac)) begin
            bit_index = 0;
            while (bit_index < 7 && dac[bit_index])
                bit_index++;
            comp = pattern[bit_index];
        end
    end

    // Hold reset, release it in the low half of clk and watch the idle outputs
    task automatic after_reset(string label);
        #(SETTLE);
        check($sformatf("%s, reset asserted", label), IDLE_OUTPUTS);
        for (int cycle = 1; cycle <= HOLD_CYCLES; cycle++) begin
            @(posedge clk);
            #(PERIOD / 4.0);
            check($sformatf("%s, reset held, cycle %0d high", label, cycle), IDLE_OUTPUTS);
            #(PERIOD / 2.0);
            check($sformatf("%s, reset held, cycle %0d low", label, cycle), IDLE_OUTPUTS);
        end

        @(posedge clk);
        #(0.6 * PERIOD) rst_n = 1'b1;
        #(SETTLE);
        check($sformatf("%s, reset released", label), IDLE_OUTPUTS);
        for (int cycle = 1; cycle <= IDLE_CYCLES; cycle++) begin
            @(posedge clk);
            #(PERIOD / 4.0);
            check($sformatf("%s, idle cycle %0d high", label, cycle), IDLE_OUTPUTS);
            #(PERIOD / 2.0);
            check($sformatf("%s, idle cycle %0d low", label, cycle), IDLE_OUTPUTS);
        end
    endtask

    // Convert the pattern, reach the state in the next frame (or in idle
    // after the conversion) and reset there, part of the way into the cycle
    task automatic reset_in(int state, real fraction, int number);
        string label;
        int    edges;
        label = $sformatf("reset in %s at %.2f of the cycle", state_name(state), fraction);
        pattern = 8'h96 ^ number[7:0];

        @(negedge clk);
        start = 1'b1;
        if (state == 0) begin
            repeat (6) @(negedge clk);
            start = 1'b0;
            edges = 9;
        end else begin
            edges = 12 + state;
        end
        repeat (edges) @(posedge clk);

        // Count a state that was not reached as well, because the reset
        // would then land somewhere else
        #(PERIOD / 4.0);
        check($sformatf("%s, before reset", label), frame_outputs(state, pattern));
        #((fraction - 0.25) * PERIOD);
        rst_n = 1'b0;
        start = 1'b0;
        after_reset(label);
        $display("logic_reset: %s, %0d unknown or wrong output bits so far", label, unknown);
    endtask

    initial begin
        $display("logic_reset: %0d states, each reset in the high and the low half of clk", STATES);

        // Assert reset at power-up, before any clock, with the inputs unknown
        #2.0 rst_n = 1'b0;
        #(SETTLE) check("power-up, inputs unknown", IDLE_OUTPUTS);
        #1.0 clk = 1'b0;
        start = 1'b0;
        #1.0 check("power-up, clock stopped", IDLE_OUTPUTS);
        running = 1'b1;
        after_reset("power-up");
        $display("logic_reset: power-up, %0d unknown or wrong output bits so far", unknown);

        // Reset in the middle of every state
        for (int state = 0; state < STATES; state++) begin
            reset_in(state, 0.3, 2 * state);
            reset_in(state, 0.8, 2 * state + 1);
        end

        $display("logic_reset summary: %0d unknown output bits in %0d checked", unknown, checked);
        $display("end of logic_reset");
        $finish;
    end

endmodule
