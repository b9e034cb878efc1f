* AURT sense and wordline self-timing

.subckt aurt_selftime trip rd sae wl_off vdd vss

* sense enable, read only
* one NAND and one inverter keep trip to sae near 120 ps at tt
xnp1 saen trip vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnp2 saen rd vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnn1 saen trip nmid vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.30 pd=4.58 ps=2.30
xnn2 nmid rd vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.30 as=0.58 pd=2.30 ps=4.58

* sae driver
* sized for four sense amplifiers and 50 um of wire, about 60 fF
xdp sae saen vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn sae saen vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wordline reset from the far end of sae
* Two small inverters add under 5 fF to sae and make the wordline fall after the last sense amplifier fires.
xo1p offn sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xo1n offn sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.40 ps=1.40
xo2p wl_off offn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xo2n wl_off offn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends aurt_selftime
