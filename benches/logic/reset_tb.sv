`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 20.0;
    localparam real GRID = 0.01;
    localparam int EDGES = 24;

    logic       tm;
    logic       tck = 1'b0;
    logic [5:0] code_pin = 6'd21;
    logic [5:0] code;
    logic       step;

    // a second copy sees tm low from power-up, with no edge on it
    logic       cold_tm = 1'b0;
    logic [5:0] cold_code;
    logic       cold_step;

    bit armed = 1'b0;
    int unknowns = 0;
    int mismatches = 0;
    int trials = 0;
    int seed = 11;

    sequencer dut (.tm, .tck, .pd(1'b0), .code_pin, .code, .step);
    sequencer cold (.tm(cold_tm), .tck, .pd(1'b0), .code_pin, .code(cold_code), .step(cold_step));

    // unknown outputs, on every change and on a fine grid
    task automatic look(string where);
        if ((^{cold_code, cold_step}) === 1'bx) begin
            unknowns++;
            $display("UNKNOWN %0.3f ns %s: cold code %b step %b", $realtime, where, cold_code, cold_step);
        end
        if (armed && (^{code, step}) === 1'bx) begin
            unknowns++;
            $display("UNKNOWN %0.3f ns %s: code %b step %b", $realtime, where, code, step);
        end
    endtask

    // a change is looked at 1 ps later, so that the order of events within
    // one time step is not counted as an unknown
    always @(code, step, cold_code, cold_step) #0.001 look("change");

    initial begin
        #0.001;
        forever begin
            look("grid");
            #(GRID);
        end
    end

    task automatic half_periods(int count);
        repeat (count) #(PERIOD / 2) tck = ~tck;
    endtask

    // tm is released near rising edge 1. The first toggle is due on edge 3
    // for a release before it, on edge 4 for one after it, and on either for
    // a tie.
    task automatic trial(string label, real offset, bit tie_tm_first);
        int first;
        int lowest;
        int highest;

        trials++;
        tm = 1'b1;
        half_periods(2 * ($urandom(seed) % 40 + 5));
        #(PERIOD / 4) tm = 1'b0;
        code_pin = 6'($random(seed));
        #(PERIOD / 4) tck = 1'b1;
        #(PERIOD / 2) tck = 1'b0;

        if (offset < 0) begin
            #(PERIOD / 2 + offset) tm = 1'b1;
            #(-offset) tck = 1'b1;
        end else if (offset > 0) begin
            #(PERIOD / 2) tck = 1'b1;
            #(offset) tm = 1'b1;
        end else if (tie_tm_first) begin
            #(PERIOD / 2) tm = 1'b1;
            tck = 1'b1;
        end else begin
            // the flops take this edge before tm rises in the same time step
            #(PERIOD / 2) tck = 1'b1;
            #0 tm = 1'b1;
        end
        lowest = (offset > 0) ? 4 : 3;
        highest = (offset < 0) ? 3 : 4;

        first = 0;
        for (int edge_index = 1; edge_index <= EDGES; edge_index++) begin
            int active;
            if (edge_index > 1) begin
                #(PERIOD / 2) tck = 1'b0;
                code_pin = 6'($random(seed));
                #(PERIOD / 2) tck = 1'b1;
            end
            #(PERIOD / 4);
            if (first == 0 && step === 1'b1) first = edge_index;
            active = first ? edge_index - first + 1 : 0;
            if (step !== 1'(active % 2) || code !== 6'(active / 4)) begin
                mismatches++;
                $display("MISMATCH %s edge %0d: code %0d step %b, expected code %0d step %b",
                         label, edge_index, code, step, active / 4, active % 2);
            end
        end
        #(PERIOD / 4) tck = 1'b0;

        $display("%s: first step toggle on edge %0d, allowed %0d to %0d", label, first, lowest, highest);
        if (first < lowest || first > highest) mismatches++;
    endtask

    initial begin
        #3 tm = 1'b0;
        armed = 1'b1;
        half_periods(6);

        trial("release 5 ns before", -5.0, 0);
        trial("release 200 ps before", -0.2, 0);
        trial("release 50 ps before", -0.05, 0);
        trial("release 1 ps before", -0.001, 0);
        trial("release on the edge, tm first", 0.0, 1);
        trial("release on the edge, tck first", 0.0, 0);
        trial("release 1 ps after", 0.001, 0);
        trial("release 50 ps after", 0.05, 0);
        trial("release 200 ps after", 0.2, 0);
        trial("release 5 ns after", 5.0, 0);

        $display("reset_tb: trials = %0d unknowns = %0d mismatches = %0d", trials, unknowns, mismatches);
        $finish;
    end

endmodule
