AURT read bench (written by scripts/gen_benches.py)

.include $ROOT/netlist/aurt_macro.sp
.include $ROOT/build/rtl/aurt_ctrl.sp

* supplies
* The array supply is on from the start, so that the stored words hold while the
* periphery ramps up.
vvdd vdd 0 pwl(0 0 2n {vdd})
vvdda vdda 0 {vdd}
vvddio vddio 0 pwl(0 0 2n {vdd})

* words stored before the run
.ic v(xmacro.xarray.xc0_0.q)=0 v(xmacro.xarray.xc0_0.qb)={vdd} v(xmacro.xarray.xc0_4.q)=0 v(xmacro.xarray.xc0_4.qb)={vdd} v(xmacro.xarray.xc0_8.q)=0 v(xmacro.xarray.xc0_8.qb)={vdd} v(xmacro.xarray.xc0_12.q)=0 v(xmacro.xarray.xc0_12.qb)={vdd} v(xmacro.xarray.xc0_1.q)={vdd} v(xmacro.xarray.xc0_1.qb)=0 v(xmacro.xarray.xc0_5.q)={vdd} v(xmacro.xarray.xc0_5.qb)=0 v(xmacro.xarray.xc0_9.q)={vdd} v(xmacro.xarray.xc0_9.qb)=0 v(xmacro.xarray.xc0_13.q)={vdd} v(xmacro.xarray.xc0_13.qb)=0 v(xmacro.xarray.xc0_2.q)=0 v(xmacro.xarray.xc0_2.qb)={vdd} v(xmacro.xarray.xc0_6.q)=0 v(xmacro.xarray.xc0_6.qb)={vdd} v(xmacro.xarray.xc0_10.q)=0 v(xmacro.xarray.xc0_10.qb)={vdd} v(xmacro.xarray.xc0_14.q)=0 v(xmacro.xarray.xc0_14.qb)={vdd} v(xmacro.xarray.xc0_3.q)={vdd} v(xmacro.xarray.xc0_3.qb)=0 v(xmacro.xarray.xc0_7.q)={vdd} v(xmacro.xarray.xc0_7.qb)=0 v(xmacro.xarray.xc0_11.q)={vdd} v(xmacro.xarray.xc0_11.qb)=0 v(xmacro.xarray.xc0_15.q)={vdd} v(xmacro.xarray.xc0_15.qb)=0
.ic v(xmacro.xarray.xc1_0.q)={vdd} v(xmacro.xarray.xc1_0.qb)=0 v(xmacro.xarray.xc1_4.q)={vdd} v(xmacro.xarray.xc1_4.qb)=0 v(xmacro.xarray.xc1_8.q)={vdd} v(xmacro.xarray.xc1_8.qb)=0 v(xmacro.xarray.xc1_12.q)={vdd} v(xmacro.xarray.xc1_12.qb)=0 v(xmacro.xarray.xc1_1.q)=0 v(xmacro.xarray.xc1_1.qb)={vdd} v(xmacro.xarray.xc1_5.q)=0 v(xmacro.xarray.xc1_5.qb)={vdd} v(xmacro.xarray.xc1_9.q)=0 v(xmacro.xarray.xc1_9.qb)={vdd} v(xmacro.xarray.xc1_13.q)=0 v(xmacro.xarray.xc1_13.qb)={vdd} v(xmacro.xarray.xc1_2.q)=0 v(xmacro.xarray.xc1_2.qb)={vdd} v(xmacro.xarray.xc1_6.q)=0 v(xmacro.xarray.xc1_6.qb)={vdd} v(xmacro.xarray.xc1_10.q)=0 v(xmacro.xarray.xc1_10.qb)={vdd} v(xmacro.xarray.xc1_14.q)=0 v(xmacro.xarray.xc1_14.qb)={vdd} v(xmacro.xarray.xc1_3.q)={vdd} v(xmacro.xarray.xc1_3.qb)=0 v(xmacro.xarray.xc1_7.q)={vdd} v(xmacro.xarray.xc1_7.qb)=0 v(xmacro.xarray.xc1_11.q)={vdd} v(xmacro.xarray.xc1_11.qb)=0 v(xmacro.xarray.xc1_15.q)={vdd} v(xmacro.xarray.xc1_15.qb)=0
.ic v(xmacro.xarray.xc2_0.q)=0 v(xmacro.xarray.xc2_0.qb)={vdd} v(xmacro.xarray.xc2_4.q)=0 v(xmacro.xarray.xc2_4.qb)={vdd} v(xmacro.xarray.xc2_8.q)=0 v(xmacro.xarray.xc2_8.qb)={vdd} v(xmacro.xarray.xc2_12.q)=0 v(xmacro.xarray.xc2_12.qb)={vdd} v(xmacro.xarray.xc2_1.q)={vdd} v(xmacro.xarray.xc2_1.qb)=0 v(xmacro.xarray.xc2_5.q)={vdd} v(xmacro.xarray.xc2_5.qb)=0 v(xmacro.xarray.xc2_9.q)={vdd} v(xmacro.xarray.xc2_9.qb)=0 v(xmacro.xarray.xc2_13.q)={vdd} v(xmacro.xarray.xc2_13.qb)=0 v(xmacro.xarray.xc2_2.q)=0 v(xmacro.xarray.xc2_2.qb)={vdd} v(xmacro.xarray.xc2_6.q)=0 v(xmacro.xarray.xc2_6.qb)={vdd} v(xmacro.xarray.xc2_10.q)=0 v(xmacro.xarray.xc2_10.qb)={vdd} v(xmacro.xarray.xc2_14.q)=0 v(xmacro.xarray.xc2_14.qb)={vdd} v(xmacro.xarray.xc2_3.q)={vdd} v(xmacro.xarray.xc2_3.qb)=0 v(xmacro.xarray.xc2_7.q)={vdd} v(xmacro.xarray.xc2_7.qb)=0 v(xmacro.xarray.xc2_11.q)={vdd} v(xmacro.xarray.xc2_11.qb)=0 v(xmacro.xarray.xc2_15.q)={vdd} v(xmacro.xarray.xc2_15.qb)=0
.ic v(xmacro.xarray.xc3_0.q)={vdd} v(xmacro.xarray.xc3_0.qb)=0 v(xmacro.xarray.xc3_4.q)={vdd} v(xmacro.xarray.xc3_4.qb)=0 v(xmacro.xarray.xc3_8.q)={vdd} v(xmacro.xarray.xc3_8.qb)=0 v(xmacro.xarray.xc3_12.q)={vdd} v(xmacro.xarray.xc3_12.qb)=0 v(xmacro.xarray.xc3_1.q)=0 v(xmacro.xarray.xc3_1.qb)={vdd} v(xmacro.xarray.xc3_5.q)=0 v(xmacro.xarray.xc3_5.qb)={vdd} v(xmacro.xarray.xc3_9.q)=0 v(xmacro.xarray.xc3_9.qb)={vdd} v(xmacro.xarray.xc3_13.q)=0 v(xmacro.xarray.xc3_13.qb)={vdd} v(xmacro.xarray.xc3_2.q)=0 v(xmacro.xarray.xc3_2.qb)={vdd} v(xmacro.xarray.xc3_6.q)=0 v(xmacro.xarray.xc3_6.qb)={vdd} v(xmacro.xarray.xc3_10.q)=0 v(xmacro.xarray.xc3_10.qb)={vdd} v(xmacro.xarray.xc3_14.q)=0 v(xmacro.xarray.xc3_14.qb)={vdd} v(xmacro.xarray.xc3_3.q)={vdd} v(xmacro.xarray.xc3_3.qb)=0 v(xmacro.xarray.xc3_7.q)={vdd} v(xmacro.xarray.xc3_7.qb)=0 v(xmacro.xarray.xc3_11.q)={vdd} v(xmacro.xarray.xc3_11.qb)=0 v(xmacro.xarray.xc3_15.q)={vdd} v(xmacro.xarray.xc3_15.qb)=0
.ic v(xmacro.xarray.xc4_0.q)=0 v(xmacro.xarray.xc4_0.qb)={vdd} v(xmacro.xarray.xc4_4.q)=0 v(xmacro.xarray.xc4_4.qb)={vdd} v(xmacro.xarray.xc4_8.q)=0 v(xmacro.xarray.xc4_8.qb)={vdd} v(xmacro.xarray.xc4_12.q)=0 v(xmacro.xarray.xc4_12.qb)={vdd} v(xmacro.xarray.xc4_1.q)={vdd} v(xmacro.xarray.xc4_1.qb)=0 v(xmacro.xarray.xc4_5.q)={vdd} v(xmacro.xarray.xc4_5.qb)=0 v(xmacro.xarray.xc4_9.q)={vdd} v(xmacro.xarray.xc4_9.qb)=0 v(xmacro.xarray.xc4_13.q)={vdd} v(xmacro.xarray.xc4_13.qb)=0 v(xmacro.xarray.xc4_2.q)=0 v(xmacro.xarray.xc4_2.qb)={vdd} v(xmacro.xarray.xc4_6.q)=0 v(xmacro.xarray.xc4_6.qb)={vdd} v(xmacro.xarray.xc4_10.q)=0 v(xmacro.xarray.xc4_10.qb)={vdd} v(xmacro.xarray.xc4_14.q)=0 v(xmacro.xarray.xc4_14.qb)={vdd} v(xmacro.xarray.xc4_3.q)={vdd} v(xmacro.xarray.xc4_3.qb)=0 v(xmacro.xarray.xc4_7.q)={vdd} v(xmacro.xarray.xc4_7.qb)=0 v(xmacro.xarray.xc4_11.q)={vdd} v(xmacro.xarray.xc4_11.qb)=0 v(xmacro.xarray.xc4_15.q)={vdd} v(xmacro.xarray.xc4_15.qb)=0
.ic v(xmacro.xarray.xc5_0.q)={vdd} v(xmacro.xarray.xc5_0.qb)=0 v(xmacro.xarray.xc5_4.q)={vdd} v(xmacro.xarray.xc5_4.qb)=0 v(xmacro.xarray.xc5_8.q)={vdd} v(xmacro.xarray.xc5_8.qb)=0 v(xmacro.xarray.xc5_12.q)={vdd} v(xmacro.xarray.xc5_12.qb)=0 v(xmacro.xarray.xc5_1.q)=0 v(xmacro.xarray.xc5_1.qb)={vdd} v(xmacro.xarray.xc5_5.q)=0 v(xmacro.xarray.xc5_5.qb)={vdd} v(xmacro.xarray.xc5_9.q)=0 v(xmacro.xarray.xc5_9.qb)={vdd} v(xmacro.xarray.xc5_13.q)=0 v(xmacro.xarray.xc5_13.qb)={vdd} v(xmacro.xarray.xc5_2.q)=0 v(xmacro.xarray.xc5_2.qb)={vdd} v(xmacro.xarray.xc5_6.q)=0 v(xmacro.xarray.xc5_6.qb)={vdd} v(xmacro.xarray.xc5_10.q)=0 v(xmacro.xarray.xc5_10.qb)={vdd} v(xmacro.xarray.xc5_14.q)=0 v(xmacro.xarray.xc5_14.qb)={vdd} v(xmacro.xarray.xc5_3.q)={vdd} v(xmacro.xarray.xc5_3.qb)=0 v(xmacro.xarray.xc5_7.q)={vdd} v(xmacro.xarray.xc5_7.qb)=0 v(xmacro.xarray.xc5_11.q)={vdd} v(xmacro.xarray.xc5_11.qb)=0 v(xmacro.xarray.xc5_15.q)={vdd} v(xmacro.xarray.xc5_15.qb)=0
.ic v(xmacro.xarray.xc6_0.q)=0 v(xmacro.xarray.xc6_0.qb)={vdd} v(xmacro.xarray.xc6_4.q)=0 v(xmacro.xarray.xc6_4.qb)={vdd} v(xmacro.xarray.xc6_8.q)=0 v(xmacro.xarray.xc6_8.qb)={vdd} v(xmacro.xarray.xc6_12.q)=0 v(xmacro.xarray.xc6_12.qb)={vdd} v(xmacro.xarray.xc6_1.q)={vdd} v(xmacro.xarray.xc6_1.qb)=0 v(xmacro.xarray.xc6_5.q)={vdd} v(xmacro.xarray.xc6_5.qb)=0 v(xmacro.xarray.xc6_9.q)={vdd} v(xmacro.xarray.xc6_9.qb)=0 v(xmacro.xarray.xc6_13.q)={vdd} v(xmacro.xarray.xc6_13.qb)=0 v(xmacro.xarray.xc6_2.q)=0 v(xmacro.xarray.xc6_2.qb)={vdd} v(xmacro.xarray.xc6_6.q)=0 v(xmacro.xarray.xc6_6.qb)={vdd} v(xmacro.xarray.xc6_10.q)=0 v(xmacro.xarray.xc6_10.qb)={vdd} v(xmacro.xarray.xc6_14.q)=0 v(xmacro.xarray.xc6_14.qb)={vdd} v(xmacro.xarray.xc6_3.q)={vdd} v(xmacro.xarray.xc6_3.qb)=0 v(xmacro.xarray.xc6_7.q)={vdd} v(xmacro.xarray.xc6_7.qb)=0 v(xmacro.xarray.xc6_11.q)={vdd} v(xmacro.xarray.xc6_11.qb)=0 v(xmacro.xarray.xc6_15.q)={vdd} v(xmacro.xarray.xc6_15.qb)=0
.ic v(xmacro.xarray.xc7_0.q)={vdd} v(xmacro.xarray.xc7_0.qb)=0 v(xmacro.xarray.xc7_4.q)={vdd} v(xmacro.xarray.xc7_4.qb)=0 v(xmacro.xarray.xc7_8.q)={vdd} v(xmacro.xarray.xc7_8.qb)=0 v(xmacro.xarray.xc7_12.q)={vdd} v(xmacro.xarray.xc7_12.qb)=0 v(xmacro.xarray.xc7_1.q)=0 v(xmacro.xarray.xc7_1.qb)={vdd} v(xmacro.xarray.xc7_5.q)=0 v(xmacro.xarray.xc7_5.qb)={vdd} v(xmacro.xarray.xc7_9.q)=0 v(xmacro.xarray.xc7_9.qb)={vdd} v(xmacro.xarray.xc7_13.q)=0 v(xmacro.xarray.xc7_13.qb)={vdd} v(xmacro.xarray.xc7_2.q)=0 v(xmacro.xarray.xc7_2.qb)={vdd} v(xmacro.xarray.xc7_6.q)=0 v(xmacro.xarray.xc7_6.qb)={vdd} v(xmacro.xarray.xc7_10.q)=0 v(xmacro.xarray.xc7_10.qb)={vdd} v(xmacro.xarray.xc7_14.q)=0 v(xmacro.xarray.xc7_14.qb)={vdd} v(xmacro.xarray.xc7_3.q)={vdd} v(xmacro.xarray.xc7_3.qb)=0 v(xmacro.xarray.xc7_7.q)={vdd} v(xmacro.xarray.xc7_7.qb)=0 v(xmacro.xarray.xc7_11.q)={vdd} v(xmacro.xarray.xc7_11.qb)=0 v(xmacro.xarray.xc7_15.q)={vdd} v(xmacro.xarray.xc7_15.qb)=0
.ic v(xmacro.xarray.xc8_0.q)=0 v(xmacro.xarray.xc8_0.qb)={vdd} v(xmacro.xarray.xc8_4.q)=0 v(xmacro.xarray.xc8_4.qb)={vdd} v(xmacro.xarray.xc8_8.q)=0 v(xmacro.xarray.xc8_8.qb)={vdd} v(xmacro.xarray.xc8_12.q)=0 v(xmacro.xarray.xc8_12.qb)={vdd} v(xmacro.xarray.xc8_1.q)={vdd} v(xmacro.xarray.xc8_1.qb)=0 v(xmacro.xarray.xc8_5.q)={vdd} v(xmacro.xarray.xc8_5.qb)=0 v(xmacro.xarray.xc8_9.q)={vdd} v(xmacro.xarray.xc8_9.qb)=0 v(xmacro.xarray.xc8_13.q)={vdd} v(xmacro.xarray.xc8_13.qb)=0 v(xmacro.xarray.xc8_2.q)=0 v(xmacro.xarray.xc8_2.qb)={vdd} v(xmacro.xarray.xc8_6.q)=0 v(xmacro.xarray.xc8_6.qb)={vdd} v(xmacro.xarray.xc8_10.q)=0 v(xmacro.xarray.xc8_10.qb)={vdd} v(xmacro.xarray.xc8_14.q)=0 v(xmacro.xarray.xc8_14.qb)={vdd} v(xmacro.xarray.xc8_3.q)={vdd} v(xmacro.xarray.xc8_3.qb)=0 v(xmacro.xarray.xc8_7.q)={vdd} v(xmacro.xarray.xc8_7.qb)=0 v(xmacro.xarray.xc8_11.q)={vdd} v(xmacro.xarray.xc8_11.qb)=0 v(xmacro.xarray.xc8_15.q)={vdd} v(xmacro.xarray.xc8_15.qb)=0
.ic v(xmacro.xarray.xc9_0.q)={vdd} v(xmacro.xarray.xc9_0.qb)=0 v(xmacro.xarray.xc9_4.q)={vdd} v(xmacro.xarray.xc9_4.qb)=0 v(xmacro.xarray.xc9_8.q)={vdd} v(xmacro.xarray.xc9_8.qb)=0 v(xmacro.xarray.xc9_12.q)={vdd} v(xmacro.xarray.xc9_12.qb)=0 v(xmacro.xarray.xc9_1.q)=0 v(xmacro.xarray.xc9_1.qb)={vdd} v(xmacro.xarray.xc9_5.q)=0 v(xmacro.xarray.xc9_5.qb)={vdd} v(xmacro.xarray.xc9_9.q)=0 v(xmacro.xarray.xc9_9.qb)={vdd} v(xmacro.xarray.xc9_13.q)=0 v(xmacro.xarray.xc9_13.qb)={vdd} v(xmacro.xarray.xc9_2.q)=0 v(xmacro.xarray.xc9_2.qb)={vdd} v(xmacro.xarray.xc9_6.q)=0 v(xmacro.xarray.xc9_6.qb)={vdd} v(xmacro.xarray.xc9_10.q)=0 v(xmacro.xarray.xc9_10.qb)={vdd} v(xmacro.xarray.xc9_14.q)=0 v(xmacro.xarray.xc9_14.qb)={vdd} v(xmacro.xarray.xc9_3.q)={vdd} v(xmacro.xarray.xc9_3.qb)=0 v(xmacro.xarray.xc9_7.q)={vdd} v(xmacro.xarray.xc9_7.qb)=0 v(xmacro.xarray.xc9_11.q)={vdd} v(xmacro.xarray.xc9_11.qb)=0 v(xmacro.xarray.xc9_15.q)={vdd} v(xmacro.xarray.xc9_15.qb)=0
.ic v(xmacro.xarray.xc10_0.q)=0 v(xmacro.xarray.xc10_0.qb)={vdd} v(xmacro.xarray.xc10_4.q)=0 v(xmacro.xarray.xc10_4.qb)={vdd} v(xmacro.xarray.xc10_8.q)=0 v(xmacro.xarray.xc10_8.qb)={vdd} v(xmacro.xarray.xc10_12.q)=0 v(xmacro.xarray.xc10_12.qb)={vdd} v(xmacro.xarray.xc10_1.q)={vdd} v(xmacro.xarray.xc10_1.qb)=0 v(xmacro.xarray.xc10_5.q)={vdd} v(xmacro.xarray.xc10_5.qb)=0 v(xmacro.xarray.xc10_9.q)={vdd} v(xmacro.xarray.xc10_9.qb)=0 v(xmacro.xarray.xc10_13.q)={vdd} v(xmacro.xarray.xc10_13.qb)=0 v(xmacro.xarray.xc10_2.q)=0 v(xmacro.xarray.xc10_2.qb)={vdd} v(xmacro.xarray.xc10_6.q)=0 v(xmacro.xarray.xc10_6.qb)={vdd} v(xmacro.xarray.xc10_10.q)=0 v(xmacro.xarray.xc10_10.qb)={vdd} v(xmacro.xarray.xc10_14.q)=0 v(xmacro.xarray.xc10_14.qb)={vdd} v(xmacro.xarray.xc10_3.q)={vdd} v(xmacro.xarray.xc10_3.qb)=0 v(xmacro.xarray.xc10_7.q)={vdd} v(xmacro.xarray.xc10_7.qb)=0 v(xmacro.xarray.xc10_11.q)={vdd} v(xmacro.xarray.xc10_11.qb)=0 v(xmacro.xarray.xc10_15.q)={vdd} v(xmacro.xarray.xc10_15.qb)=0
.ic v(xmacro.xarray.xc11_0.q)={vdd} v(xmacro.xarray.xc11_0.qb)=0 v(xmacro.xarray.xc11_4.q)={vdd} v(xmacro.xarray.xc11_4.qb)=0 v(xmacro.xarray.xc11_8.q)={vdd} v(xmacro.xarray.xc11_8.qb)=0 v(xmacro.xarray.xc11_12.q)={vdd} v(xmacro.xarray.xc11_12.qb)=0 v(xmacro.xarray.xc11_1.q)=0 v(xmacro.xarray.xc11_1.qb)={vdd} v(xmacro.xarray.xc11_5.q)=0 v(xmacro.xarray.xc11_5.qb)={vdd} v(xmacro.xarray.xc11_9.q)=0 v(xmacro.xarray.xc11_9.qb)={vdd} v(xmacro.xarray.xc11_13.q)=0 v(xmacro.xarray.xc11_13.qb)={vdd} v(xmacro.xarray.xc11_2.q)=0 v(xmacro.xarray.xc11_2.qb)={vdd} v(xmacro.xarray.xc11_6.q)=0 v(xmacro.xarray.xc11_6.qb)={vdd} v(xmacro.xarray.xc11_10.q)=0 v(xmacro.xarray.xc11_10.qb)={vdd} v(xmacro.xarray.xc11_14.q)=0 v(xmacro.xarray.xc11_14.qb)={vdd} v(xmacro.xarray.xc11_3.q)={vdd} v(xmacro.xarray.xc11_3.qb)=0 v(xmacro.xarray.xc11_7.q)={vdd} v(xmacro.xarray.xc11_7.qb)=0 v(xmacro.xarray.xc11_11.q)={vdd} v(xmacro.xarray.xc11_11.qb)=0 v(xmacro.xarray.xc11_15.q)={vdd} v(xmacro.xarray.xc11_15.qb)=0
.ic v(xmacro.xarray.xc12_0.q)=0 v(xmacro.xarray.xc12_0.qb)={vdd} v(xmacro.xarray.xc12_4.q)=0 v(xmacro.xarray.xc12_4.qb)={vdd} v(xmacro.xarray.xc12_8.q)=0 v(xmacro.xarray.xc12_8.qb)={vdd} v(xmacro.xarray.xc12_12.q)=0 v(xmacro.xarray.xc12_12.qb)={vdd} v(xmacro.xarray.xc12_1.q)={vdd} v(xmacro.xarray.xc12_1.qb)=0 v(xmacro.xarray.xc12_5.q)={vdd} v(xmacro.xarray.xc12_5.qb)=0 v(xmacro.xarray.xc12_9.q)={vdd} v(xmacro.xarray.xc12_9.qb)=0 v(xmacro.xarray.xc12_13.q)={vdd} v(xmacro.xarray.xc12_13.qb)=0 v(xmacro.xarray.xc12_2.q)=0 v(xmacro.xarray.xc12_2.qb)={vdd} v(xmacro.xarray.xc12_6.q)=0 v(xmacro.xarray.xc12_6.qb)={vdd} v(xmacro.xarray.xc12_10.q)=0 v(xmacro.xarray.xc12_10.qb)={vdd} v(xmacro.xarray.xc12_14.q)=0 v(xmacro.xarray.xc12_14.qb)={vdd} v(xmacro.xarray.xc12_3.q)={vdd} v(xmacro.xarray.xc12_3.qb)=0 v(xmacro.xarray.xc12_7.q)={vdd} v(xmacro.xarray.xc12_7.qb)=0 v(xmacro.xarray.xc12_11.q)={vdd} v(xmacro.xarray.xc12_11.qb)=0 v(xmacro.xarray.xc12_15.q)={vdd} v(xmacro.xarray.xc12_15.qb)=0
.ic v(xmacro.xarray.xc13_0.q)={vdd} v(xmacro.xarray.xc13_0.qb)=0 v(xmacro.xarray.xc13_4.q)={vdd} v(xmacro.xarray.xc13_4.qb)=0 v(xmacro.xarray.xc13_8.q)={vdd} v(xmacro.xarray.xc13_8.qb)=0 v(xmacro.xarray.xc13_12.q)={vdd} v(xmacro.xarray.xc13_12.qb)=0 v(xmacro.xarray.xc13_1.q)=0 v(xmacro.xarray.xc13_1.qb)={vdd} v(xmacro.xarray.xc13_5.q)=0 v(xmacro.xarray.xc13_5.qb)={vdd} v(xmacro.xarray.xc13_9.q)=0 v(xmacro.xarray.xc13_9.qb)={vdd} v(xmacro.xarray.xc13_13.q)=0 v(xmacro.xarray.xc13_13.qb)={vdd} v(xmacro.xarray.xc13_2.q)=0 v(xmacro.xarray.xc13_2.qb)={vdd} v(xmacro.xarray.xc13_6.q)=0 v(xmacro.xarray.xc13_6.qb)={vdd} v(xmacro.xarray.xc13_10.q)=0 v(xmacro.xarray.xc13_10.qb)={vdd} v(xmacro.xarray.xc13_14.q)=0 v(xmacro.xarray.xc13_14.qb)={vdd} v(xmacro.xarray.xc13_3.q)={vdd} v(xmacro.xarray.xc13_3.qb)=0 v(xmacro.xarray.xc13_7.q)={vdd} v(xmacro.xarray.xc13_7.qb)=0 v(xmacro.xarray.xc13_11.q)={vdd} v(xmacro.xarray.xc13_11.qb)=0 v(xmacro.xarray.xc13_15.q)={vdd} v(xmacro.xarray.xc13_15.qb)=0
.ic v(xmacro.xarray.xc14_0.q)=0 v(xmacro.xarray.xc14_0.qb)={vdd} v(xmacro.xarray.xc14_4.q)=0 v(xmacro.xarray.xc14_4.qb)={vdd} v(xmacro.xarray.xc14_8.q)=0 v(xmacro.xarray.xc14_8.qb)={vdd} v(xmacro.xarray.xc14_12.q)=0 v(xmacro.xarray.xc14_12.qb)={vdd} v(xmacro.xarray.xc14_1.q)={vdd} v(xmacro.xarray.xc14_1.qb)=0 v(xmacro.xarray.xc14_5.q)={vdd} v(xmacro.xarray.xc14_5.qb)=0 v(xmacro.xarray.xc14_9.q)={vdd} v(xmacro.xarray.xc14_9.qb)=0 v(xmacro.xarray.xc14_13.q)={vdd} v(xmacro.xarray.xc14_13.qb)=0 v(xmacro.xarray.xc14_2.q)=0 v(xmacro.xarray.xc14_2.qb)={vdd} v(xmacro.xarray.xc14_6.q)=0 v(xmacro.xarray.xc14_6.qb)={vdd} v(xmacro.xarray.xc14_10.q)=0 v(xmacro.xarray.xc14_10.qb)={vdd} v(xmacro.xarray.xc14_14.q)=0 v(xmacro.xarray.xc14_14.qb)={vdd} v(xmacro.xarray.xc14_3.q)={vdd} v(xmacro.xarray.xc14_3.qb)=0 v(xmacro.xarray.xc14_7.q)={vdd} v(xmacro.xarray.xc14_7.qb)=0 v(xmacro.xarray.xc14_11.q)={vdd} v(xmacro.xarray.xc14_11.qb)=0 v(xmacro.xarray.xc14_15.q)={vdd} v(xmacro.xarray.xc14_15.qb)=0
.ic v(xmacro.xarray.xc15_0.q)={vdd} v(xmacro.xarray.xc15_0.qb)=0 v(xmacro.xarray.xc15_4.q)={vdd} v(xmacro.xarray.xc15_4.qb)=0 v(xmacro.xarray.xc15_8.q)={vdd} v(xmacro.xarray.xc15_8.qb)=0 v(xmacro.xarray.xc15_12.q)={vdd} v(xmacro.xarray.xc15_12.qb)=0 v(xmacro.xarray.xc15_1.q)=0 v(xmacro.xarray.xc15_1.qb)={vdd} v(xmacro.xarray.xc15_5.q)=0 v(xmacro.xarray.xc15_5.qb)={vdd} v(xmacro.xarray.xc15_9.q)=0 v(xmacro.xarray.xc15_9.qb)={vdd} v(xmacro.xarray.xc15_13.q)=0 v(xmacro.xarray.xc15_13.qb)={vdd} v(xmacro.xarray.xc15_2.q)={vdd} v(xmacro.xarray.xc15_2.qb)=0 v(xmacro.xarray.xc15_6.q)={vdd} v(xmacro.xarray.xc15_6.qb)=0 v(xmacro.xarray.xc15_10.q)={vdd} v(xmacro.xarray.xc15_10.qb)=0 v(xmacro.xarray.xc15_14.q)={vdd} v(xmacro.xarray.xc15_14.qb)=0 v(xmacro.xarray.xc15_3.q)=0 v(xmacro.xarray.xc15_3.qb)={vdd} v(xmacro.xarray.xc15_7.q)=0 v(xmacro.xarray.xc15_7.qb)={vdd} v(xmacro.xarray.xc15_11.q)=0 v(xmacro.xarray.xc15_11.qb)={vdd} v(xmacro.xarray.xc15_15.q)=0 v(xmacro.xarray.xc15_15.qb)={vdd}

* inputs through kit buffers
vclk clk_src 0 pwl(0n 0 20.000n 0 20.150n {vdd} 30.000n {vdd} 30.150n 0 40.000n 0 40.150n {vdd} 50.000n {vdd} 50.150n 0 60.000n 0 60.150n {vdd} 70.000n {vdd} 70.150n 0 80.000n 0 80.150n {vdd} 90.000n {vdd} 90.150n 0 100.000n 0 100.150n {vdd} 110.000n {vdd} 110.150n 0 120.000n 0 120.150n {vdd} 130.000n {vdd} 130.150n 0 140.000n 0 140.150n {vdd} 150.000n {vdd} 150.150n 0)
xbclk clk_src 0 0 vddio vddio clk sky130_fd_sc_hd__buf_2
vcsn csn_src 0 pwl(0.000n {vdd} 30.000n {vdd} 30.150n 0)
xbcsn csn_src 0 0 vddio vddio csn sky130_fd_sc_hd__buf_2
vwen wen_src 0 pwl(0.000n {vdd} 30.000n {vdd} 30.150n 0 90.000n 0 90.150n {vdd})
xbwen wen_src 0 0 vddio vddio wen sky130_fd_sc_hd__buf_2
va0 a0_src 0 pwl(0.000n 0 30.000n 0 30.150n {vdd} 70.000n {vdd} 70.150n 0 110.000n 0 110.150n {vdd} 130.000n {vdd} 130.150n 0)
xba0 a0_src 0 0 vddio vddio a0 sky130_fd_sc_hd__buf_2
va1 a1_src 0 pwl(0.000n 0 30.000n 0 30.150n {vdd})
xba1 a1_src 0 0 vddio vddio a1 sky130_fd_sc_hd__buf_2
va2 a2_src 0 pwl(0.000n 0 30.000n 0 30.150n {vdd} 50.000n {vdd} 50.150n 0 70.000n 0 70.150n {vdd})
xba2 a2_src 0 0 vddio vddio a2 sky130_fd_sc_hd__buf_2
va3 a3_src 0 pwl(0.000n 0 30.000n 0 30.150n {vdd} 50.000n {vdd} 50.150n 0 70.000n 0 70.150n {vdd})
xba3 a3_src 0 0 vddio vddio a3 sky130_fd_sc_hd__buf_2
va4 a4_src 0 pwl(0.000n 0 50.000n 0 50.150n {vdd})
xba4 a4_src 0 0 vddio vddio a4 sky130_fd_sc_hd__buf_2
va5 a5_src 0 pwl(0.000n 0 70.000n 0 70.150n {vdd})
xba5 a5_src 0 0 vddio vddio a5 sky130_fd_sc_hd__buf_2
vd0 d0_src 0 pwl(0.000n 0 30.000n 0 30.150n {vdd} 90.000n {vdd} 90.150n 0)
xbd0 d0_src 0 0 vddio vddio d0 sky130_fd_sc_hd__buf_2
vd1 d1_src 0 pwl(0.000n 0 30.000n 0 30.150n {vdd} 90.000n {vdd} 90.150n 0)
xbd1 d1_src 0 0 vddio vddio d1 sky130_fd_sc_hd__buf_2
vd2 d2_src 0 pwl(0.000n 0 30.000n 0 30.150n {vdd} 90.000n {vdd} 90.150n 0)
xbd2 d2_src 0 0 vddio vddio d2 sky130_fd_sc_hd__buf_2
vd3 d3_src 0 pwl(0.000n 0 30.000n 0 30.150n {vdd} 90.000n {vdd} 90.150n 0)
xbd3 d3_src 0 0 vddio vddio d3 sky130_fd_sc_hd__buf_2

* macro
xmacro clk csn wen a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd vdda 0 aurt_macro

* outputs into a kit flop and 5 fF each
xload0 0 q0 0 0 vddio vddio qload0 sky130_fd_sc_hd__dfxtp_1
cload0 q0 0 5f
xload1 0 q1 0 0 vddio vddio qload1 sky130_fd_sc_hd__dfxtp_1
cload1 q1 0 5f
xload2 0 q2 0 0 vddio vddio qload2 sky130_fd_sc_hd__dfxtp_1
cload2 q2 0 5f
xload3 0 q3 0 0 vddio vddio qload3 sky130_fd_sc_hd__dfxtp_1
cload3 q3 0 5f

.control
set num_threads=1
save clk q0 q1 q2 q3 vdd xmacro.pre_n xmacro.rwl xmacro.wl15 xmacro.wl3 xmacro.wl4 xmacro.trip xmacro.sae xmacro.wr xmacro.xdec.wen xmacro.xdec.pa0 xmacro.xdec.pa3 xmacro.xdec.pb0 xmacro.xdec.pb1 xmacro.bl2 xmacro.bl3 xmacro.bl6 xmacro.bl7 xmacro.bl10 xmacro.bl11 xmacro.bl14 xmacro.bl15 xmacro.blb2 xmacro.blb3 xmacro.blb6 xmacro.blb7 xmacro.blb10 xmacro.blb11 xmacro.blb14 xmacro.blb15 xmacro.xslice.xbit.xsense.sa xmacro.xslice.xbit.xsense.sab xmacro.xbit1.xsense.sa xmacro.xbit1.xsense.sab xmacro.xbit2.xsense.sa xmacro.xbit2.xsense.sab xmacro.xbit3.xsense.sa xmacro.xbit3.xsense.sab
* Tighten the truncation error to time the read
* With the default trtol of 7, access at ss came out 269 ps late against a run
* held to 12.5 ps steps. trtol=1 agrees with it within 10 ps, at twice the cost.
option klu bypass=1 trtol=1
tran 0.1n 162.0n 0 1n uic
let half = v(vdd)[length(v(vdd)) - 1] / 2
let low10 = half * 0.2
let high90 = half * 1.8

* wordline enable behind the predecode, row 3 to row 4
meas tran en_on when v(xmacro.xdec.wen)=$&half rise=1 td=60.000n
meas tran pre_pa0 when v(xmacro.xdec.pa0)=$&half rise=1 td=60.000n
meas tran pre_pa3 when v(xmacro.xdec.pa3)=$&half fall=1 td=60.000n
meas tran pre_pb1 when v(xmacro.xdec.pb1)=$&half rise=1 td=60.000n
meas tran pre_pb0 when v(xmacro.xdec.pb0)=$&half fall=1 td=60.000n
let settled = max(max(pre_pa0, pre_pa3), max(pre_pb1, pre_pb0))
let margin = (en_on - settled) * 1e12
echo "margin_enable_after_predecode_ps = $&margin"

* write cycle, row 15: write driver and wordline off before precharge
meas tran w_wr_off when v(xmacro.wr)=$&half fall=1 td=80.000n
meas tran w_wl_off when v(xmacro.wl15)=$&half fall=1 td=80.000n
meas tran w_pre_on when v(xmacro.pre_n)=$&half fall=1 td=80.000n
let margin = (w_pre_on - w_wr_off) * 1e12
echo "margin_precharge_after_write_driver_ps = $&margin"
let margin = (w_pre_on - w_wl_off) * 1e12
echo "margin_precharge_after_wordline_ps = $&margin"

* read 0000, row 15, column 3
meas tran r5_clk when v(clk)=$&half rise=1 td=119.000n
meas tran r5_pre when v(xmacro.pre_n)=$&half rise=1 td=119.000n
meas tran r5_rwl when v(xmacro.rwl)=$&half rise=1 td=120.000n
meas tran r5_wl when v(xmacro.wl15)=$&half rise=1 td=120.000n
meas tran r5_wl10 when v(xmacro.wl15)=$&low10 rise=1 td=120.000n
meas tran r5_wl90 when v(xmacro.wl15)=$&high90 rise=1 td=120.000n
meas tran r5_trip when v(xmacro.trip)=$&half rise=1 td=120.000n
meas tran r5_sae when v(xmacro.sae)=$&half rise=1 td=120.000n
meas tran r5_wloff when v(xmacro.wl15)=$&half fall=1 td=120.000n
meas tran r5_saeoff when v(xmacro.sae)=$&half fall=1 td=120.000n
meas tran r5_preon when v(xmacro.pre_n)=$&half fall=1 td=120.000n
meas tran r5_q0 when v(q0)=$&half fall=1 td=120.000n
let access = (r5_q0 - r5_clk) * 1e9
echo "access_ns = $&access"
meas tran r5_bl0 find v(xmacro.bl3) at=$&r5_sae
meas tran r5_blb0 find v(xmacro.blb3) at=$&r5_sae
let vdiff = (r5_blb0 - r5_bl0) * 1e3
echo "vdiff_mv = $&vdiff"
meas tran r5_sa0 find v(xmacro.xslice.xbit.xsense.sa) at=$&r5_sae
meas tran r5_sab0 find v(xmacro.xslice.xbit.xsense.sab) at=$&r5_sae
let latch = (r5_sab0 - r5_sa0) * 1e3
echo "latch_mv = $&latch"
meas tran r5_q1 when v(q1)=$&half fall=1 td=120.000n
let access = (r5_q1 - r5_clk) * 1e9
echo "access_ns = $&access"
meas tran r5_bl1 find v(xmacro.bl7) at=$&r5_sae
meas tran r5_blb1 find v(xmacro.blb7) at=$&r5_sae
let vdiff = (r5_blb1 - r5_bl1) * 1e3
echo "vdiff_mv = $&vdiff"
meas tran r5_sa1 find v(xmacro.xbit1.xsense.sa) at=$&r5_sae
meas tran r5_sab1 find v(xmacro.xbit1.xsense.sab) at=$&r5_sae
let latch = (r5_sab1 - r5_sa1) * 1e3
echo "latch_mv = $&latch"
meas tran r5_q2 when v(q2)=$&half fall=1 td=120.000n
let access = (r5_q2 - r5_clk) * 1e9
echo "access_ns = $&access"
meas tran r5_bl2 find v(xmacro.bl11) at=$&r5_sae
meas tran r5_blb2 find v(xmacro.blb11) at=$&r5_sae
let vdiff = (r5_blb2 - r5_bl2) * 1e3
echo "vdiff_mv = $&vdiff"
meas tran r5_sa2 find v(xmacro.xbit2.xsense.sa) at=$&r5_sae
meas tran r5_sab2 find v(xmacro.xbit2.xsense.sab) at=$&r5_sae
let latch = (r5_sab2 - r5_sa2) * 1e3
echo "latch_mv = $&latch"
meas tran r5_q3 when v(q3)=$&half fall=1 td=120.000n
let access = (r5_q3 - r5_clk) * 1e9
echo "access_ns = $&access"
meas tran r5_bl3 find v(xmacro.bl15) at=$&r5_sae
meas tran r5_blb3 find v(xmacro.blb15) at=$&r5_sae
let vdiff = (r5_blb3 - r5_bl3) * 1e3
echo "vdiff_mv = $&vdiff"
meas tran r5_sa3 find v(xmacro.xbit3.xsense.sa) at=$&r5_sae
meas tran r5_sab3 find v(xmacro.xbit3.xsense.sab) at=$&r5_sae
let latch = (r5_sab3 - r5_sa3) * 1e3
echo "latch_mv = $&latch"
let margin = (r5_wl - r5_pre) * 1e12
echo "margin_wordline_after_precharge_off_ps = $&margin"
let margin = (r5_rwl - r5_pre) * 1e12
echo "margin_rwl_after_precharge_off_ps = $&margin"
let lead = (r5_wl - r5_rwl) * 1e12
let tripsae = (r5_sae - r5_trip) * 1e12
let margin = lead - tripsae
echo "lead_minus_trip_to_sae_ps = $&margin"
let margin = (r5_wloff - r5_sae) * 1e12
echo "margin_wordline_fall_after_sae_ps = $&margin"
let margin = (r5_preon - r5_wloff) * 1e12
echo "margin_precharge_after_wordline_ps = $&margin"
let margin = (r5_preon - r5_saeoff) * 1e12
echo "margin_precharge_after_sae_ps = $&margin"
let rise = (r5_wl90 - r5_wl10) * 1e12
echo "wordline_rise_ps = $&rise"
let when = (r5_rwl - r5_clk) * 1e9
echo "rwl_after_clk_ns = $&when"
let when = (r5_wl - r5_clk) * 1e9
echo "wordline_after_clk_ns = $&when"

* read 1111, row 15, column 2
meas tran r6_clk when v(clk)=$&half rise=1 td=139.000n
meas tran r6_pre when v(xmacro.pre_n)=$&half rise=1 td=139.000n
meas tran r6_rwl when v(xmacro.rwl)=$&half rise=1 td=140.000n
meas tran r6_wl when v(xmacro.wl15)=$&half rise=1 td=140.000n
meas tran r6_wl10 when v(xmacro.wl15)=$&low10 rise=1 td=140.000n
meas tran r6_wl90 when v(xmacro.wl15)=$&high90 rise=1 td=140.000n
meas tran r6_trip when v(xmacro.trip)=$&half rise=1 td=140.000n
meas tran r6_sae when v(xmacro.sae)=$&half rise=1 td=140.000n
meas tran r6_wloff when v(xmacro.wl15)=$&half fall=1 td=140.000n
meas tran r6_saeoff when v(xmacro.sae)=$&half fall=1 td=140.000n
meas tran r6_preon when v(xmacro.pre_n)=$&half fall=1 td=140.000n
meas tran r6_q0 when v(q0)=$&half rise=1 td=140.000n
let access = (r6_q0 - r6_clk) * 1e9
echo "access_ns = $&access"
meas tran r6_bl0 find v(xmacro.bl2) at=$&r6_sae
meas tran r6_blb0 find v(xmacro.blb2) at=$&r6_sae
let vdiff = (r6_bl0 - r6_blb0) * 1e3
echo "vdiff_mv = $&vdiff"
meas tran r6_sa0 find v(xmacro.xslice.xbit.xsense.sa) at=$&r6_sae
meas tran r6_sab0 find v(xmacro.xslice.xbit.xsense.sab) at=$&r6_sae
let latch = (r6_sa0 - r6_sab0) * 1e3
echo "latch_mv = $&latch"
meas tran r6_q1 when v(q1)=$&half rise=1 td=140.000n
let access = (r6_q1 - r6_clk) * 1e9
echo "access_ns = $&access"
meas tran r6_bl1 find v(xmacro.bl6) at=$&r6_sae
meas tran r6_blb1 find v(xmacro.blb6) at=$&r6_sae
let vdiff = (r6_bl1 - r6_blb1) * 1e3
echo "vdiff_mv = $&vdiff"
meas tran r6_sa1 find v(xmacro.xbit1.xsense.sa) at=$&r6_sae
meas tran r6_sab1 find v(xmacro.xbit1.xsense.sab) at=$&r6_sae
let latch = (r6_sa1 - r6_sab1) * 1e3
echo "latch_mv = $&latch"
meas tran r6_q2 when v(q2)=$&half rise=1 td=140.000n
let access = (r6_q2 - r6_clk) * 1e9
echo "access_ns = $&access"
meas tran r6_bl2 find v(xmacro.bl10) at=$&r6_sae
meas tran r6_blb2 find v(xmacro.blb10) at=$&r6_sae
let vdiff = (r6_bl2 - r6_blb2) * 1e3
echo "vdiff_mv = $&vdiff"
meas tran r6_sa2 find v(xmacro.xbit2.xsense.sa) at=$&r6_sae
meas tran r6_sab2 find v(xmacro.xbit2.xsense.sab) at=$&r6_sae
let latch = (r6_sa2 - r6_sab2) * 1e3
echo "latch_mv = $&latch"
meas tran r6_q3 when v(q3)=$&half rise=1 td=140.000n
let access = (r6_q3 - r6_clk) * 1e9
echo "access_ns = $&access"
meas tran r6_bl3 find v(xmacro.bl14) at=$&r6_sae
meas tran r6_blb3 find v(xmacro.blb14) at=$&r6_sae
let vdiff = (r6_bl3 - r6_blb3) * 1e3
echo "vdiff_mv = $&vdiff"
meas tran r6_sa3 find v(xmacro.xbit3.xsense.sa) at=$&r6_sae
meas tran r6_sab3 find v(xmacro.xbit3.xsense.sab) at=$&r6_sae
let latch = (r6_sa3 - r6_sab3) * 1e3
echo "latch_mv = $&latch"
let margin = (r6_wl - r6_pre) * 1e12
echo "margin_wordline_after_precharge_off_ps = $&margin"
let margin = (r6_rwl - r6_pre) * 1e12
echo "margin_rwl_after_precharge_off_ps = $&margin"
let lead = (r6_wl - r6_rwl) * 1e12
let tripsae = (r6_sae - r6_trip) * 1e12
let margin = lead - tripsae
echo "lead_minus_trip_to_sae_ps = $&margin"
let margin = (r6_wloff - r6_sae) * 1e12
echo "margin_wordline_fall_after_sae_ps = $&margin"
let margin = (r6_preon - r6_wloff) * 1e12
echo "margin_precharge_after_wordline_ps = $&margin"
let margin = (r6_preon - r6_saeoff) * 1e12
echo "margin_precharge_after_sae_ps = $&margin"
let rise = (r6_wl90 - r6_wl10) * 1e12
echo "wordline_rise_ps = $&rise"
let when = (r6_rwl - r6_clk) * 1e9
echo "rwl_after_clk_ns = $&when"
let when = (r6_wl - r6_clk) * 1e9
echo "wordline_after_clk_ns = $&when"

rusage time
.endc
.end
