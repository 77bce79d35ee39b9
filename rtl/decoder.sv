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

    (* keep *) logic on;
    logic [3:0] magnitude;
    (* keep *) logic [3:0] code_i;
    (* keep *) logic [3:0] code_q;
    logic       sign_i;
    logic       sign_q;

    // each output is an inverter after a two-input NAND of a sign or power-down
    // term and one code bit, and the nets below are kept, so synthesis maps each
    // to one gate
    (* keep *) logic [3:0] half_n;
    (* keep *) logic [3:0] i_p_n, i_n_n, i_d_n, q_p_n, q_n_n, q_d_n;
    (* keep *) logic [2:0] fold;
    (* keep *) logic [2:0] fold_n_n;

    assign on = ~pd;
    assign magnitude = {code3, code2, code1, code0};

    // the Q code is 15 - cI, the complement of each bit
    assign code_i = magnitude ^ {4{code4}};
    assign code_q = ~code_i;
    assign sign_i = code5;
    assign sign_q = code5 ^ code4;

    // the half unit is steered by the sign alone and never dumped
    assign {q_nh, q_ph, i_nh, i_ph} = ~half_n;
    assign half_n = ~({4{on}} & {sign_q, ~sign_q, sign_i, ~sign_i});

    // a dump control also selects the other DAC's weighting branch of its bit
    assign {i_p3, i_p2, i_p1, i_p0} = ~i_p_n;
    assign {i_n3, i_n2, i_n1, i_n0} = ~i_n_n;
    assign {i_d3, i_d2, i_d1, i_d0} = ~i_d_n;
    assign i_p_n = ~({4{i_ph}} & code_i);
    assign i_n_n = ~({4{i_nh}} & code_i);
    assign i_d_n = ~({4{on}} & code_q);

    assign {q_p3, q_p2, q_p1, q_p0} = ~q_p_n;
    assign {q_n3, q_n2, q_n1, q_n0} = ~q_n_n;
    assign {q_d3, q_d2, q_d1, q_d0} = ~q_d_n;
    assign q_p_n = ~({4{q_ph}} & code_q);
    assign q_n_n = ~({4{q_nh}} & code_q);
    assign q_d_n = ~({4{on}} & code_i);

    // the common-mode complement folds the magnitude about its midpoint
    assign {fold2_n, fold1_n, fold0_n} = ~fold_n_n;
    assign fold = magnitude[2:0] ^ {3{code3}};
    assign fold_n_n = ~({3{on}} & fold);

endmodule
