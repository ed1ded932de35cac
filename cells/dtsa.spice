* Double-tail sense amplifier
* PMOS-input variant of the Schinkel double tail: the first stage charges its
* integration nodes up from ground, and the second stage latches when they rise.
* Evaluates while ev is high (ev_b low). outp rises when inp > inn; both outputs sit
* low during precharge.
.subckt dtsa inp inn ev ev_b outp outn vdd vss

* First stage
* tail 4/0.15 um: the pair's nodes rise over about 0.5 ns, after the inputs have
* recovered from the pair's turn-on kick; a 12 um tail decided within 0.2 ns and
* took the kick's difference between the DAC and the reference as offset
XT1 tail1 ev_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair 45/0.35 um lvt: 15.8 um^2 each for a pair Vt sigma near 3.9 mV, as the
* kit's lvt pfet mismatch is three times the nfet's; minimum length keeps the
* current up at 1.045 V common mode and ss_cold
XM1 dip inp tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=0.35 ad=13.05 as=13.05 pd=90.58 ps=90.58
XM2 din inn tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=0.35 ad=13.05 as=13.05 pd=90.58 ps=90.58
* reset 1/0.15 um: empties 40 fF in well under the 8 ns precharge half
XN1 dip ev_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 din ev_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* integration capacitors 3x3 um MIM, about 20 fF: with the devices' 6 fF and the drawn
* wiring's 16 fF each node carries about 42 fF, so G Cx stays above 97 fF at 85 C
XCI1 dip vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI2 din vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Second stage
* tail 1/0.15 um nfet: weak, so the hold devices win until the first stage moves
XT2 tail2 ev vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold devices 4/0.15 um: keep each latch node high until its integration node
* rises; din rises first for inp > inn and releases latch_n
XH1 latch_p dip vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XH2 latch_n din vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cross-coupled nfets 1/0.5 um: the long channel keeps their mismatch from deciding
* before the hold devices release
XLN1 latch_p latch_n tail2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN2 latch_n latch_p tail2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP1 latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP2 latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output inverters
* 2/1 um: turn the high-resting latch nodes into low-resting outputs for the NOR
* latch, and load both latch nodes equally
XOP outp latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XON outp latch_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP outn latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNN outn latch_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dtsa
