* AURT replica column

* replica cell, far node tied high so it always holds 0 toward rbl
* device sizes and drawn junction areas of aurt_bitcell, so that its read current and loading match
.subckt aurt_replica_cell rbl rblb rwl vdda vss
xpgl rbl rwl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.0588 as=0.1428 pd=0.28 ps=0.68
xpgr rblb rwl vdda vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.0588 as=0.1428 pd=0.28 ps=0.68
xpdl q vdda vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.495 as=0.275 pd=1.57 ps=0.55
xpdr vdda q vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.495 as=0.275 pd=1.57 ps=0.55
xpul q vdda vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1407 as=0.1134 pd=1.09 ps=0.51
xpur vdda q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1407 as=0.1134 pd=1.09 ps=0.51
.ends aurt_replica_cell

.subckt aurt_replica rwl pre_n trip vdd vdda vss

* driven cells, k = 7
* The trip inverter's gate and the accessed path copy load the replica bitline, and the
* accessed bitline's latch node lags behind its pass devices, so seven cells set the
* differential at sae near 250 to 450 mV.
xdrv0 rbl rblb rwl vdda vss aurt_replica_cell
xdrv1 rbl rblb rwl vdda vss aurt_replica_cell
xdrv2 rbl rblb rwl vdda vss aurt_replica_cell
xdrv3 rbl rblb rwl vdda vss aurt_replica_cell
xdrv4 rbl rblb rwl vdda vss aurt_replica_cell
xdrv5 rbl rblb rwl vdda vss aurt_replica_cell
xdrv6 rbl rblb rwl vdda vss aurt_replica_cell

* load cells, wordlines held off
xload0 rbl rblb vss vdda vss aurt_replica_cell
xload1 rbl rblb vss vdda vss aurt_replica_cell
xload2 rbl rblb vss vdda vss aurt_replica_cell
xload3 rbl rblb vss vdda vss aurt_replica_cell
xload4 rbl rblb vss vdda vss aurt_replica_cell
xload5 rbl rblb vss vdda vss aurt_replica_cell
xload6 rbl rblb vss vdda vss aurt_replica_cell
xload7 rbl rblb vss vdda vss aurt_replica_cell
xload8 rbl rblb vss vdda vss aurt_replica_cell

* The column is drawn in the slice, so its bitline and data-line wires come from its extraction.

* precharge, as an array column
xpre rbl rblb pre_n vdd aurt_precharge

* accessed path copy: an on mux gate, the data lines and an idle write driver
* The other three gates of the mux are off and face precharged stubs, as in a bit.
xmux rbl vdd vdd vdd rblb vdd vdd vdd vdd vss vss vss vss vdd vdd vdd rdl rdlb vdd vss aurt_colmux
xwrite vss vss rdl rdlb vdd vss aurt_write

* sense amplifier input copy, in its read state (isolation on, tail off)
xpdl rdl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdlb rdlb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdeq rdl pre_n rdlb vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xiso rdl vss rsa vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xisob rdlb vss rsab vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpsa rsa pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpsab rsab pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpseq rsa pre_n rsab vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xna rsa rsab rtail vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnab rsab rsa rtail vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.435 as=0.87 pd=3.58 ps=7.16
xpa rsa rsab vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpab rsab rsa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail rtail vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* latch-node buffer inputs as gate loads only
* A buffer on a copy node that stops near a threshold voltage would conduct through both
* devices for the whole read.
xba_n vss rsa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xba_p vdd rsa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbab_n vss rsab vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbab_p vdd rsab vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* trip inverter on the replica bitline
* The bitline copy has no pass device ahead of it, so the inverter sees a steep edge and
* drives the sae gate, the wordline enable and 50 um of wire in one stage. The NMOS twice
* as wide as the PMOS sets a threshold 0.8 to 1.3 V below vdd over the corners and
* supplies, a spread of 1.7 against 2 for a mid-supply inverter.
xtripp trip rbl vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xtripn trip rbl vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends aurt_replica
