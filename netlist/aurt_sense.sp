* AURT latch sense amplifier

.subckt aurt_sense dl dlb sae pre_n rd q vdd vss
* data-line precharge and equalizer, 0.5 um
* 0.5 um restores a data line left at 0 V by a write long before the precharge half ends
xpdl dl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.0788 as=0.1425 pd=0.815 ps=1.57
xpdlb dlb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.0788 as=0.1425 pd=0.815 ps=1.57
xpdeq dl pre_n dlb vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.0788 as=0.0788 pd=0.815 ps=0.815

* isolation gate
* While rd is high the gate follows sae through a transmission gate, and otherwise it is
* held at vdd. One device a side then opens only in reads and closes as sae rises, with
* no gate delay.
* minimum inverter, it drives only the transmission gate's PMOS; the PMOS twice the NMOS
xrdn_n rdn rd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xrdn_p rdn rd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
* 0.84 um each, so the isolation gates follow sae within about 20 ps
xtg_n iso rd sae vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
xtg_p iso rdn sae vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
* minimum, holds the isolation off outside reads
xiso_off iso rd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41

* isolation
* 4 um, near 0.6 kOhm between the data line and the latch node; two fingers each, the latch
* node in the middle
xiso dl iso sa vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.14 as=0.56 pd=9.14 ps=4.56
xisob dlb iso sab vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.14 as=0.56 pd=9.14 ps=4.56

* latch-node precharge and equalizer, 0.5 um
* 0.5 um restores a latch node from 0 V within the precharge half, and the equalizer starts
* both latch nodes from one voltage
xpsa sa pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.07 as=0.1425 pd=0.78 ps=1.57
xpsab sab pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.07 as=0.1425 pd=0.78 ps=1.57
xpseq sa pre_n sab vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.07 as=0.07 pd=0.78 ps=0.78

* cross-coupled latch
* Each side is four 1 um fingers at 0.3 um, drawn as A A B B B B A A on one diffusion with
* a dummy at each end, so that both latch nodes own two inner drains. The kit's mismatch
* grows for narrow devices, and four 0.75 um fingers a side gave 10.3 mV of offset sigma
* against 7.96 mV for 1 um (offset bench, 100 samples at tt); the pair's gate is still most
* of the latch-node load that the bitline pulls through the mux.
xna1 sa sab tail vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.14 as=0.14 pd=1.28 ps=1.28
xna2 sa sab tail vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.14 as=0.14 pd=1.28 ps=1.28
xna3 sa sab tail vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.14 as=0.14 pd=1.28 ps=1.28
xna4 sa sab tail vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.14 as=0.14 pd=1.28 ps=1.28
xnab1 sab sa tail vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.14 as=0.14 pd=1.28 ps=1.28
xnab2 sab sa tail vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.14 as=0.14 pd=1.28 ps=1.28
xnab3 sab sa tail vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.14 as=0.14 pd=1.28 ps=1.28
xnab4 sab sa tail vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.14 as=0.14 pd=1.28 ps=1.28
* end dummies, gate and outer diffusion on vss
xdummy1 tail vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.14 as=0.285 pd=1.28 ps=2.57
xdummy2 tail vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.14 as=0.285 pd=1.28 ps=2.57
* the NMOS pair has amplified the input before these conduct, so 1 x 0.3 um is enough
xpa sa sab vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.285 as=0.285 pd=2.57 ps=2.57
xpab sab sa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.285 as=0.285 pd=2.57 ps=2.57

* tail enable, two gates after sae, each PMOS twice its NMOS
* The isolation closes on sae itself and the tail follows, so the latch regenerates off the
* data lines. With both on one edge, the data lines pulled on the latch nodes unevenly while
* the tail drew them down, and a 100 mV input was lost. On the drawn bit's extraction in the
* macro's read bench (signoff sim signoff/aurt.toml read, 8af7302) the tail follows sae by
* 120 to 171 ps at 1.55 V and by 84 to 106 ps at 1.95 V.
* first stage kept small for the load on sae
xsd1_n saedn sae vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
xsd1_p saedn sae vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4788 as=0.4788 pd=3.93 ps=3.93
* drives the 4 um tail gate
xsd2_n saed saedn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.4275 as=0.4275 pd=3.57 ps=3.57
xsd2_p saed saedn vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.855 as=0.855 pd=6.57 ps=6.57

* tail
* 4 um leaves the pair, not the tail, to set the regeneration speed at ss; drawn as two
* halves of two 1 um fingers at the ends of the pair
xtail tail saed vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.56 as=0.8515 pd=5.12 ps=7.79

* latch-node buffers, minimum, a light equal load on both latch nodes
* The weaker PMOS puts the threshold below mid-supply, so the winning node, which dips to
* 0.91 V at sf 1.55 V, never switches its buffer. The NMOS share their vss diffusion with
* the tail halves.
xba_n ra sa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1407 pd=1.41 ps=1.325
xba_p ra sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xbab_n rab sab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1407 pd=1.41 ps=1.325
xbab_p rab sab vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41

* set and reset gated by sae
* NAND2 with 0.84 um series NMOS, minimum PMOS; the outputs only fall while sae is high,
* and a rising output is not on the access path
xgr_na resetn sae xgr vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.1176 pd=2.25 ps=1.12
xgr_nb xgr ra vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2394 pd=1.12 ps=2.25
xgr_pa resetn sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0588 pd=1.41 ps=0.7
xgr_pb resetn ra vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0588 pd=1.41 ps=0.7
xgs_na setn sae xgs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.1176 pd=2.25 ps=1.12
xgs_nb xgs rab vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2394 pd=1.12 ps=2.25
xgs_pa setn sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0588 pd=1.41 ps=0.7
xgs_pb setn rab vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0588 pd=1.41 ps=0.7

* SR output latch
* NAND2 pair, 0.84 um series NMOS and 0.84 um PMOS for even edges
xlq_na qi setn xlq vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.1176 pd=2.25 ps=1.12
xlq_nb xlq qbi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2394 pd=1.12 ps=2.25
xlq_pa qi setn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.1176 pd=2.25 ps=1.12
xlq_pb qi qbi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.1176 pd=2.25 ps=1.12
xlqb_na qbi resetn xlqb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.1176 pd=2.25 ps=1.12
xlqb_nb xlqb qi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2394 pd=1.12 ps=2.25
xlqb_pa qbi resetn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.1176 pd=2.25 ps=1.12
xlqb_pb qbi qi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.1176 pd=2.25 ps=1.12

* q driver
* 0.65 um NMOS drives a flop D pin and 5 fF in about 100 ps at ss; the PMOS twice it
xq_n q qbi vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1852 as=0.1852 pd=1.87 ps=1.87
xq_p q qbi vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.3705 as=0.3705 pd=3.17 ps=3.17
.ends aurt_sense
