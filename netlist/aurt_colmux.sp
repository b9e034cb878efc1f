* AURT 4:1 column mux

.subckt aurt_colmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 dl dlb vdd vss
* Every gate is a transmission gate. The PMOS carries the read current near vdd, where
* the NMOS is nearly off, and the NMOS finishes a write below the PMOS threshold. Both
* are kept narrow because the junctions of all four columns hang on the data line. The
* NMOS is two fingers and the PMOS four, on gates shared by the bl and blb devices, with the
* data line on the inner diffusions.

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

* PMOS, 3 um
* about 1.7 kOhm at ss 1.55 V, so the data line and latch node lag the bitline by under
* 100 ps in a read
xp0 bl0 csb0 dl vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.6375 as=0.42 pd=6.2 ps=4.12
xpb0 blb0 csb0 dlb vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.6375 as=0.42 pd=6.2 ps=4.12
xp1 bl1 csb1 dl vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.6375 as=0.42 pd=6.2 ps=4.12
xpb1 blb1 csb1 dlb vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.6375 as=0.42 pd=6.2 ps=4.12
xp2 bl2 csb2 dl vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.6375 as=0.42 pd=6.2 ps=4.12
xpb2 blb2 csb2 dlb vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.6375 as=0.42 pd=6.2 ps=4.12
xp3 bl3 csb3 dl vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.6375 as=0.42 pd=6.2 ps=4.12
xpb3 blb3 csb3 dlb vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.6375 as=0.42 pd=6.2 ps=4.12
.ends aurt_colmux
