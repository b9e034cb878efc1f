* AURT column slice, bit 0 with the replica column

.subckt aurt_slice din wr rd pre_n cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 sae bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 q rwl trip vdd_precharge vdd_sense vdd_write vdd_replica vdda vss
xbit din wr rd pre_n cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 sae bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 q vdd_precharge vdd_sense vdd_write vss aurt_bit
xreplica rwl pre_n trip vdd_replica vdda vss aurt_replica
.ends aurt_slice
