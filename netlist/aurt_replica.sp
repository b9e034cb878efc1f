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

* precharge, as an array column, and the three stub columns' precharge, drawn as in a bit
xpre rbl rblb pre_n vdd aurt_precharge
xprestub1 vdd vdd pre_n vdd aurt_precharge
xprestub2 vdd vdd pre_n vdd aurt_precharge
xprestub3 vdd vdd pre_n vdd aurt_precharge

* accessed path copy: an on mux gate and the data lines
* The periphery is a bit's drawing placed mirrored, so rbl stands on the mux's blb side and its
* data line rdl is the mux's dlb. The other three gates are off and face stubs on vdd.
xmux rblb vdd vdd vdd rbl vdd vdd vdd vdd vss vss vss vss vdd vdd vdd rdlb rdl vdd vss aurt_colmux

* idle write driver, its pull-downs with their gates on vss
xwpd rdl vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.285 as=0.175 pd=2.57 ps=1.35
xwpdb rdlb vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.285 as=0.175 pd=2.57 ps=1.35

* sense amplifier input copy, in its read state (isolation on, tail off)
* The devices and junctions of aurt_sense's drawn latch core, on the replica's nets.
xpdl rdl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.0788 as=0.1425 pd=0.815 ps=1.57
xpdlb rdlb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.0788 as=0.1425 pd=0.815 ps=1.57
xpdeq rdl pre_n rdlb vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.0788 as=0.0788 pd=0.815 ps=0.815
xiso rdl vss rsa vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.14 as=0.56 pd=9.14 ps=4.56
xisob rdlb vss rsab vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.14 as=0.56 pd=9.14 ps=4.56
xpsa rsa pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.07 as=0.1425 pd=0.78 ps=1.57
xpsab rsab pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.07 as=0.1425 pd=0.78 ps=1.57
xpseq rsa pre_n rsab vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.07 as=0.07 pd=0.78 ps=0.78
xna1 rsa rsab rtail vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.14 as=0.14 pd=1.28 ps=1.28
xna2 rsa rsab rtail vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.14 as=0.14 pd=1.28 ps=1.28
xna3 rsa rsab rtail vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.14 as=0.14 pd=1.28 ps=1.28
xna4 rsa rsab rtail vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.14 as=0.14 pd=1.28 ps=1.28
xnab1 rsab rsa rtail vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.14 as=0.14 pd=1.28 ps=1.28
xnab2 rsab rsa rtail vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.14 as=0.14 pd=1.28 ps=1.28
xnab3 rsab rsa rtail vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.14 as=0.14 pd=1.28 ps=1.28
xnab4 rsab rsa rtail vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.14 as=0.14 pd=1.28 ps=1.28
xdummy1 rtail vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.14 as=0.285 pd=1.28 ps=2.57
xdummy2 rtail vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.14 as=0.285 pd=1.28 ps=2.57
xpa rsa rsab vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.285 as=0.285 pd=2.57 ps=2.57
xpab rsab rsa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.285 as=0.285 pd=2.57 ps=2.57
xtail rtail vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.56 as=0.883 pd=5.12 ps=7.79
* latch-node buffer inputs as gate loads only
* A buffer on a copy node that stops near a threshold voltage would conduct through both
* devices for the whole read, so each drain is on its own device's supply.
xba_n vss rsa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1407 pd=1.41 ps=1.325
xba_p vdd rsa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xbab_n vss rsab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1407 pd=1.41 ps=1.325
xbab_p vdd rsab vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41

* trip inverter on the replica bitline
* The bitline copy has no pass device ahead of it, so the inverter sees a steep edge and
* drives the sae gate, the wordline enable and 50 um of wire in one stage. The NMOS twice
* as wide as the PMOS sets a threshold 0.8 to 1.3 V below vdd over the corners and
* supplies, a spread of 1.7 against 2 for a mid-supply inverter.
* Drawn as two 1.25 um PMOS and four 1 um NMOS fingers, the drains inside.
xtripp trip rbl vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.7125 pd=3.06 ps=6.14
xtripn trip rbl vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=0.56 as=0.85 pd=5.12 ps=7.70
.ends aurt_replica
