* Generated file, do not edit: written by scripts/seq2spice.py from rtl/retreg_seq.sv,
* by the command: make -f mk/seq.mk seq (yosys -c scripts/seq_synth.tcl; scripts/seq2spice.py)
* retreg_seq: the sequencer as instances of the kit's sky130_fd_sc_hd cells, connected by
* pin name against the kit's .subckt lines. The kit's cell netlist is not included here:
* the deck or the sign-off includes libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice.
* Cells: 38, of which flip-flops 10.
*     1 sky130_fd_sc_hd__a211oi_1
*     2 sky130_fd_sc_hd__a21o_1
*     2 sky130_fd_sc_hd__a31oi_1
*     2 sky130_fd_sc_hd__and2_0
*     1 sky130_fd_sc_hd__and3_1
*     1 sky130_fd_sc_hd__buf_1
*    10 sky130_fd_sc_hd__dfrtp_1
*     1 sky130_fd_sc_hd__dlclkp_1
*     3 sky130_fd_sc_hd__inv_1
*     2 sky130_fd_sc_hd__nand2_1
*     1 sky130_fd_sc_hd__nand2b_1
*     1 sky130_fd_sc_hd__nand3_1
*     2 sky130_fd_sc_hd__nand4_1
*     1 sky130_fd_sc_hd__nor2_1
*     1 sky130_fd_sc_hd__o21bai_1
*     2 sky130_fd_sc_hd__or2_0
*     1 sky130_fd_sc_hd__or2_1
*     4 sky130_fd_sc_hd__xnor2_1

.subckt retreg_seq VDD VSS CLK PD HANDOFF EN_BIAS EN_AMP EN_SS RAMP_RST HDR_B EN_BLD READY
Xa211oi_1_n39 ho_q n32 n38 READY VSS VSS VDD VDD n39 sky130_fd_sc_hd__a211oi_1
Xa21o_1_n34 ho_q n32 READY VSS VSS VDD VDD n34 sky130_fd_sc_hd__a21o_1
Xa21o_1_n36 EN_BLD sync_q ho_q VSS VSS VDD VDD n36 sky130_fd_sc_hd__a21o_1
Xa31oi_1_n21 EN_SS cnt_q_0 n15 cnt_q_1 VSS VSS VDD VDD n21 sky130_fd_sc_hd__a31oi_1
Xa31oi_1_n22 EN_SS n15 n19 n21 VSS VSS VDD VDD n22 sky130_fd_sc_hd__a31oi_1
Xand2_0_n19 cnt_q_0 cnt_q_1 VSS VSS VDD VDD n19 sky130_fd_sc_hd__and2_0
Xand2_0_n27 cnt_q_2 cnt_q_3 VSS VSS VDD VDD n27 sky130_fd_sc_hd__and2_0
Xand3_1_n32 cnt_q_4 n19 n27 VSS VSS VDD VDD n32 sky130_fd_sc_hd__and3_1
Xbuf_1_EN_BIAS EN_AMP VSS VSS VDD VDD EN_BIAS sky130_fd_sc_hd__buf_1
Xdfrtp_1_EN_BLD clk_g n37 n13 VSS VSS VDD VDD EN_BLD sky130_fd_sc_hd__dfrtp_1
Xdfrtp_1_EN_SS clk_g n39 n13 VSS VSS VDD VDD EN_SS sky130_fd_sc_hd__dfrtp_1
Xdfrtp_1_READY clk_g n34 n13 VSS VSS VDD VDD READY sky130_fd_sc_hd__dfrtp_1
Xdfrtp_1_cnt_q_0 clk_g n30 n13 VSS VSS VDD VDD cnt_q_0 sky130_fd_sc_hd__dfrtp_1
Xdfrtp_1_cnt_q_1 clk_g n22 n13 VSS VSS VDD VDD cnt_q_1 sky130_fd_sc_hd__dfrtp_1
Xdfrtp_1_cnt_q_2 clk_g n25 n13 VSS VSS VDD VDD cnt_q_2 sky130_fd_sc_hd__dfrtp_1
Xdfrtp_1_cnt_q_3 clk_g n29 n13 VSS VSS VDD VDD cnt_q_3 sky130_fd_sc_hd__dfrtp_1
Xdfrtp_1_cnt_q_4 clk_g n33 n13 VSS VSS VDD VDD cnt_q_4 sky130_fd_sc_hd__dfrtp_1
Xdfrtp_1_ho_q clk_g n36 n13 VSS VSS VDD VDD ho_q sky130_fd_sc_hd__dfrtp_1
Xdfrtp_1_sync_q clk_g n40 n13 VSS VSS VDD VDD sync_q sky130_fd_sc_hd__dfrtp_1
Xinv_1_HDR_B EN_BLD VSS VSS VDD VDD HDR_B sky130_fd_sc_hd__inv_1
Xinv_1_n12 READY VSS VSS VDD VDD n12 sky130_fd_sc_hd__inv_1
Xinv_1_n13 PD VSS VSS VDD VDD n13 sky130_fd_sc_hd__inv_1
Xnand2_1_RAMP_RST EN_BLD EN_SS VSS VSS VDD VDD RAMP_RST sky130_fd_sc_hd__nand2_1
Xnand2_1_n16 EN_SS n15 VSS VSS VDD VDD n16 sky130_fd_sc_hd__nand2_1
Xnand2b_1_n15 ho_q EN_BLD VSS VSS VDD VDD n15 sky130_fd_sc_hd__nand2b_1
Xnand3_1_n20 EN_SS n15 n19 VSS VSS VDD VDD n20 sky130_fd_sc_hd__nand3_1
Xnand4_1_n24 EN_SS cnt_q_2 n15 n19 VSS VSS VDD VDD n24 sky130_fd_sc_hd__nand4_1
Xnand4_1_n28 EN_SS n15 n19 n27 VSS VSS VDD VDD n28 sky130_fd_sc_hd__nand4_1
Xnor2_1_n38 EN_SS sync_q VSS VSS VDD VDD n38 sky130_fd_sc_hd__nor2_1
Xo21bai_1_n40 EN_BLD n32 HANDOFF VSS VSS VDD VDD n40 sky130_fd_sc_hd__o21bai_1
Xor2_0_EN_AMP EN_BLD EN_SS VSS VSS VDD VDD EN_AMP sky130_fd_sc_hd__or2_0
Xor2_0_n37 EN_BLD n32 VSS VSS VDD VDD n37 sky130_fd_sc_hd__or2_0
Xu_clkgate clk_pd n12 VSS VSS VDD VDD clk_g sky130_fd_sc_hd__dlclkp_1
Xu_pdgate PD CLK VSS VSS VDD VDD clk_pd sky130_fd_sc_hd__or2_1
Xxnor2_1_n25 cnt_q_2 n20 VSS VSS VDD VDD n25 sky130_fd_sc_hd__xnor2_1
Xxnor2_1_n29 cnt_q_3 n24 VSS VSS VDD VDD n29 sky130_fd_sc_hd__xnor2_1
Xxnor2_1_n30 cnt_q_0 n16 VSS VSS VDD VDD n30 sky130_fd_sc_hd__xnor2_1
Xxnor2_1_n33 cnt_q_4 n28 VSS VSS VDD VDD n33 sky130_fd_sc_hd__xnor2_1
* estimated wire loads (not drawn yet): 2 fF + 1 fF a cell pin
CW_CLK CLK VSS 3f
CW_EN_AMP EN_AMP VSS 4f
CW_EN_BIAS EN_BIAS VSS 3f
CW_EN_BLD EN_BLD VSS 10f
CW_EN_SS EN_SS VSS 12f
CW_HANDOFF HANDOFF VSS 3f
CW_HDR_B HDR_B VSS 3f
CW_PD PD VSS 4f
CW_RAMP_RST RAMP_RST VSS 3f
CW_READY READY VSS 6f
CW_clk_g clk_g VSS 13f
CW_clk_pd clk_pd VSS 4f
CW_cnt_q_0 cnt_q_0 VSS 6f
CW_cnt_q_1 cnt_q_1 VSS 5f
CW_cnt_q_2 cnt_q_2 VSS 6f
CW_cnt_q_3 cnt_q_3 VSS 5f
CW_cnt_q_4 cnt_q_4 VSS 5f
CW_ho_q ho_q VSS 7f
CW_n12 n12 VSS 4f
CW_n13 n13 VSS 13f
CW_n15 n15 VSS 9f
CW_n16 n16 VSS 4f
CW_n19 n19 VSS 8f
CW_n20 n20 VSS 4f
CW_n21 n21 VSS 4f
CW_n22 n22 VSS 4f
CW_n24 n24 VSS 4f
CW_n25 n25 VSS 4f
CW_n27 n27 VSS 5f
CW_n28 n28 VSS 4f
CW_n29 n29 VSS 4f
CW_n30 n30 VSS 4f
CW_n32 n32 VSS 7f
CW_n33 n33 VSS 4f
CW_n34 n34 VSS 4f
CW_n36 n36 VSS 4f
CW_n37 n37 VSS 4f
CW_n38 n38 VSS 4f
CW_n39 n39 VSS 4f
CW_n40 n40 VSS 4f
CW_sync_q sync_q VSS 5f
.ends retreg_seq
