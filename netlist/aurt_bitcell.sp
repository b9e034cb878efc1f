* AURT 6T bit cell

.subckt aurt_bitcell bl blb wl vdda vss
* access devices
* long channel sets the read current near 95 uA at tt and keeps the wordline near 50 fF
xpgl bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.061 as=0.118 pd=0.71 ps=1.40
xpgr blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.061 as=0.118 pd=0.71 ps=1.40

* pull-downs
* beta ratio about 6 against the long access device holds the read margin at 1.55 V
xpdl q qb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
xpdr qb q vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29

* pull-ups
* 0.3 um length keeps the pull-up weaker than the access device at fs 1.55 V for writes
xpul q qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.061 pd=0.71 ps=0.71
xpur qb q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.061 pd=0.71 ps=0.71
.ends aurt_bitcell
