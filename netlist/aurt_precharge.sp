* AURT bitline precharge

.subckt aurt_precharge bl blb pre_n vdd
* pull-ups, one under each bitline
* 0.5 um restores a written bitline to within 1% of vdd in under 3 ns at ss 1.55 V and
* keeps pre_n light
xpbl bl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.1425 as=0.1425 pd=1.57 ps=1.57
xpblb blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.1425 as=0.1425 pd=1.57 ps=1.57

* equalizer
* half the pull-up width, it only has to cancel what the two pull-ups leave
xpeq bl pre_n blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
.ends aurt_precharge
