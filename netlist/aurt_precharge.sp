* AURT bitline precharge

.subckt aurt_precharge bl blb pre_n vdd
* pull-ups
* 0.84 um restores a written bitline to within 1% of vdd in well under 3 ns at ss 1.55 V
xpbl bl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* matches the bl pull-up
xpblb blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* equalizer
* half the pull-up width, it only has to cancel what the two pull-ups leave
xpeq bl pre_n blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends aurt_precharge
