* AURT write driver

.subckt aurt_write din wr dl dlb vdd vss
* input inverters, the PMOS twice the NMOS for an even threshold
* minimum NMOS, each inverter drives two NOR inputs
xwrn_n wrn wr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0588 pd=1.41 ps=0.7
xwrn_p wrn wr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.1176 pd=2.25 ps=1.12
xdinn_n dinn din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0588 pd=1.41 ps=0.7
xdinn_p dinn din vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.1176 pd=2.25 ps=1.12

* pull-down enables, gl = wr and not din, glb = wr and din
* minimum NMOS, the output only has to fall when wr falls
xgl_na gl din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0588 pd=1.41 ps=0.7
xgl_nb gl wrn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0588 pd=1.41 ps=0.7
xglb_na glb dinn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0588 pd=1.41 ps=0.7
xglb_nb glb wrn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0588 pd=1.41 ps=0.7
* series PMOS, 0.84 um each to turn the pull-down on within about 100 ps at sf
xgl_pa xgl din vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2394 pd=1.12 ps=2.25
xgl_pb gl wrn xgl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.1176 pd=2.25 ps=1.12
xglb_pa xglb dinn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2394 pd=1.12 ps=2.25
xglb_pb glb wrn xglb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.1176 pd=2.25 ps=1.12

* data-line pull-downs
* 1 um is several times the 0.42 um mux NMOS in series, so the mux sets the write time
xpdl dl gl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.285 as=0.175 pd=2.57 ps=1.35
xpdlb dlb glb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.285 as=0.175 pd=2.57 ps=1.35
.ends aurt_write
