* AURT one bit of periphery

.subckt aurt_bit din wr rd pre_n cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 sae bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 q vdd_precharge vdd_sense vdd_write vss
* bitline precharge, one per column
xpre0 bl0 blb0 pre_n vdd_precharge aurt_precharge
xpre1 bl1 blb1 pre_n vdd_precharge aurt_precharge
xpre2 bl2 blb2 pre_n vdd_precharge aurt_precharge
xpre3 bl3 blb3 pre_n vdd_precharge aurt_precharge

* column mux
xmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 dl dlb vdd_precharge vss aurt_colmux

* sense amplifier and write driver
xsense dl dlb sae pre_n rd q vdd_sense vss aurt_sense
xwrite din wr dl dlb vdd_write vss aurt_write

* wires, as extracted from bit 0 of the drawn slice
* Bits 1 to 3 are drawn as copies of bit 0. Each figure is the net's wire to every other
* net in the slice's extraction (for pre_n, the part beside the bit's own rows).
cdl dl vss 13f
cdlb dlb vss 12f
cbl0 bl0 vss 8f
cbl1 bl1 vss 8f
cbl2 bl2 vss 8f
cbl3 bl3 vss 8f
cblb0 blb0 vss 9f
cblb1 blb1 vss 9f
cblb2 blb2 vss 9f
cblb3 blb3 vss 9f
csae sae vss 11f
crd rd vss 2f
cpre pre_n vss 27f

* sense-amplifier wires, placed from here so that aurt_sense stays the bare circuit that
* the offset bench reads
csense_sa xsense.sa vss 8f
csense_sab xsense.sab vss 7.5f
csense_iso xsense.iso vss 7.6f
csense_saed xsense.saed vss 5f
csense_saedn xsense.saedn vss 2f
csense_tail xsense.tail vss 4f
csense_ra xsense.ra vss 6.6f
csense_rab xsense.rab vss 5.1f
csense_rdn xsense.rdn vss 2f
csense_resetn xsense.resetn vss 3.9f
csense_setn xsense.setn vss 4f
csense_qi xsense.qi vss 3.5f
csense_qbi xsense.qbi vss 4.9f
.ends aurt_bit

* bit 0 as drawn in the column slice, whose data-line wires come from its extraction
* Its instances are those of aurt_bit, so that probes into bit 0 are unchanged.
.subckt aurt_bit_drawn din wr rd pre_n cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 sae bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 q vdd_precharge vdd_sense vdd_write vss
* bitline precharge, one per column
xpre0 bl0 blb0 pre_n vdd_precharge aurt_precharge
xpre1 bl1 blb1 pre_n vdd_precharge aurt_precharge
xpre2 bl2 blb2 pre_n vdd_precharge aurt_precharge
xpre3 bl3 blb3 pre_n vdd_precharge aurt_precharge

* column mux
xmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 dl dlb vdd_precharge vss aurt_colmux

* sense amplifier and write driver
xsense dl dlb sae pre_n rd q vdd_sense vss aurt_sense
xwrite din wr dl dlb vdd_write vss aurt_write
.ends aurt_bit_drawn
