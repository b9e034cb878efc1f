* AURT 6T bit cell

* Junction areas are the cell's share in the array as drawn in layout/aurt_bitcell.py.
* A junction shared with the mirrored row (the bitline contact) or between two devices (the
* pull-down and pull-up sources) is split evenly, and no perimeter counts the gate edge.
.subckt aurt_bitcell bl blb wl vdda vss
* access devices
* long channel sets the read current near 95 uA at tt and keeps the wordline near 50 fF
xpgl bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.0588 as=0.1428 pd=0.28 ps=0.68
xpgr blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.0588 as=0.1428 pd=0.28 ps=0.68

* pull-downs
* beta ratio about 6 against the long access device holds the read margin at 1.55 V
xpdl q qb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.495 as=0.275 pd=1.57 ps=0.55
xpdr qb q vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.495 as=0.275 pd=1.57 ps=0.55

* pull-ups
* 0.3 um length keeps the pull-up weaker than the access device at fs 1.55 V for writes
xpul q qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1407 as=0.1134 pd=1.09 ps=0.51
xpur qb q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1407 as=0.1134 pd=1.09 ps=0.51
.ends aurt_bitcell
