* AURT write driver

.subckt aurt_write din wr dl dlb vdd vss
* input inverters
* minimum inverter, it drives two NOR inputs
xwrn_n wrn wr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* twice the NMOS for an even threshold
xwrn_p wrn wr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* same as xwrn_n
xdinn_n dinn din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* same as xwrn_p
xdinn_p dinn din vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* dl pull-down enable, wr and not din
* minimum NMOS, the output only has to fall when wr falls
xgl_na gl din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* same as xgl_na
xgl_nb gl wrn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* series PMOS, 0.84 um each to turn the pull-down on within about 100 ps at sf
xgl_pa xgl din vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* series with xgl_pa
xgl_pb gl wrn xgl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* dlb pull-down enable, wr and din
* same as xgl_na
xglb_na glb dinn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* same as xgl_na
xglb_nb glb wrn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* same as xgl_pa
xglb_pa xglb dinn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* same as xgl_pa
xglb_pb glb wrn xglb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* data-line pull-downs
* 1 um is several times the 0.42 um mux NMOS in series, so the mux sets the write time
xpdl dl gl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as xpdl
xpdlb dlb glb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends aurt_write
