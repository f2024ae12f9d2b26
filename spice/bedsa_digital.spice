* ==============================================================================
* bedsa_digital.spice   Sequencer and encoder in Icarus through d_cosim
* ==============================================================================

.subckt bedsa_digital VDDD VSS CLK RST_N GAIN1 GAIN0
+ Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 C18 C19 C20 C21 C22 C23
+ DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID

* Clock input
* The clock buffer drives the logic's clock port directly, and the routed
* clock-to-output below counts from that port, so its bridge adds only 10 ps.
xclock CLK CLK_BUF VDDD VSS bedsa_clkbuf
aclock [CLK_BUF] [d_clk_buf] bedsa_read_clock
.model bedsa_read_clock adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* Analog to logic, one threshold at VDDD/2
aread [Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 GAIN1 GAIN0 RST_N]
+ [d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_gain1 d_gain0 d_rst_n] bedsa_read
.model bedsa_read adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p

* Logic, ports {q[15:1], gain[1:0], rst_n, clk} in and {dvalid, dout[5:0], c[23:0]} out
alogic [d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_gain1 d_gain0 d_rst_n d_clk_buf]
+ [d_dvalid d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ d_c23 d_c22 d_c21 d_c20 d_c19 d_c18 d_c17 d_c16 d_c15 d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] bedsa_logic
.model bedsa_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/bedsa_logic.vvp"] delay=50p

* Routed delays
* Each output waits for its own clock-to-output at the corner, less the
* 50 ps of d_cosim and half the output ramp. The models bedsa_out0 to
* bedsa_out30, named by the logic's output bit, come from the file that the
* staircase bench writes from the routed timing, and the deck has no other
* definition of them.
adelay_dvalid  d_dvalid  d_dvalid_late  bedsa_out30
adelay_dout5   d_dout5   d_dout5_late   bedsa_out29
adelay_dout4   d_dout4   d_dout4_late   bedsa_out28
adelay_dout3   d_dout3   d_dout3_late   bedsa_out27
adelay_dout2   d_dout2   d_dout2_late   bedsa_out26
adelay_dout1   d_dout1   d_dout1_late   bedsa_out25
adelay_dout0   d_dout0   d_dout0_late   bedsa_out24
adelay_c23     d_c23     d_c23_late     bedsa_out23
adelay_c22     d_c22     d_c22_late     bedsa_out22
adelay_c21     d_c21     d_c21_late     bedsa_out21
adelay_c20     d_c20     d_c20_late     bedsa_out20
adelay_c19     d_c19     d_c19_late     bedsa_out19
adelay_c18     d_c18     d_c18_late     bedsa_out18
adelay_c17     d_c17     d_c17_late     bedsa_out17
adelay_c16     d_c16     d_c16_late     bedsa_out16
adelay_c15     d_c15     d_c15_late     bedsa_out15
adelay_c14     d_c14     d_c14_late     bedsa_out14
adelay_c13     d_c13     d_c13_late     bedsa_out13
adelay_c12     d_c12     d_c12_late     bedsa_out12
adelay_c11     d_c11     d_c11_late     bedsa_out11
adelay_c10     d_c10     d_c10_late     bedsa_out10
adelay_c9      d_c9      d_c9_late      bedsa_out9
adelay_c8      d_c8      d_c8_late      bedsa_out8
adelay_c7      d_c7      d_c7_late      bedsa_out7
adelay_c6      d_c6      d_c6_late      bedsa_out6
adelay_c5      d_c5      d_c5_late      bedsa_out5
adelay_c4      d_c4      d_c4_late      bedsa_out4
adelay_c3      d_c3      d_c3_late      bedsa_out3
adelay_c2      d_c2      d_c2_late      bedsa_out2
adelay_c1      d_c1      d_c1_late      bedsa_out1
adelay_c0      d_c0      d_c0_late      bedsa_out0

* Logic to analog, 0 and VDDD with 50 ps edges
awrite [d_dvalid_late d_dout5_late d_dout4_late d_dout3_late d_dout2_late d_dout1_late d_dout0_late
+ d_c23_late d_c22_late d_c21_late d_c20_late d_c19_late d_c18_late d_c17_late d_c16_late d_c15_late d_c14_late d_c13_late d_c12_late
+ d_c11_late d_c10_late d_c9_late d_c8_late d_c7_late d_c6_late d_c5_late d_c4_late d_c3_late d_c2_late d_c1_late d_c0_late]
+ [DVALID DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ C23 C22 C21 C20 C19 C18 C17 C16 C15 C14 C13 C12 C11 C10 C9 C8 C7 C6 C5 C4 C3 C2 C1 C0] bedsa_write
.model bedsa_write dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p

.ends bedsa_digital
