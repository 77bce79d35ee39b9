`timescale 1ns / 1ps

// the routed netlist against the RTL, which the bench copies in as decoder_rtl
`define DECODER_PORTS(levels) \
    .code5, .code4, .code3, .code2, .code1, .code0, .pd, \
    .i_ph(levels[30]), .i_nh(levels[29]), \
    .i_p0(levels[28]), .i_n0(levels[27]), .i_d0(levels[26]), \
    .i_p1(levels[25]), .i_n1(levels[24]), .i_d1(levels[23]), \
    .i_p2(levels[22]), .i_n2(levels[21]), .i_d2(levels[20]), \
    .i_p3(levels[19]), .i_n3(levels[18]), .i_d3(levels[17]), \
    .q_ph(levels[16]), .q_nh(levels[15]), \
    .q_p0(levels[14]), .q_n0(levels[13]), .q_d0(levels[12]), \
    .q_p1(levels[11]), .q_n1(levels[10]), .q_d1(levels[9]), \
    .q_p2(levels[8]), .q_n2(levels[7]), .q_d2(levels[6]), \
    .q_p3(levels[5]), .q_n3(levels[4]), .q_d3(levels[3]), \
    .fold2_n(levels[2]), .fold1_n(levels[1]), .fold0_n(levels[0])

module decoder_netlist_tb;

    logic code5, code4, code3, code2, code1, code0, pd;
    logic [30:0] routed;
    logic [30:0] reference;

    int checks = 0;
    int failures = 0;

    decoder dut (`DECODER_PORTS(routed));
    decoder_rtl model (`DECODER_PORTS(reference));

    // tm is no port of the decoder, so every code is applied with pd low and high
    initial begin
        for (int power_down = 0; power_down < 2; power_down++)
            for (int code = 0; code < 64; code++) begin
                {code5, code4, code3, code2, code1, code0} = 6'(code);
                pd = power_down[0];
                #10;
                checks++;
                if ($isunknown(routed) || routed !== reference) begin
                    failures++;
                    $display("FAIL code %0d pd %b: %b, RTL %b", code, pd, routed, reference);
                end
            end
        $display("decoder_netlist_tb: checks = %0d failures = %0d", checks, failures);
        $finish;
    end

endmodule
