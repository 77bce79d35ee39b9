`timescale 1ns / 1ps

module decoder (
    input  logic code5, code4, code3, code2, code1, code0,
    input  logic pd,
    output logic i_ph, i_nh,
    output logic i_p0, i_n0, i_d0, i_p1, i_n1, i_d1, i_p2, i_n2, i_d2, i_p3, i_n3, i_d3,
    output logic q_ph, q_nh,
    output logic q_p0, q_n0, q_d0, q_p1, q_n1, q_d1, q_p2, q_n2, q_d2, q_p3, q_n3, q_d3,
    output logic fold2_n, fold1_n, fold0_n
);

    logic       on;
    logic [3:0] magnitude;
    logic [3:0] code_i;
    logic [3:0] code_q;
    logic       sign_i;
    logic       sign_q;

    assign on = ~pd;
    assign magnitude = {code3, code2, code1, code0};

    // the Q code is 15 - cI, the complement of each bit
    assign code_i = magnitude ^ {4{code4}};
    assign code_q = ~code_i;
    assign sign_i = code5;
    assign sign_q = code5 ^ code4;

    // the half unit is steered by the sign alone and never dumped
    assign i_ph = on & ~sign_i;
    assign i_nh = on & sign_i;
    assign q_ph = on & ~sign_q;
    assign q_nh = on & sign_q;

    // a dump control also selects the other DAC's weighting branch of its bit
    assign {i_p3, i_p2, i_p1, i_p0} = {4{i_ph}} & code_i;
    assign {i_n3, i_n2, i_n1, i_n0} = {4{i_nh}} & code_i;
    assign {i_d3, i_d2, i_d1, i_d0} = {4{on}} & ~code_i;

    assign {q_p3, q_p2, q_p1, q_p0} = {4{q_ph}} & code_q;
    assign {q_n3, q_n2, q_n1, q_n0} = {4{q_nh}} & code_q;
    assign {q_d3, q_d2, q_d1, q_d0} = {4{on}} & ~code_q;

    // the common-mode complement folds the magnitude about its midpoint
    assign {fold2_n, fold1_n, fold0_n} = {3{on}} & (magnitude[2:0] ^ {3{code3}});

endmodule
