* AURT latch sense amplifier

.subckt aurt_sense dl dlb sae pre_n rd q vdd vss
* data-line precharge
* 0.5 um restores a data line left at 0 V by a write long before the precharge half ends
xpdl dl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* same as xpdl
xpdlb dlb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* equalizer, same width
xpdeq dl pre_n dlb vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* isolation gate
* While rd is high the gate follows sae through a transmission gate, and otherwise it is
* held at vdd. One device a side then opens only in reads and closes as sae rises, with
* no gate delay.
* minimum inverter, it drives only the transmission gate's PMOS
xrdn_n rdn rd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* twice the NMOS for an even threshold
xrdn_p rdn rd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* 0.84 um each, so the isolation gates follow sae within about 20 ps
xtg_n iso rd sae vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* same width as xtg_n
xtg_p iso rdn sae vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* minimum, holds the isolation off outside reads
xiso_off iso rd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* isolation
* 3 um, near 0.8 kOhm between the data line and the latch node
xiso dl iso sa vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* same as xiso
xisob dlb iso sab vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* latch-node precharge
* 0.5 um restores a latch node from 0 V within the precharge half
xpsa sa pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* same as xpsa
xpsab sab pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* equalizer, same width, so that both latch nodes start from one voltage
xpseq sa pre_n sab vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cross-coupled latch
* 3 x 0.3 um holds the pair's threshold mismatch near 6 mV sigma, the largest part of the
* offset, while its gate is most of the latch-node load that the bitline must pull through
* the mux. Each side is four 0.75 um fingers, drawn as A A B B B B A A on one diffusion with a
* dummy at each end, so that both latch nodes own two inner drains.
xna1 sa sab tail vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.3 ad=0.105 as=0.105 pd=0.28 ps=0.28
xna2 sa sab tail vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.3 ad=0.105 as=0.105 pd=0.28 ps=0.28
xna3 sa sab tail vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.3 ad=0.105 as=0.105 pd=0.28 ps=0.28
xna4 sa sab tail vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.3 ad=0.105 as=0.105 pd=0.28 ps=0.28
xnab1 sab sa tail vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.3 ad=0.105 as=0.105 pd=0.28 ps=0.28
xnab2 sab sa tail vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.3 ad=0.105 as=0.105 pd=0.28 ps=0.28
xnab3 sab sa tail vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.3 ad=0.105 as=0.105 pd=0.28 ps=0.28
xnab4 sab sa tail vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.3 ad=0.105 as=0.105 pd=0.28 ps=0.28
* end dummies, gate and outer diffusion on vss
xdummy1 tail vss vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.3 ad=0.105 as=0.214 pd=0.28 ps=2.07
xdummy2 tail vss vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.3 ad=0.105 as=0.214 pd=0.28 ps=2.07
* the NMOS pair has amplified the input before these conduct, so 1 x 0.3 um is enough
xpa sa sab vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpab sab sa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail enable, two gates after sae
* The isolation closes on sae itself and the tail follows about 50 ps later, so the latch
* regenerates off the data lines. With both on one edge, the data lines pulled on the
* latch nodes unevenly while the tail drew them down, and a 100 mV input was lost.
* minimum first stage, it adds little load to sae
xsd1_n saedn sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* twice the NMOS for an even threshold
xsd1_p saedn sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* drives the 4 um tail gate
xsd2_n saed saedn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice the NMOS for an even threshold
xsd2_p saed saedn vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail
* 4 um leaves the pair, not the tail, to set the regeneration speed at ss
xtail tail saed vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* latch-node buffers
* The weaker PMOS puts the threshold below mid-supply, so the winning node, which dips to
* 0.91 V at sf 1.55 V, never switches its buffer.
* 0.84 um, a light equal load on both latch nodes
xba_n ra sa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* same width as the NMOS
xba_p ra sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* same as xba_n, both latch nodes carry one equal load
xbab_n rab sab vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* same as xba_p
xbab_p rab sab vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* set and reset gated by sae
* NAND2 with 0.84 um series NMOS, minimum PMOS; the outputs only fall while sae is high
xgr_na resetn sae xgr vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* series with xgr_na
xgr_nb xgr ra vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* minimum, a rising output is not on the access path
xgr_pa resetn sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* same as xgr_pa
xgr_pb resetn ra vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* same as xgr_na
xgs_na setn sae xgs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* same as xgr_nb
xgs_nb xgs rab vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* same as xgr_pa
xgs_pa setn sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* same as xgr_pa
xgs_pb setn rab vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SR output latch
* NAND2 pair, 0.84 um series NMOS and 0.84 um PMOS for even edges
xlq_na qi setn xlq vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* series with xlq_na
xlq_nb xlq qbi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* pulls qi up when setn falls, on the access path
xlq_pa qi setn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* same as xlq_pa
xlq_pb qi qbi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* same as xlq_na
xlqb_na qbi resetn xlqb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* same as xlq_nb
xlqb_nb xlqb qi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* same as xlq_pa
xlqb_pa qbi resetn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* same as xlq_pa
xlqb_pb qbi qi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* q driver
* 0.65 um NMOS drives a flop D pin and 5 fF in about 100 ps at ss
xq_n q qbi vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
* 1.3 um PMOS for equal edges
xq_p q qbi vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends aurt_sense
