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

.ends aurt_bit
