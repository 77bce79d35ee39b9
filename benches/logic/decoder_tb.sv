`timescale 1ns / 1ps

// each line of the vector file is code5..code0, tm, pd and then the 31 expected
// outputs in the decoder's port order
module decoder_tb;

    localparam int VECTORS = 256;
    localparam int OUTPUTS = 31;

    logic [8 + OUTPUTS - 1:0] vectors [VECTORS];
    logic code5, code4, code3, code2, code1, code0, tm, pd;
    logic [OUTPUTS - 1:0] levels;
    logic [OUTPUTS - 1:0] expected;

    int checks = 0;
    int failures = 0;
    string path;

    decoder dut (
        .code5, .code4, .code3, .code2, .code1, .code0, .pd,
        .i_ph(levels[30]), .i_nh(levels[29]),
        .i_p0(levels[28]), .i_n0(levels[27]), .i_d0(levels[26]),
        .i_p1(levels[25]), .i_n1(levels[24]), .i_d1(levels[23]),
        .i_p2(levels[22]), .i_n2(levels[21]), .i_d2(levels[20]),
        .i_p3(levels[19]), .i_n3(levels[18]), .i_d3(levels[17]),
        .q_ph(levels[16]), .q_nh(levels[15]),
        .q_p0(levels[14]), .q_n0(levels[13]), .q_d0(levels[12]),
        .q_p1(levels[11]), .q_n1(levels[10]), .q_d1(levels[9]),
        .q_p2(levels[8]), .q_n2(levels[7]), .q_d2(levels[6]),
        .q_p3(levels[5]), .q_n3(levels[4]), .q_d3(levels[3]),
        .fold2_n(levels[2]), .fold1_n(levels[1]), .fold0_n(levels[0])
    );

    initial begin
        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "decoder_tb: no +vectors=FILE");
        $readmemb(path, vectors);
        for (int index = 0; index < VECTORS; index++) begin
            if ($isunknown(vectors[index]))
                $fatal(1, "decoder_tb: vector %0d of %s is unreadable", index, path);
            {code5, code4, code3, code2, code1, code0, tm, pd, expected} = vectors[index];
            #10;
            checks++;
            if (levels !== expected) begin
                failures++;
                $display("FAIL code %0d tm %b pd %b: %b, expected %b",
                         {code5, code4, code3, code2, code1, code0}, tm, pd, levels, expected);
            end
        end
        $display("decoder_tb: checks = %0d failures = %0d", checks, failures);
        $finish;
    end

endmodule
