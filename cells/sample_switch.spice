* Sample switch
.subckt sample_switch vin top track vdd vss

* track_b inverter
* 4/2 um: turns the 48 um pfet off within about 0.2 ns of the track edge
XPI track_b track vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNI track_b track vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* transmission gate
* The bodies follow vin while tracking, so neither device sees body effect. Ron is
* worst near 1.03 V at ss, 1.71 V, -20 C, where both devices are weak.
* nfet 24/0.15 um lvt: with the pfet, 373 Ohm at that point
XNS top track vin nbody sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
* pfet 48/0.15 um, standard Vt: the channel charge left on the top plate grows with
* vin and reads as gain. This device has less gate area than the 24/0.35 um lvt pfet
* it replaces (7.2 against 8.4 um^2), and its higher threshold shortens the part of
* the input range over which it holds a channel, so the injection slope fell from
* 0.33 to 0.98% over the corners to -0.07 to 0.39%.
XPS top track_b vin pbody sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58

* nfet body, isolated p-well in deep n-well
* The well goes to vss while holding. Left on vin, its junction with the top-side
* drain would be forward biased whenever the top plate sits below vin.
* 1/0.15 um lvt: the well is only a few tens of fF
XNB1 nbody track vin nbody sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB2 nbody track_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pfet body, own n-well
* XPB2 sits in a vdd well, because in the switched well its source would forward
* bias the well while tracking.
* 1/0.35 um lvt, minimum length: the well is only a few tens of fF
XPB1 pbody track_b vin pbody sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB2 pbody track vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire load, well junctions
Cwell_n nbody vdd 10f
Cwell_p pbody vss 10f
.ends sample_switch
