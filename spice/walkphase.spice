* walkphase top level

.include ../build/rtl/sequencer_model.spice

.subckt walkphase lo_p lo_n code5 code4 code3 code2 code1 code0 tm tck pd out_p out_n vdd vss

* the sequencer runs as its RTL in Icarus. The bridges take the {vdd} of the deck,
* so their levels follow the corner's supply.
aseq_in [tm tck pd code5 code4 code3 code2 code1 code0]
+ [tm_d tck_d pd_d code5_d code4_d code3_d code2_d code1_d code0_d] sequencer_input
aseq [tm_d tck_d pd_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [seq5_d seq4_d seq3_d seq2_d seq1_d seq0_d step_d] sequencer_rtl
aseq_out [seq5_d seq4_d seq3_d seq2_d seq1_d seq0_d step_d]
+ [seq5 seq4 seq3 seq2 seq1 seq0 step] sequencer_output
.model sequencer_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model sequencer_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

xcore lo_p lo_n seq5 seq4 seq3 seq2 seq1 seq0 tm step pd out_p out_n vdd vss walkphase_core

.ends walkphase

* the blocks below the sequencer, which the static states, the frozen-state solves
* and bias_start drive directly
.subckt walkphase_core lo_p lo_n code5 code4 code3 code2 code1 code0 tm step pd out_p out_n vdd vss

xdec code5 code4 code3 code2 code1 code0 pd
+ i_ph i_nh i_p0 i_n0 i_d0 i_p1 i_n1 i_d1 i_p2 i_n2 i_d2 i_p3 i_n3 i_d3
+ q_ph q_nh q_p0 q_n0 q_d0 q_p1 q_n1 q_d1 q_p2 q_n2 q_d2 q_p3 q_n3 q_d3
+ fold2_n fold1_n fold0_n vdd vss decoder

* the I branch selects are the bits of cI, which the Q DAC dumps, and the other way round
xweight q_d3 q_d2 q_d1 q_d0 i_d3 i_d2 i_d1 i_d0 fold2_n fold1_n fold0_n pd
+ ref_i ref_q ibias_lo ibias_div ibias_drv dump vdd vss ref_weighting

xlo lo_p lo_n tm step pd ibias_lo clk_p clk_n vdd vss lo_buffer
xdiv clk_p clk_n ibias_div i_p i_n q_p q_n vdd vss divider

xdaci i_ph i_nh i_p0 i_n0 i_d0 i_p1 i_n1 i_d1 i_p2 i_n2 i_d2 i_p3 i_n3 i_d3
+ ref_i tail_ip tail_in dump vss dac
xdacq q_ph q_nh q_p0 q_n0 q_d0 q_p1 q_n1 q_d1 q_p2 q_n2 q_d2 q_p3 q_n3 q_d3
+ ref_q tail_qp tail_qn dump vss dac

xadd i_p i_n q_p q_n tail_ip tail_in tail_qp tail_qn dump tm pd sum_p sum_n vdd vss adder
xdrv sum_p sum_n ibias_drv out_p out_n vdd vss output_driver

* wire estimates between blocks
cw_clk_p clk_p vss 15f
cw_clk_n clk_n vss 15f
cw_i_p i_p vss 20f
cw_i_n i_n vss 20f
cw_q_p q_p vss 20f
cw_q_n q_n vss 20f
cw_sum_p sum_p vss 15f
cw_sum_n sum_n vss 15f
cw_ref_i ref_i vss 30f
cw_ref_q ref_q vss 30f
cw_dump dump vss 40f

* decoder outputs to the DACs and ref_weighting, 100 um of bus each
cw_i_ph i_ph vss 10f
cw_i_nh i_nh vss 10f
cw_i_p0 i_p0 vss 10f
cw_i_n0 i_n0 vss 10f
cw_i_d0 i_d0 vss 10f
cw_i_p1 i_p1 vss 10f
cw_i_n1 i_n1 vss 10f
cw_i_d1 i_d1 vss 10f
cw_i_p2 i_p2 vss 10f
cw_i_n2 i_n2 vss 10f
cw_i_d2 i_d2 vss 10f
cw_i_p3 i_p3 vss 10f
cw_i_n3 i_n3 vss 10f
cw_i_d3 i_d3 vss 10f
cw_q_ph q_ph vss 10f
cw_q_nh q_nh vss 10f
cw_q_p0 q_p0 vss 10f
cw_q_n0 q_n0 vss 10f
cw_q_d0 q_d0 vss 10f
cw_q_p1 q_p1 vss 10f
cw_q_n1 q_n1 vss 10f
cw_q_d1 q_d1 vss 10f
cw_q_p2 q_p2 vss 10f
cw_q_n2 q_n2 vss 10f
cw_q_d2 q_d2 vss 10f
cw_q_p3 q_p3 vss 10f
cw_q_n3 q_n3 vss 10f
cw_q_d3 q_d3 vss 10f
cw_fold2_n fold2_n vss 10f
cw_fold1_n fold1_n vss 10f
cw_fold0_n fold0_n vss 10f

.ends walkphase_core
