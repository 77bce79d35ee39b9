`timescale 1ns / 1ps

module sequencer (
    input  logic       tm,
    input  logic       tck,
    input  logic       pd,
    input  logic [5:0] code_pin,
    output logic [5:0] code,
    output logic       step
);

    logic       release_meta;
    logic       release_sync;
    logic       step_state;
    logic [1:0] edge_count;
    logic [5:0] test_code;
    logic       test;

    // a power-down loses the divider's state, so it ends a test as tm low does
    assign test = tm & ~pd;

    // tm low clears everything at once; its rise is only seen through two tck
    // flops, so the step flop and the code counter leave the clear on one edge
    always_ff @(posedge tck or negedge test) begin
        if (!test) begin
            release_meta <= 1'b0;
            release_sync <= 1'b0;
        end else begin
            release_meta <= 1'b1;
            release_sync <= release_meta;
        end
    end

    // one quadrature state per rising tck, one code per four. The state is
    // also held clear until the release arrives, because a simulation that
    // starts with tm already low sees no falling edge to clear it.
    always_ff @(posedge tck or negedge test) begin
        if (!test) begin
            step_state <= 1'b0;
            edge_count <= 2'd0;
            test_code  <= 6'd0;
        end else if (release_sync) begin
            step_state <= ~step_state;
            edge_count <= edge_count + 2'd1;
            if (edge_count == 2'd3)
                test_code <= test_code + 6'd1;
        end else begin
            step_state <= 1'b0;
            edge_count <= 2'd0;
            test_code  <= 6'd0;
        end
    end

    assign step = test & step_state;
    assign code = test ? test_code : code_pin;

endmodule
