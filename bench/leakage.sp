AURT standby array leakage bench (written by scripts/gen_benches.py)

.include $ROOT/netlist/aurt_bitcell.sp
.include $ROOT/netlist/aurt_array.sp
.include $ROOT/netlist/aurt_precharge.sp
.include $ROOT/netlist/aurt_decoder.sp

* supplies; the precharge has its own so that the bitline current is seen
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
vvpre vpre 0 {vdd}

* standby controls through kit buffers: precharge on, no access
xbpre 0 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_2
xbacc 0 0 0 vdd vdd acc sky130_fd_sc_hd__buf_2
xbrd 0 0 0 vdd vdd rd sky130_fd_sc_hd__buf_2
xbtrip 0 0 0 vdd vdd trip sky130_fd_sc_hd__buf_2
xbra0 0 0 0 vdd vdd ra0 sky130_fd_sc_hd__buf_2
xbra1 0 0 0 vdd vdd ra1 sky130_fd_sc_hd__buf_2
xbra2 0 0 0 vdd vdd ra2 sky130_fd_sc_hd__buf_2
xbra3 0 0 0 vdd vdd ra3 sky130_fd_sc_hd__buf_2

* array with its precharge and row decoder
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda 0 aurt_array
xpre0 bl0 blb0 pre_n vpre aurt_precharge
xpre1 bl1 blb1 pre_n vpre aurt_precharge
xpre2 bl2 blb2 pre_n vpre aurt_precharge
xpre3 bl3 blb3 pre_n vpre aurt_precharge
xpre4 bl4 blb4 pre_n vpre aurt_precharge
xpre5 bl5 blb5 pre_n vpre aurt_precharge
xpre6 bl6 blb6 pre_n vpre aurt_precharge
xpre7 bl7 blb7 pre_n vpre aurt_precharge
xpre8 bl8 blb8 pre_n vpre aurt_precharge
xpre9 bl9 blb9 pre_n vpre aurt_precharge
xpre10 bl10 blb10 pre_n vpre aurt_precharge
xpre11 bl11 blb11 pre_n vpre aurt_precharge
xpre12 bl12 blb12 pre_n vpre aurt_precharge
xpre13 bl13 blb13 pre_n vpre aurt_precharge
xpre14 bl14 blb14 pre_n vpre aurt_precharge
xpre15 bl15 blb15 pre_n vpre aurt_precharge
xdec ra0 ra1 ra2 ra3 acc rd trip rwl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 aurt_decoder

* start in the checkerboard with the wordline drivers off
.ic v(xarray.xc0_0.q)=0 v(xarray.xc0_0.qb)={vdd}
.ic v(xarray.xc0_1.q)={vdd} v(xarray.xc0_1.qb)=0
.ic v(xarray.xc0_2.q)=0 v(xarray.xc0_2.qb)={vdd}
.ic v(xarray.xc0_3.q)={vdd} v(xarray.xc0_3.qb)=0
.ic v(xarray.xc0_4.q)=0 v(xarray.xc0_4.qb)={vdd}
.ic v(xarray.xc0_5.q)={vdd} v(xarray.xc0_5.qb)=0
.ic v(xarray.xc0_6.q)=0 v(xarray.xc0_6.qb)={vdd}
.ic v(xarray.xc0_7.q)={vdd} v(xarray.xc0_7.qb)=0
.ic v(xarray.xc0_8.q)=0 v(xarray.xc0_8.qb)={vdd}
.ic v(xarray.xc0_9.q)={vdd} v(xarray.xc0_9.qb)=0
.ic v(xarray.xc0_10.q)=0 v(xarray.xc0_10.qb)={vdd}
.ic v(xarray.xc0_11.q)={vdd} v(xarray.xc0_11.qb)=0
.ic v(xarray.xc0_12.q)=0 v(xarray.xc0_12.qb)={vdd}
.ic v(xarray.xc0_13.q)={vdd} v(xarray.xc0_13.qb)=0
.ic v(xarray.xc0_14.q)=0 v(xarray.xc0_14.qb)={vdd}
.ic v(xarray.xc0_15.q)={vdd} v(xarray.xc0_15.qb)=0
.ic v(xarray.xc1_0.q)={vdd} v(xarray.xc1_0.qb)=0
.ic v(xarray.xc1_1.q)=0 v(xarray.xc1_1.qb)={vdd}
.ic v(xarray.xc1_2.q)={vdd} v(xarray.xc1_2.qb)=0
.ic v(xarray.xc1_3.q)=0 v(xarray.xc1_3.qb)={vdd}
.ic v(xarray.xc1_4.q)={vdd} v(xarray.xc1_4.qb)=0
.ic v(xarray.xc1_5.q)=0 v(xarray.xc1_5.qb)={vdd}
.ic v(xarray.xc1_6.q)={vdd} v(xarray.xc1_6.qb)=0
.ic v(xarray.xc1_7.q)=0 v(xarray.xc1_7.qb)={vdd}
.ic v(xarray.xc1_8.q)={vdd} v(xarray.xc1_8.qb)=0
.ic v(xarray.xc1_9.q)=0 v(xarray.xc1_9.qb)={vdd}
.ic v(xarray.xc1_10.q)={vdd} v(xarray.xc1_10.qb)=0
.ic v(xarray.xc1_11.q)=0 v(xarray.xc1_11.qb)={vdd}
.ic v(xarray.xc1_12.q)={vdd} v(xarray.xc1_12.qb)=0
.ic v(xarray.xc1_13.q)=0 v(xarray.xc1_13.qb)={vdd}
.ic v(xarray.xc1_14.q)={vdd} v(xarray.xc1_14.qb)=0
.ic v(xarray.xc1_15.q)=0 v(xarray.xc1_15.qb)={vdd}
.ic v(xarray.xc2_0.q)=0 v(xarray.xc2_0.qb)={vdd}
.ic v(xarray.xc2_1.q)={vdd} v(xarray.xc2_1.qb)=0
.ic v(xarray.xc2_2.q)=0 v(xarray.xc2_2.qb)={vdd}
.ic v(xarray.xc2_3.q)={vdd} v(xarray.xc2_3.qb)=0
.ic v(xarray.xc2_4.q)=0 v(xarray.xc2_4.qb)={vdd}
.ic v(xarray.xc2_5.q)={vdd} v(xarray.xc2_5.qb)=0
.ic v(xarray.xc2_6.q)=0 v(xarray.xc2_6.qb)={vdd}
.ic v(xarray.xc2_7.q)={vdd} v(xarray.xc2_7.qb)=0
.ic v(xarray.xc2_8.q)=0 v(xarray.xc2_8.qb)={vdd}
.ic v(xarray.xc2_9.q)={vdd} v(xarray.xc2_9.qb)=0
.ic v(xarray.xc2_10.q)=0 v(xarray.xc2_10.qb)={vdd}
.ic v(xarray.xc2_11.q)={vdd} v(xarray.xc2_11.qb)=0
.ic v(xarray.xc2_12.q)=0 v(xarray.xc2_12.qb)={vdd}
.ic v(xarray.xc2_13.q)={vdd} v(xarray.xc2_13.qb)=0
.ic v(xarray.xc2_14.q)=0 v(xarray.xc2_14.qb)={vdd}
.ic v(xarray.xc2_15.q)={vdd} v(xarray.xc2_15.qb)=0
.ic v(xarray.xc3_0.q)={vdd} v(xarray.xc3_0.qb)=0
.ic v(xarray.xc3_1.q)=0 v(xarray.xc3_1.qb)={vdd}
.ic v(xarray.xc3_2.q)={vdd} v(xarray.xc3_2.qb)=0
.ic v(xarray.xc3_3.q)=0 v(xarray.xc3_3.qb)={vdd}
.ic v(xarray.xc3_4.q)={vdd} v(xarray.xc3_4.qb)=0
.ic v(xarray.xc3_5.q)=0 v(xarray.xc3_5.qb)={vdd}
.ic v(xarray.xc3_6.q)={vdd} v(xarray.xc3_6.qb)=0
.ic v(xarray.xc3_7.q)=0 v(xarray.xc3_7.qb)={vdd}
.ic v(xarray.xc3_8.q)={vdd} v(xarray.xc3_8.qb)=0
.ic v(xarray.xc3_9.q)=0 v(xarray.xc3_9.qb)={vdd}
.ic v(xarray.xc3_10.q)={vdd} v(xarray.xc3_10.qb)=0
.ic v(xarray.xc3_11.q)=0 v(xarray.xc3_11.qb)={vdd}
.ic v(xarray.xc3_12.q)={vdd} v(xarray.xc3_12.qb)=0
.ic v(xarray.xc3_13.q)=0 v(xarray.xc3_13.qb)={vdd}
.ic v(xarray.xc3_14.q)={vdd} v(xarray.xc3_14.qb)=0
.ic v(xarray.xc3_15.q)=0 v(xarray.xc3_15.qb)={vdd}
.ic v(xarray.xc4_0.q)=0 v(xarray.xc4_0.qb)={vdd}
.ic v(xarray.xc4_1.q)={vdd} v(xarray.xc4_1.qb)=0
.ic v(xarray.xc4_2.q)=0 v(xarray.xc4_2.qb)={vdd}
.ic v(xarray.xc4_3.q)={vdd} v(xarray.xc4_3.qb)=0
.ic v(xarray.xc4_4.q)=0 v(xarray.xc4_4.qb)={vdd}
.ic v(xarray.xc4_5.q)={vdd} v(xarray.xc4_5.qb)=0
.ic v(xarray.xc4_6.q)=0 v(xarray.xc4_6.qb)={vdd}
.ic v(xarray.xc4_7.q)={vdd} v(xarray.xc4_7.qb)=0
.ic v(xarray.xc4_8.q)=0 v(xarray.xc4_8.qb)={vdd}
.ic v(xarray.xc4_9.q)={vdd} v(xarray.xc4_9.qb)=0
.ic v(xarray.xc4_10.q)=0 v(xarray.xc4_10.qb)={vdd}
.ic v(xarray.xc4_11.q)={vdd} v(xarray.xc4_11.qb)=0
.ic v(xarray.xc4_12.q)=0 v(xarray.xc4_12.qb)={vdd}
.ic v(xarray.xc4_13.q)={vdd} v(xarray.xc4_13.qb)=0
.ic v(xarray.xc4_14.q)=0 v(xarray.xc4_14.qb)={vdd}
.ic v(xarray.xc4_15.q)={vdd} v(xarray.xc4_15.qb)=0
.ic v(xarray.xc5_0.q)={vdd} v(xarray.xc5_0.qb)=0
.ic v(xarray.xc5_1.q)=0 v(xarray.xc5_1.qb)={vdd}
.ic v(xarray.xc5_2.q)={vdd} v(xarray.xc5_2.qb)=0
.ic v(xarray.xc5_3.q)=0 v(xarray.xc5_3.qb)={vdd}
.ic v(xarray.xc5_4.q)={vdd} v(xarray.xc5_4.qb)=0
.ic v(xarray.xc5_5.q)=0 v(xarray.xc5_5.qb)={vdd}
.ic v(xarray.xc5_6.q)={vdd} v(xarray.xc5_6.qb)=0
.ic v(xarray.xc5_7.q)=0 v(xarray.xc5_7.qb)={vdd}
.ic v(xarray.xc5_8.q)={vdd} v(xarray.xc5_8.qb)=0
.ic v(xarray.xc5_9.q)=0 v(xarray.xc5_9.qb)={vdd}
.ic v(xarray.xc5_10.q)={vdd} v(xarray.xc5_10.qb)=0
.ic v(xarray.xc5_11.q)=0 v(xarray.xc5_11.qb)={vdd}
.ic v(xarray.xc5_12.q)={vdd} v(xarray.xc5_12.qb)=0
.ic v(xarray.xc5_13.q)=0 v(xarray.xc5_13.qb)={vdd}
.ic v(xarray.xc5_14.q)={vdd} v(xarray.xc5_14.qb)=0
.ic v(xarray.xc5_15.q)=0 v(xarray.xc5_15.qb)={vdd}
.ic v(xarray.xc6_0.q)=0 v(xarray.xc6_0.qb)={vdd}
.ic v(xarray.xc6_1.q)={vdd} v(xarray.xc6_1.qb)=0
.ic v(xarray.xc6_2.q)=0 v(xarray.xc6_2.qb)={vdd}
.ic v(xarray.xc6_3.q)={vdd} v(xarray.xc6_3.qb)=0
.ic v(xarray.xc6_4.q)=0 v(xarray.xc6_4.qb)={vdd}
.ic v(xarray.xc6_5.q)={vdd} v(xarray.xc6_5.qb)=0
.ic v(xarray.xc6_6.q)=0 v(xarray.xc6_6.qb)={vdd}
.ic v(xarray.xc6_7.q)={vdd} v(xarray.xc6_7.qb)=0
.ic v(xarray.xc6_8.q)=0 v(xarray.xc6_8.qb)={vdd}
.ic v(xarray.xc6_9.q)={vdd} v(xarray.xc6_9.qb)=0
.ic v(xarray.xc6_10.q)=0 v(xarray.xc6_10.qb)={vdd}
.ic v(xarray.xc6_11.q)={vdd} v(xarray.xc6_11.qb)=0
.ic v(xarray.xc6_12.q)=0 v(xarray.xc6_12.qb)={vdd}
.ic v(xarray.xc6_13.q)={vdd} v(xarray.xc6_13.qb)=0
.ic v(xarray.xc6_14.q)=0 v(xarray.xc6_14.qb)={vdd}
.ic v(xarray.xc6_15.q)={vdd} v(xarray.xc6_15.qb)=0
.ic v(xarray.xc7_0.q)={vdd} v(xarray.xc7_0.qb)=0
.ic v(xarray.xc7_1.q)=0 v(xarray.xc7_1.qb)={vdd}
.ic v(xarray.xc7_2.q)={vdd} v(xarray.xc7_2.qb)=0
.ic v(xarray.xc7_3.q)=0 v(xarray.xc7_3.qb)={vdd}
.ic v(xarray.xc7_4.q)={vdd} v(xarray.xc7_4.qb)=0
.ic v(xarray.xc7_5.q)=0 v(xarray.xc7_5.qb)={vdd}
.ic v(xarray.xc7_6.q)={vdd} v(xarray.xc7_6.qb)=0
.ic v(xarray.xc7_7.q)=0 v(xarray.xc7_7.qb)={vdd}
.ic v(xarray.xc7_8.q)={vdd} v(xarray.xc7_8.qb)=0
.ic v(xarray.xc7_9.q)=0 v(xarray.xc7_9.qb)={vdd}
.ic v(xarray.xc7_10.q)={vdd} v(xarray.xc7_10.qb)=0
.ic v(xarray.xc7_11.q)=0 v(xarray.xc7_11.qb)={vdd}
.ic v(xarray.xc7_12.q)={vdd} v(xarray.xc7_12.qb)=0
.ic v(xarray.xc7_13.q)=0 v(xarray.xc7_13.qb)={vdd}
.ic v(xarray.xc7_14.q)={vdd} v(xarray.xc7_14.qb)=0
.ic v(xarray.xc7_15.q)=0 v(xarray.xc7_15.qb)={vdd}
.ic v(xarray.xc8_0.q)=0 v(xarray.xc8_0.qb)={vdd}
.ic v(xarray.xc8_1.q)={vdd} v(xarray.xc8_1.qb)=0
.ic v(xarray.xc8_2.q)=0 v(xarray.xc8_2.qb)={vdd}
.ic v(xarray.xc8_3.q)={vdd} v(xarray.xc8_3.qb)=0
.ic v(xarray.xc8_4.q)=0 v(xarray.xc8_4.qb)={vdd}
.ic v(xarray.xc8_5.q)={vdd} v(xarray.xc8_5.qb)=0
.ic v(xarray.xc8_6.q)=0 v(xarray.xc8_6.qb)={vdd}
.ic v(xarray.xc8_7.q)={vdd} v(xarray.xc8_7.qb)=0
.ic v(xarray.xc8_8.q)=0 v(xarray.xc8_8.qb)={vdd}
.ic v(xarray.xc8_9.q)={vdd} v(xarray.xc8_9.qb)=0
.ic v(xarray.xc8_10.q)=0 v(xarray.xc8_10.qb)={vdd}
.ic v(xarray.xc8_11.q)={vdd} v(xarray.xc8_11.qb)=0
.ic v(xarray.xc8_12.q)=0 v(xarray.xc8_12.qb)={vdd}
.ic v(xarray.xc8_13.q)={vdd} v(xarray.xc8_13.qb)=0
.ic v(xarray.xc8_14.q)=0 v(xarray.xc8_14.qb)={vdd}
.ic v(xarray.xc8_15.q)={vdd} v(xarray.xc8_15.qb)=0
.ic v(xarray.xc9_0.q)={vdd} v(xarray.xc9_0.qb)=0
.ic v(xarray.xc9_1.q)=0 v(xarray.xc9_1.qb)={vdd}
.ic v(xarray.xc9_2.q)={vdd} v(xarray.xc9_2.qb)=0
.ic v(xarray.xc9_3.q)=0 v(xarray.xc9_3.qb)={vdd}
.ic v(xarray.xc9_4.q)={vdd} v(xarray.xc9_4.qb)=0
.ic v(xarray.xc9_5.q)=0 v(xarray.xc9_5.qb)={vdd}
.ic v(xarray.xc9_6.q)={vdd} v(xarray.xc9_6.qb)=0
.ic v(xarray.xc9_7.q)=0 v(xarray.xc9_7.qb)={vdd}
.ic v(xarray.xc9_8.q)={vdd} v(xarray.xc9_8.qb)=0
.ic v(xarray.xc9_9.q)=0 v(xarray.xc9_9.qb)={vdd}
.ic v(xarray.xc9_10.q)={vdd} v(xarray.xc9_10.qb)=0
.ic v(xarray.xc9_11.q)=0 v(xarray.xc9_11.qb)={vdd}
.ic v(xarray.xc9_12.q)={vdd} v(xarray.xc9_12.qb)=0
.ic v(xarray.xc9_13.q)=0 v(xarray.xc9_13.qb)={vdd}
.ic v(xarray.xc9_14.q)={vdd} v(xarray.xc9_14.qb)=0
.ic v(xarray.xc9_15.q)=0 v(xarray.xc9_15.qb)={vdd}
.ic v(xarray.xc10_0.q)=0 v(xarray.xc10_0.qb)={vdd}
.ic v(xarray.xc10_1.q)={vdd} v(xarray.xc10_1.qb)=0
.ic v(xarray.xc10_2.q)=0 v(xarray.xc10_2.qb)={vdd}
.ic v(xarray.xc10_3.q)={vdd} v(xarray.xc10_3.qb)=0
.ic v(xarray.xc10_4.q)=0 v(xarray.xc10_4.qb)={vdd}
.ic v(xarray.xc10_5.q)={vdd} v(xarray.xc10_5.qb)=0
.ic v(xarray.xc10_6.q)=0 v(xarray.xc10_6.qb)={vdd}
.ic v(xarray.xc10_7.q)={vdd} v(xarray.xc10_7.qb)=0
.ic v(xarray.xc10_8.q)=0 v(xarray.xc10_8.qb)={vdd}
.ic v(xarray.xc10_9.q)={vdd} v(xarray.xc10_9.qb)=0
.ic v(xarray.xc10_10.q)=0 v(xarray.xc10_10.qb)={vdd}
.ic v(xarray.xc10_11.q)={vdd} v(xarray.xc10_11.qb)=0
.ic v(xarray.xc10_12.q)=0 v(xarray.xc10_12.qb)={vdd}
.ic v(xarray.xc10_13.q)={vdd} v(xarray.xc10_13.qb)=0
.ic v(xarray.xc10_14.q)=0 v(xarray.xc10_14.qb)={vdd}
.ic v(xarray.xc10_15.q)={vdd} v(xarray.xc10_15.qb)=0
.ic v(xarray.xc11_0.q)={vdd} v(xarray.xc11_0.qb)=0
.ic v(xarray.xc11_1.q)=0 v(xarray.xc11_1.qb)={vdd}
.ic v(xarray.xc11_2.q)={vdd} v(xarray.xc11_2.qb)=0
.ic v(xarray.xc11_3.q)=0 v(xarray.xc11_3.qb)={vdd}
.ic v(xarray.xc11_4.q)={vdd} v(xarray.xc11_4.qb)=0
.ic v(xarray.xc11_5.q)=0 v(xarray.xc11_5.qb)={vdd}
.ic v(xarray.xc11_6.q)={vdd} v(xarray.xc11_6.qb)=0
.ic v(xarray.xc11_7.q)=0 v(xarray.xc11_7.qb)={vdd}
.ic v(xarray.xc11_8.q)={vdd} v(xarray.xc11_8.qb)=0
.ic v(xarray.xc11_9.q)=0 v(xarray.xc11_9.qb)={vdd}
.ic v(xarray.xc11_10.q)={vdd} v(xarray.xc11_10.qb)=0
.ic v(xarray.xc11_11.q)=0 v(xarray.xc11_11.qb)={vdd}
.ic v(xarray.xc11_12.q)={vdd} v(xarray.xc11_12.qb)=0
.ic v(xarray.xc11_13.q)=0 v(xarray.xc11_13.qb)={vdd}
.ic v(xarray.xc11_14.q)={vdd} v(xarray.xc11_14.qb)=0
.ic v(xarray.xc11_15.q)=0 v(xarray.xc11_15.qb)={vdd}
.ic v(xarray.xc12_0.q)=0 v(xarray.xc12_0.qb)={vdd}
.ic v(xarray.xc12_1.q)={vdd} v(xarray.xc12_1.qb)=0
.ic v(xarray.xc12_2.q)=0 v(xarray.xc12_2.qb)={vdd}
.ic v(xarray.xc12_3.q)={vdd} v(xarray.xc12_3.qb)=0
.ic v(xarray.xc12_4.q)=0 v(xarray.xc12_4.qb)={vdd}
.ic v(xarray.xc12_5.q)={vdd} v(xarray.xc12_5.qb)=0
.ic v(xarray.xc12_6.q)=0 v(xarray.xc12_6.qb)={vdd}
.ic v(xarray.xc12_7.q)={vdd} v(xarray.xc12_7.qb)=0
.ic v(xarray.xc12_8.q)=0 v(xarray.xc12_8.qb)={vdd}
.ic v(xarray.xc12_9.q)={vdd} v(xarray.xc12_9.qb)=0
.ic v(xarray.xc12_10.q)=0 v(xarray.xc12_10.qb)={vdd}
.ic v(xarray.xc12_11.q)={vdd} v(xarray.xc12_11.qb)=0
.ic v(xarray.xc12_12.q)=0 v(xarray.xc12_12.qb)={vdd}
.ic v(xarray.xc12_13.q)={vdd} v(xarray.xc12_13.qb)=0
.ic v(xarray.xc12_14.q)=0 v(xarray.xc12_14.qb)={vdd}
.ic v(xarray.xc12_15.q)={vdd} v(xarray.xc12_15.qb)=0
.ic v(xarray.xc13_0.q)={vdd} v(xarray.xc13_0.qb)=0
.ic v(xarray.xc13_1.q)=0 v(xarray.xc13_1.qb)={vdd}
.ic v(xarray.xc13_2.q)={vdd} v(xarray.xc13_2.qb)=0
.ic v(xarray.xc13_3.q)=0 v(xarray.xc13_3.qb)={vdd}
.ic v(xarray.xc13_4.q)={vdd} v(xarray.xc13_4.qb)=0
.ic v(xarray.xc13_5.q)=0 v(xarray.xc13_5.qb)={vdd}
.ic v(xarray.xc13_6.q)={vdd} v(xarray.xc13_6.qb)=0
.ic v(xarray.xc13_7.q)=0 v(xarray.xc13_7.qb)={vdd}
.ic v(xarray.xc13_8.q)={vdd} v(xarray.xc13_8.qb)=0
.ic v(xarray.xc13_9.q)=0 v(xarray.xc13_9.qb)={vdd}
.ic v(xarray.xc13_10.q)={vdd} v(xarray.xc13_10.qb)=0
.ic v(xarray.xc13_11.q)=0 v(xarray.xc13_11.qb)={vdd}
.ic v(xarray.xc13_12.q)={vdd} v(xarray.xc13_12.qb)=0
.ic v(xarray.xc13_13.q)=0 v(xarray.xc13_13.qb)={vdd}
.ic v(xarray.xc13_14.q)={vdd} v(xarray.xc13_14.qb)=0
.ic v(xarray.xc13_15.q)=0 v(xarray.xc13_15.qb)={vdd}
.ic v(xarray.xc14_0.q)=0 v(xarray.xc14_0.qb)={vdd}
.ic v(xarray.xc14_1.q)={vdd} v(xarray.xc14_1.qb)=0
.ic v(xarray.xc14_2.q)=0 v(xarray.xc14_2.qb)={vdd}
.ic v(xarray.xc14_3.q)={vdd} v(xarray.xc14_3.qb)=0
.ic v(xarray.xc14_4.q)=0 v(xarray.xc14_4.qb)={vdd}
.ic v(xarray.xc14_5.q)={vdd} v(xarray.xc14_5.qb)=0
.ic v(xarray.xc14_6.q)=0 v(xarray.xc14_6.qb)={vdd}
.ic v(xarray.xc14_7.q)={vdd} v(xarray.xc14_7.qb)=0
.ic v(xarray.xc14_8.q)=0 v(xarray.xc14_8.qb)={vdd}
.ic v(xarray.xc14_9.q)={vdd} v(xarray.xc14_9.qb)=0
.ic v(xarray.xc14_10.q)=0 v(xarray.xc14_10.qb)={vdd}
.ic v(xarray.xc14_11.q)={vdd} v(xarray.xc14_11.qb)=0
.ic v(xarray.xc14_12.q)=0 v(xarray.xc14_12.qb)={vdd}
.ic v(xarray.xc14_13.q)={vdd} v(xarray.xc14_13.qb)=0
.ic v(xarray.xc14_14.q)=0 v(xarray.xc14_14.qb)={vdd}
.ic v(xarray.xc14_15.q)={vdd} v(xarray.xc14_15.qb)=0
.ic v(xarray.xc15_0.q)={vdd} v(xarray.xc15_0.qb)=0
.ic v(xarray.xc15_1.q)=0 v(xarray.xc15_1.qb)={vdd}
.ic v(xarray.xc15_2.q)={vdd} v(xarray.xc15_2.qb)=0
.ic v(xarray.xc15_3.q)=0 v(xarray.xc15_3.qb)={vdd}
.ic v(xarray.xc15_4.q)={vdd} v(xarray.xc15_4.qb)=0
.ic v(xarray.xc15_5.q)=0 v(xarray.xc15_5.qb)={vdd}
.ic v(xarray.xc15_6.q)={vdd} v(xarray.xc15_6.qb)=0
.ic v(xarray.xc15_7.q)=0 v(xarray.xc15_7.qb)={vdd}
.ic v(xarray.xc15_8.q)={vdd} v(xarray.xc15_8.qb)=0
.ic v(xarray.xc15_9.q)=0 v(xarray.xc15_9.qb)={vdd}
.ic v(xarray.xc15_10.q)={vdd} v(xarray.xc15_10.qb)=0
.ic v(xarray.xc15_11.q)=0 v(xarray.xc15_11.qb)={vdd}
.ic v(xarray.xc15_12.q)={vdd} v(xarray.xc15_12.qb)=0
.ic v(xarray.xc15_13.q)=0 v(xarray.xc15_13.qb)={vdd}
.ic v(xarray.xc15_14.q)={vdd} v(xarray.xc15_14.qb)=0
.ic v(xarray.xc15_15.q)=0 v(xarray.xc15_15.qb)={vdd}
.ic v(xdec.wln0)={vdd} v(xdec.wln1)={vdd} v(xdec.wln2)={vdd} v(xdec.wln3)={vdd} v(xdec.wln4)={vdd} v(xdec.wln5)={vdd} v(xdec.wln6)={vdd} v(xdec.wln7)={vdd} v(xdec.wln8)={vdd} v(xdec.wln9)={vdd} v(xdec.wln10)={vdd} v(xdec.wln11)={vdd} v(xdec.wln12)={vdd} v(xdec.wln13)={vdd} v(xdec.wln14)={vdd} v(xdec.wln15)={vdd} v(xdec.rwln)={vdd}
.ic v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd} v(bl2)={vdd} v(blb2)={vdd} v(bl3)={vdd} v(blb3)={vdd} v(bl4)={vdd} v(blb4)={vdd} v(bl5)={vdd} v(blb5)={vdd} v(bl6)={vdd} v(blb6)={vdd} v(bl7)={vdd} v(blb7)={vdd} v(bl8)={vdd} v(blb8)={vdd} v(bl9)={vdd} v(blb9)={vdd} v(bl10)={vdd} v(blb10)={vdd} v(bl11)={vdd} v(blb11)={vdd} v(bl12)={vdd} v(blb12)={vdd} v(bl13)={vdd} v(blb13)={vdd} v(bl14)={vdd} v(blb14)={vdd} v(bl15)={vdd} v(blb15)={vdd}

.control
set num_threads=1
save i(vvdda) i(vvpre) vdd
tran 1n 220n 0 2n uic
meas tran array_a avg i(vvdda) from=200n to=220n
meas tran bitline_a avg i(vvpre) from=200n to=220n
let leak = -(array_a + bitline_a) * 1e9
echo "array_na = $&leak"
let leak = -bitline_a * 1e9
echo "bitline_na = $&leak"
.endc
.end
