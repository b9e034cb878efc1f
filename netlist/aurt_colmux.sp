* AURT 4:1 column mux

.subckt aurt_colmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 dl dlb vdd vss
* Every gate is a transmission gate. The PMOS carries the read current near vdd, where
* the NMOS is nearly off, and the NMOS finishes a write below the PMOS threshold. Both
* are kept as narrow as the read allows because the junctions of all four columns hang on
* the data line. The NMOS is two fingers and the PMOS six, on gates shared by the bl and blb
* devices, with the data line on the inner diffusions.

* NMOS, 0.84 um
* It finishes a write, and carries the read current once the bitline is a threshold below
* vdd, where the PMOS weakens at sf.
xn0 bl0 cs0 dl vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.1176 pd=2.82 ps=1.4
xnb0 blb0 cs0 dlb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.1176 pd=2.82 ps=1.4
xn1 bl1 cs1 dl vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.1176 pd=2.82 ps=1.4
xnb1 blb1 cs1 dlb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.1176 pd=2.82 ps=1.4
xn2 bl2 cs2 dl vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.1176 pd=2.82 ps=1.4
xnb2 blb2 cs2 dlb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.1176 pd=2.82 ps=1.4
xn3 bl3 cs3 dl vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.1176 pd=2.82 ps=1.4
xnb3 blb3 cs3 dlb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.1176 pd=2.82 ps=1.4

* PMOS, 4.5 um
* With the drawn data line and latch node, a 3 um PMOS left the latch a third of the
* bitline differential at sf 1.55 V (160 mV against 497 mV); 4.5 um gives it two fifths.
xp0 bl0 csb0 dl vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=0.8475 as=0.63 pd=8.26 ps=6.18
xpb0 blb0 csb0 dlb vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=0.8475 as=0.63 pd=8.26 ps=6.18
xp1 bl1 csb1 dl vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=0.8475 as=0.63 pd=8.26 ps=6.18
xpb1 blb1 csb1 dlb vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=0.8475 as=0.63 pd=8.26 ps=6.18
xp2 bl2 csb2 dl vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=0.8475 as=0.63 pd=8.26 ps=6.18
xpb2 blb2 csb2 dlb vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=0.8475 as=0.63 pd=8.26 ps=6.18
xp3 bl3 csb3 dl vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=0.8475 as=0.63 pd=8.26 ps=6.18
xpb3 blb3 csb3 dlb vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=0.8475 as=0.63 pd=8.26 ps=6.18
.ends aurt_colmux
