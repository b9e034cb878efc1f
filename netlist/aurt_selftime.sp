* AURT sense and wordline self-timing

.subckt aurt_selftime trip rd sae vdd vss

* sense enable, read only
* one NAND and one inverter keep trip to sae near 120 ps at tt
* The output rises only at the end of the read, so the PMOS are small and load trip little.
xnp1 saen trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnp2 saen rd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnn1 saen trip nmid vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.45 pd=6.58 ps=3.30
xnn2 nmid rd vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.45 as=0.87 pd=3.30 ps=6.58

* sae driver
* The four drawn bits put their isolation gates and sae wire on this net. 12 um took
* trip to sae 20 ps closer to the lead copy at ss 1.55 V than 8 um did.
xdp sae saen vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdn sae saen vss vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends aurt_selftime
