* AURT 64x4 SRAM macro

.include aurt_bitcell.sp
.include aurt_array.sp
.include aurt_decoder.sp
.include aurt_selftime.sp
.include aurt_precharge.sp
.include aurt_colmux.sp
.include aurt_sense.sp
.include aurt_write.sp
.include aurt_bit.sp
.include aurt_replica.sp
.include aurt_slice.sp

* Each periphery block has its own supply pin, so that a bench can split the power by
* block. Tie them together on the chip.
.subckt aurt_macro clk csn wen a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd_control vdd_decoder vdd_precharge vdd_sense vdd_write vdd_replica vdd_selftime vdda vss

* cycle control, synthesised
xctrl clk csn wen a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 ra0 ra1 ra2 ra3 ca0 ca1 cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 din0 din1 din2 din3 acc rd wr pre_n vdd_control vss aurt_ctrl

* row decoder
xdec ra0 ra1 ra2 ra3 acc rd trip rwl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd_decoder vss aurt_decoder

* array
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda vss aurt_array

* bit 0 and the replica column
xslice din0 wr rd pre_n cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 sae bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 q0 rwl trip vdd_precharge vdd_sense vdd_write vdd_replica vdda vss aurt_slice

* estimated wires of the schematic slice
* The drawn slice gets its wires from extraction, so its schematic has none. While the
* macro reads the schematic slice, the estimates of aurt_bit and an array column are
* placed on its nodes from here; they must go when the extracted slice takes its place.
cslice_dl xslice.xbit.dl vss 4f
cslice_dlb xslice.xbit.dlb vss 4f
cslice_rbl xslice.xreplica.rbl vss 8f
cslice_rblb xslice.xreplica.rblb vss 8f
cslice_rdl xslice.xreplica.rdl vss 4f
cslice_rdlb xslice.xreplica.rdlb vss 4f

* bits 1 to 3
xbit1 din1 wr rd pre_n cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 sae bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 q1 vdd_precharge vdd_sense vdd_write vss aurt_bit
xbit2 din2 wr rd pre_n cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 sae bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 q2 vdd_precharge vdd_sense vdd_write vss aurt_bit
xbit3 din3 wr rd pre_n cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 sae bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 q3 vdd_precharge vdd_sense vdd_write vss aurt_bit

* sense and wordline self-timing
xselftime trip rd sae vdd_selftime vss aurt_selftime

* control wires across the macro, 50 um each
csae sae vss 8f
ctrip trip vss 8f
cpre pre_n vss 10f
crd rd vss 8f
cwr wr vss 8f
ccs0 cs0 vss 8f
ccsb0 csb0 vss 8f
ccs1 cs1 vss 8f
ccsb1 csb1 vss 8f
ccs2 cs2 vss 8f
ccsb2 csb2 vss 8f
ccs3 cs3 vss 8f
ccsb3 csb3 vss 8f
.ends aurt_macro
