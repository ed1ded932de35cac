* Output latch: NOR SR latch on the two DTSA outputs
* Both inputs are low during precharge, so the latch holds the last decision.
* set (outp high) gives comp = 1.
.subckt output_latch set reset comp vdd vss

* NOR gates, 2/0.15 um series pfets and 0.5/0.15 um nfets: balanced with the stacked
* pfets, input load of about 2 fF on each DTSA output
* comp_b = NOR(set, q_int)
XA1 a_mid set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA2 comp_b q_int a_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA3 comp_b set vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XA4 comp_b q_int vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* q_int = NOR(reset, comp_b)
XB1 b_mid reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2 q_int comp_b b_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB3 q_int reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB4 q_int comp_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output inverter pair 2/1 um: drives the logic's buffer and route from q_int
* without loading the latch node
XC1 comp_i q_int vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2 comp_i q_int vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1 comp comp_i vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 comp comp_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends output_latch
