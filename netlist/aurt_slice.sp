* AURT column slice

* Bits 0 and 1 abutted, the replica beside bit 0 and one array row over the two bits.
* The replica's periphery shares its n-wells with bit 0's precharge and sense, so vdd feeds all
* three; the bits' write drivers keep their own supply.
.subckt aurt_slice din0 din1 wr rd pre_n cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 sae bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 q0 q1 wl rwl trip vdd vdd_write vdda vss
xbit0 din0 wr rd pre_n cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 sae bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 q0 vdd vdd vdd_write vss aurt_bit
xbit1 din1 wr rd pre_n cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 sae bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 q1 vdd vdd vdd_write vss aurt_bit
xreplica rwl pre_n trip vdd vdda vss aurt_replica

* array row next to the periphery
xcell0 bl0 blb0 wl vdda vss aurt_bitcell
xcell1 bl1 blb1 wl vdda vss aurt_bitcell
xcell2 bl2 blb2 wl vdda vss aurt_bitcell
xcell3 bl3 blb3 wl vdda vss aurt_bitcell
xcell4 bl4 blb4 wl vdda vss aurt_bitcell
xcell5 bl5 blb5 wl vdda vss aurt_bitcell
xcell6 bl6 blb6 wl vdda vss aurt_bitcell
xcell7 bl7 blb7 wl vdda vss aurt_bitcell
.ends aurt_slice
