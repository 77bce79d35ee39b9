`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 20.0;
    localparam int CLEAR_EDGES = 2;

    logic       tm = 1'b0;
    logic       tck = 1'b0;
    logic       pd = 1'b0;
    logic [5:0] code_pin = 6'd0;
    logic [5:0] code;
    logic       step;

    int rises = 0;
    int checks = 0;
    int failures = 0;
    int seed = 7;

    sequencer dut (.tm, .tck, .pd, .code_pin, .code, .step);

    // reference model, counted from the rise of tm or the fall of pd
    function automatic bit testing();
        return tm && !pd;
    endfunction

    function automatic int active_edges();
        return (testing() && rises > CLEAR_EDGES) ? rises - CLEAR_EDGES : 0;
    endfunction

    task automatic check(string label);
        logic [5:0] want_code;
        logic       want_step;
        want_code = testing() ? 6'((active_edges() / 4) % 64) : code_pin;
        want_step = active_edges() % 2;
        checks++;
        if (code !== want_code || step !== want_step) begin
            failures++;
            $display("FAIL %0.3f ns %s: code %0d step %b, expected code %0d step %b",
                     $realtime, label, code, step, want_code, want_step);
        end
    endtask

    task automatic tick(string label);
        #(PERIOD / 2) tck = 1'b1;
        if (testing()) rises++;
        #(PERIOD / 4) check(label);
        #(PERIOD / 4) tck = 1'b0;
    endtask

    // code pins move between edges and must be ignored in test mode
    task automatic tick_scrambled(string label);
        #(PERIOD / 4) code_pin = 6'($random(seed));
        #0.001 check({label, " pins"});
        tick(label);
    endtask

    task automatic start_test(string label, bit from_power_down);
        int first;
        if (from_power_down) #(PERIOD / 4) pd = 1'b0;
        else #(PERIOD / 4) tm = 1'b1;
        rises = 0;
        #0.001 check({label, " rise"});
        first = 0;
        for (int edge_index = 1; edge_index <= 4 && first == 0; edge_index++) begin
            tick(label);
            if (step) first = edge_index;
        end
        $display("%s: first step toggle on rising tck edge %0d after the release", label, first);
        if (first != CLEAR_EDGES + 1) begin
            failures++;
            $display("FAIL %s: first toggle on edge %0d, expected %0d", label, first, CLEAR_EDGES + 1);
        end
    endtask

    initial begin
        // pass-through
        for (int value = 0; value < 64; value++) begin
            #1 code_pin = 6'(value);
            #0.001 check("pass-through");
        end
        repeat (4) tick_scrambled("tm low");

        // first walk, through the wrap
        start_test("first walk", 0);
        while (rises < CLEAR_EDGES + 64 * 4 + 12) tick_scrambled("first walk");

        // asynchronous clear mid-walk, with tck still high
        while (active_edges() / 4 % 64 != 37) tick_scrambled("to drop");
        #(PERIOD / 2) tck = 1'b1;
        rises++;
        #(PERIOD / 8) tm = 1'b0;
        #0.001 check("tm dropped");
        #(PERIOD / 8) code_pin = 6'd45;
        #0.001 check("tm dropped pins");
        #(PERIOD / 4) tck = 1'b0;
        repeat (3) tick_scrambled("tm low again");

        // second walk
        start_test("second walk", 0);
        while (rises < CLEAR_EDGES + 64 * 4 + 4) tick_scrambled("second walk");

        // power-down mid-walk with tm high, which clears as tm low does
        while (active_edges() / 4 % 64 != 21) tick_scrambled("to power-down");
        #(PERIOD / 2) tck = 1'b1;
        rises++;
        #(PERIOD / 8) pd = 1'b1;
        #0.001 check("power-down");
        #(PERIOD / 8) code_pin = 6'd19;
        #0.001 check("power-down pins");
        #(PERIOD / 4) tck = 1'b0;
        repeat (3) tick_scrambled("power-down");

        // the walk restarts from code 0 after the release
        start_test("after power-down", 1);
        while (rises < CLEAR_EDGES + 4 * 6) tick_scrambled("after power-down");

        $display("sequencer_tb: checks = %0d failures = %0d", checks, failures);
        $finish;
    end

endmodule
