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
vwen wen_src 0 pwl(0.000n {vdd} 30.000n {vdd} 30.150n 0 50.000n 0 50.150n {vdd} 70.000n {vdd} 70.150n 0 90.000n 0 90.150n {vdd} 110.000n {vdd} 110.150n 0 130.000n 0 130.150n {vdd})
xbwen wen_src 0 0 vddio vddio wen sky130_fd_sc_hd__buf_2
va0 a0_src 0 pwl(0.000n 0 30.000n 0 30.150n {vdd} 70.000n {vdd} 70.150n 0 90.000n 0 90.150n {vdd} 130.000n {vdd} 130.150n 0)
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
vd0 d0_src 0 pwl(0.000n 0 30.000n 0 30.150n {vdd} 50.000n {vdd} 50.150n 0 70.000n 0 70.150n {vdd} 90.000n {vdd} 90.150n 0)
xbd0 d0_src 0 0 vddio vddio d0 sky130_fd_sc_hd__buf_2
vd1 d1_src 0 pwl(0.000n 0 30.000n 0 30.150n {vdd} 50.000n {vdd} 50.150n 0 70.000n 0 70.150n {vdd} 90.000n {vdd} 90.150n 0)
xbd1 d1_src 0 0 vddio vddio d1 sky130_fd_sc_hd__buf_2
vd2 d2_src 0 pwl(0.000n 0 30.000n 0 30.150n {vdd} 50.000n {vdd} 50.150n 0 70.000n 0 70.150n {vdd} 90.000n {vdd} 90.150n 0)
xbd2 d2_src 0 0 vddio vddio d2 sky130_fd_sc_hd__buf_2
vd3 d3_src 0 pwl(0.000n 0 30.000n 0 30.150n {vdd} 50.000n {vdd} 50.150n 0 70.000n 0 70.150n {vdd} 90.000n {vdd} 90.150n 0)
xbd3 d3_src 0 0 vddio vddio d3 sky130_fd_sc_hd__buf_2


* macro
xmacro clk csn wen a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd vdd vdd vdd vdd vdd vdd vdda 0 aurt_macro

* outputs into a kit flop and 5 fF each
xload0 0 q0 0 0 vddio vddio qload0 sky130_fd_sc_hd__dfxtp_1
cload0 q0 0 5f
xload1 0 q1 0 0 vddio vddio qload1 sky130_fd_sc_hd__dfxtp_1
cload1 q1 0 5f
xload2 0 q2 0 0 vddio vddio qload2 sky130_fd_sc_hd__dfxtp_1
cload2 q2 0 5f
xload3 0 q3 0 0 vddio vddio qload3 sky130_fd_sc_hd__dfxtp_1
cload3 q3 0 5f

* time-step bound in each sense window
vwindow window 0 pwl(
+ 0 0 60.500n 0 60.520n 1m 60.540n 0 60.560n 1m 60.580n 0 60.600n 1m 60.620n 0
+ 60.640n 1m 60.660n 0 60.680n 1m 60.700n 0 60.720n 1m 60.740n 0 60.760n 1m 60.780n 0
+ 60.800n 1m 60.820n 0 60.840n 1m 60.860n 0 60.880n 1m 60.900n 0 60.920n 1m 60.940n 0
+ 60.960n 1m 60.980n 0 61.000n 1m 61.020n 0 61.040n 1m 61.060n 0 61.080n 1m 61.100n 0
+ 61.120n 1m 61.140n 0 61.160n 1m 61.180n 0 61.200n 1m 61.220n 0 61.240n 1m 61.260n 0
+ 61.280n 1m 61.300n 0 61.320n 1m 61.340n 0 61.360n 1m 61.380n 0 61.400n 1m 61.420n 0
+ 61.440n 1m 61.460n 0 61.480n 1m 61.500n 0 61.520n 1m 61.540n 0 61.560n 1m 61.580n 0
+ 61.600n 1m 61.620n 0 61.640n 1m 61.660n 0 61.680n 1m 61.700n 0 61.720n 1m 61.740n 0
+ 61.760n 1m 61.780n 0 61.800n 1m 61.820n 0 61.840n 1m 61.860n 0 61.880n 1m 61.900n 0
+ 61.920n 1m 61.940n 0 61.960n 1m 61.980n 0 62.000n 1m 62.020n 0 62.040n 1m 62.060n 0
+ 62.080n 1m 62.100n 0 62.120n 1m 62.140n 0 62.160n 1m 62.180n 0 62.200n 1m 62.220n 0
+ 62.240n 1m 62.260n 0 62.280n 1m 62.300n 0 62.320n 1m 62.340n 0 62.360n 1m 62.380n 0
+ 62.400n 1m 62.420n 0 62.440n 1m 62.460n 0 62.480n 1m 62.500n 0 62.520n 1m 62.540n 0
+ 62.560n 1m 62.580n 0 62.600n 1m 62.620n 0 62.640n 1m 62.660n 0 62.680n 1m 62.700n 0
+ 62.720n 1m 62.740n 0 62.760n 1m 62.780n 0 62.800n 1m 62.820n 0 62.840n 1m 62.860n 0
+ 62.880n 1m 62.900n 0 62.920n 1m 62.940n 0 62.960n 1m 62.980n 0 63.000n 1m 63.020n 0
+ 63.040n 1m 63.060n 0 63.080n 1m 63.100n 0 63.120n 1m 63.140n 0 63.160n 1m 63.180n 0
+ 63.200n 1m 63.220n 0 63.240n 1m 63.260n 0 63.280n 1m 63.300n 0 63.320n 1m 63.340n 0
+ 63.360n 1m 63.380n 0 63.400n 1m 63.420n 0 63.440n 1m 63.460n 0 63.480n 1m 63.500n 0
+ 63.520n 1m 63.540n 0 63.560n 1m 63.580n 0 63.600n 1m 63.620n 0 63.640n 1m 63.660n 0
+ 63.680n 1m 63.700n 0 63.720n 1m 63.740n 0 63.760n 1m 63.780n 0 63.800n 1m 63.820n 0
+ 63.840n 1m 63.860n 0 63.880n 1m 63.900n 0 63.920n 1m 63.940n 0 63.960n 1m 63.980n 0
+ 64.000n 1m 100.500n 0 100.520n 1m 100.540n 0 100.560n 1m 100.580n 0 100.600n 1m 100.620n 0
+ 100.640n 1m 100.660n 0 100.680n 1m 100.700n 0 100.720n 1m 100.740n 0 100.760n 1m 100.780n 0
+ 100.800n 1m 100.820n 0 100.840n 1m 100.860n 0 100.880n 1m 100.900n 0 100.920n 1m 100.940n 0
+ 100.960n 1m 100.980n 0 101.000n 1m 101.020n 0 101.040n 1m 101.060n 0 101.080n 1m 101.100n 0
+ 101.120n 1m 101.140n 0 101.160n 1m 101.180n 0 101.200n 1m 101.220n 0 101.240n 1m 101.260n 0
+ 101.280n 1m 101.300n 0 101.320n 1m 101.340n 0 101.360n 1m 101.380n 0 101.400n 1m 101.420n 0
+ 101.440n 1m 101.460n 0 101.480n 1m 101.500n 0 101.520n 1m 101.540n 0 101.560n 1m 101.580n 0
+ 101.600n 1m 101.620n 0 101.640n 1m 101.660n 0 101.680n 1m 101.700n 0 101.720n 1m 101.740n 0
+ 101.760n 1m 101.780n 0 101.800n 1m 101.820n 0 101.840n 1m 101.860n 0 101.880n 1m 101.900n 0
+ 101.920n 1m 101.940n 0 101.960n 1m 101.980n 0 102.000n 1m 102.020n 0 102.040n 1m 102.060n 0
+ 102.080n 1m 102.100n 0 102.120n 1m 102.140n 0 102.160n 1m 102.180n 0 102.200n 1m 102.220n 0
+ 102.240n 1m 102.260n 0 102.280n 1m 102.300n 0 102.320n 1m 102.340n 0 102.360n 1m 102.380n 0
+ 102.400n 1m 102.420n 0 102.440n 1m 102.460n 0 102.480n 1m 102.500n 0 102.520n 1m 102.540n 0
+ 102.560n 1m 102.580n 0 102.600n 1m 102.620n 0 102.640n 1m 102.660n 0 102.680n 1m 102.700n 0
+ 102.720n 1m 102.740n 0 102.760n 1m 102.780n 0 102.800n 1m 102.820n 0 102.840n 1m 102.860n 0
+ 102.880n 1m 102.900n 0 102.920n 1m 102.940n 0 102.960n 1m 102.980n 0 103.000n 1m 103.020n 0
+ 103.040n 1m 103.060n 0 103.080n 1m 103.100n 0 103.120n 1m 103.140n 0 103.160n 1m 103.180n 0
+ 103.200n 1m 103.220n 0 103.240n 1m 103.260n 0 103.280n 1m 103.300n 0 103.320n 1m 103.340n 0
+ 103.360n 1m 103.380n 0 103.400n 1m 103.420n 0 103.440n 1m 103.460n 0 103.480n 1m 103.500n 0
+ 103.520n 1m 103.540n 0 103.560n 1m 103.580n 0 103.600n 1m 103.620n 0 103.640n 1m 103.660n 0
+ 103.680n 1m 103.700n 0 103.720n 1m 103.740n 0 103.760n 1m 103.780n 0 103.800n 1m 103.820n 0
+ 103.840n 1m 103.860n 0 103.880n 1m 103.900n 0 103.920n 1m 103.940n 0 103.960n 1m 103.980n 0
+ 104.000n 1m 140.500n 0 140.520n 1m 140.540n 0 140.560n 1m 140.580n 0 140.600n 1m 140.620n 0
+ 140.640n 1m 140.660n 0 140.680n 1m 140.700n 0 140.720n 1m 140.740n 0 140.760n 1m 140.780n 0
+ 140.800n 1m 140.820n 0 140.840n 1m 140.860n 0 140.880n 1m 140.900n 0 140.920n 1m 140.940n 0
+ 140.960n 1m 140.980n 0 141.000n 1m 141.020n 0 141.040n 1m 141.060n 0 141.080n 1m 141.100n 0
+ 141.120n 1m 141.140n 0 141.160n 1m 141.180n 0 141.200n 1m 141.220n 0 141.240n 1m 141.260n 0
+ 141.280n 1m 141.300n 0 141.320n 1m 141.340n 0 141.360n 1m 141.380n 0 141.400n 1m 141.420n 0
+ 141.440n 1m 141.460n 0 141.480n 1m 141.500n 0 141.520n 1m 141.540n 0 141.560n 1m 141.580n 0
+ 141.600n 1m 141.620n 0 141.640n 1m 141.660n 0 141.680n 1m 141.700n 0 141.720n 1m 141.740n 0
+ 141.760n 1m 141.780n 0 141.800n 1m 141.820n 0 141.840n 1m 141.860n 0 141.880n 1m 141.900n 0
+ 141.920n 1m 141.940n 0 141.960n 1m 141.980n 0 142.000n 1m 142.020n 0 142.040n 1m 142.060n 0
+ 142.080n 1m 142.100n 0 142.120n 1m 142.140n 0 142.160n 1m 142.180n 0 142.200n 1m 142.220n 0
+ 142.240n 1m 142.260n 0 142.280n 1m 142.300n 0 142.320n 1m 142.340n 0 142.360n 1m 142.380n 0
+ 142.400n 1m 142.420n 0 142.440n 1m 142.460n 0 142.480n 1m 142.500n 0 142.520n 1m 142.540n 0
+ 142.560n 1m 142.580n 0 142.600n 1m 142.620n 0 142.640n 1m 142.660n 0 142.680n 1m 142.700n 0
+ 142.720n 1m 142.740n 0 142.760n 1m 142.780n 0 142.800n 1m 142.820n 0 142.840n 1m 142.860n 0
+ 142.880n 1m 142.900n 0 142.920n 1m 142.940n 0 142.960n 1m 142.980n 0 143.000n 1m 143.020n 0
+ 143.040n 1m 143.060n 0 143.080n 1m 143.100n 0 143.120n 1m 143.140n 0 143.160n 1m 143.180n 0
+ 143.200n 1m 143.220n 0 143.240n 1m 143.260n 0 143.280n 1m 143.300n 0 143.320n 1m 143.340n 0
+ 143.360n 1m 143.380n 0 143.400n 1m 143.420n 0 143.440n 1m 143.460n 0 143.480n 1m 143.500n 0
+ 143.520n 1m 143.540n 0 143.560n 1m 143.580n 0 143.600n 1m 143.620n 0 143.640n 1m 143.660n 0
+ 143.680n 1m 143.700n 0 143.720n 1m 143.740n 0 143.760n 1m 143.780n 0 143.800n 1m 143.820n 0
+ 143.840n 1m 143.860n 0 143.880n 1m 143.900n 0 143.920n 1m 143.940n 0 143.960n 1m 143.980n 0
+ 144.000n 1m)
rwindow window 0 1k

.control
set num_threads=1
save clk q0 q1 q2 q3 vdd xmacro.pre_n xmacro.rwl xmacro.wl15 xmacro.wl3 xmacro.wl4 xmacro.trip xmacro.sae xmacro.wr xmacro.xdec.wen xmacro.xdec.pa0 xmacro.xdec.pa3 xmacro.xdec.pb0 xmacro.xdec.pb1 xmacro.bl2 xmacro.bl3 xmacro.bl6 xmacro.bl7 xmacro.bl10 xmacro.bl11 xmacro.bl14 xmacro.bl15 xmacro.blb2 xmacro.blb3 xmacro.blb6 xmacro.blb7 xmacro.blb10 xmacro.blb11 xmacro.blb14 xmacro.blb15 xmacro.xbit0.dl xmacro.xbit0.dlb xmacro.xbit1.dl xmacro.xbit1.dlb xmacro.xbit2.dl xmacro.xbit2.dlb xmacro.xbit3.dl xmacro.xbit3.dlb xmacro.xbit0.xsense_sa xmacro.xbit0.xsense_sab xmacro.xbit0.xsense_saed xmacro.xbit1.xsense_sa xmacro.xbit1.xsense_sab xmacro.xbit1.xsense_saed xmacro.xbit2.xsense_sa xmacro.xbit2.xsense_sab xmacro.xbit2.xsense_saed xmacro.xbit3.xsense_sa xmacro.xbit3.xsense_sab xmacro.xbit3.xsense_saed
* Tighten the truncation error to time the read
* With the default trtol of 7, access at ss came out 269 ps late against a run
* held to 12.5 ps steps. trtol=1 agrees with it within 10 ps, at twice the cost.
option klu bypass=1 trtol=1
tran 0.1n 162.0n 0 1n uic
let half = v(vdd)[length(v(vdd)) - 1] / 2
let low10 = half * 0.2
let high90 = half * 1.8

* wordline enable behind the predecode, row 3 to row 4
let en_on = -1
meas tran en_on when v(xmacro.xdec.wen)=$&half rise=1 from=60.000n to=80.000n
let pre_pa0 = -1
meas tran pre_pa0 when v(xmacro.xdec.pa0)=$&half rise=1 from=60.000n to=80.000n
let pre_pa3 = -1
meas tran pre_pa3 when v(xmacro.xdec.pa3)=$&half fall=1 from=60.000n to=80.000n
let pre_pb1 = -1
meas tran pre_pb1 when v(xmacro.xdec.pb1)=$&half rise=1 from=60.000n to=80.000n
let pre_pb0 = -1
meas tran pre_pb0 when v(xmacro.xdec.pb0)=$&half fall=1 from=60.000n to=80.000n
let settled = max(max(pre_pa0, pre_pa3), max(pre_pb1, pre_pb0))
let en_margin = (en_on - settled) * 1e12
echo "margin_enable_after_predecode_ps = $&en_margin"

* write cycle, row 15: write driver and wordline off before precharge
let w_wr_off = -1
meas tran w_wr_off when v(xmacro.wr)=$&half fall=1 from=80.000n to=100.000n
let w_wl_off = -1
meas tran w_wl_off when v(xmacro.wl15)=$&half fall=1 from=80.000n to=100.000n
let w_pre_on = -1
meas tran w_pre_on when v(xmacro.pre_n)=$&half fall=1 from=80.000n to=100.000n
let w_margin_wr = (w_pre_on - w_wr_off) * 1e12
echo "margin_precharge_after_write_driver_ps = $&w_margin_wr"
let w_margin_wl = (w_pre_on - w_wl_off) * 1e12
echo "margin_precharge_after_wordline_ps = $&w_margin_wl"

* read 0000, row 15, column 3, after a write to column 2
let r4_clk = -1
meas tran r4_clk when v(clk)=$&half rise=1 from=99.000n to=119.000n
let r4_pre = -1
meas tran r4_pre when v(xmacro.pre_n)=$&half rise=1 from=99.000n to=119.000n
let r4_rwl = -1
meas tran r4_rwl when v(xmacro.rwl)=$&half rise=1 from=100.000n to=120.000n
let r4_wl = -1
meas tran r4_wl when v(xmacro.wl15)=$&half rise=1 from=100.000n to=120.000n
let r4_trip = -1
meas tran r4_trip when v(xmacro.trip)=$&half rise=1 from=100.000n to=120.000n
let r4_sae = -1
meas tran r4_sae when v(xmacro.sae)=$&half rise=1 from=100.000n to=120.000n
let r4_wloff = -1
meas tran r4_wloff when v(xmacro.wl15)=$&half fall=1 from=100.000n to=120.000n
let r4_saeoff = -1
meas tran r4_saeoff when v(xmacro.sae)=$&half fall=1 from=100.000n to=120.000n
let r4_preon = -1
meas tran r4_preon when v(xmacro.pre_n)=$&half fall=1 from=100.000n to=120.000n
let r4_wl10 = -1
meas tran r4_wl10 when v(xmacro.wl15)=$&low10 rise=1 from=100.000n to=120.000n
let r4_wl90 = -1
meas tran r4_wl90 when v(xmacro.wl15)=$&high90 rise=1 from=100.000n to=120.000n
let r4_q0 = -1
meas tran r4_q0 when v(q0)=$&half fall=1 from=100.000n to=120.000n
let r4_access0 = (r4_q0 - r4_clk) * 1e9
echo "access_ns = $&r4_access0"
let r4_sae_hibl0 = -1
meas tran r4_sae_hibl0 find v(xmacro.blb3) at=$&r4_sae
let r4_sae_lobl0 = -1
meas tran r4_sae_lobl0 find v(xmacro.bl3) at=$&r4_sae
let r4_sae_bl0 = (r4_sae_hibl0 - r4_sae_lobl0) * 1e3
echo "vdiff_mv = $&r4_sae_bl0"
let r4_trip_hibl0 = -1
meas tran r4_trip_hibl0 find v(xmacro.blb3) at=$&r4_trip
let r4_trip_lobl0 = -1
meas tran r4_trip_lobl0 find v(xmacro.bl3) at=$&r4_trip
let r4_trip_bl0 = (r4_trip_hibl0 - r4_trip_lobl0) * 1e3
echo "bitline_at_trip_mv = $&r4_trip_bl0"
let r4_sae_hidl0 = -1
meas tran r4_sae_hidl0 find v(xmacro.xbit0.dlb) at=$&r4_sae
let r4_sae_lodl0 = -1
meas tran r4_sae_lodl0 find v(xmacro.xbit0.dl) at=$&r4_sae
let r4_sae_dl0 = (r4_sae_hidl0 - r4_sae_lodl0) * 1e3
echo "dataline_mv = $&r4_sae_dl0"
let r4_trip_hidl0 = -1
meas tran r4_trip_hidl0 find v(xmacro.xbit0.dlb) at=$&r4_trip
let r4_trip_lodl0 = -1
meas tran r4_trip_lodl0 find v(xmacro.xbit0.dl) at=$&r4_trip
let r4_trip_dl0 = (r4_trip_hidl0 - r4_trip_lodl0) * 1e3
echo "dataline_at_trip_mv = $&r4_trip_dl0"
let r4_sae_hisa0 = -1
meas tran r4_sae_hisa0 find v(xmacro.xbit0.xsense_sab) at=$&r4_sae
let r4_sae_losa0 = -1
meas tran r4_sae_losa0 find v(xmacro.xbit0.xsense_sa) at=$&r4_sae
let r4_sae_sa0 = (r4_sae_hisa0 - r4_sae_losa0) * 1e3
echo "latch_mv = $&r4_sae_sa0"
let r4_trip_hisa0 = -1
meas tran r4_trip_hisa0 find v(xmacro.xbit0.xsense_sab) at=$&r4_trip
let r4_trip_losa0 = -1
meas tran r4_trip_losa0 find v(xmacro.xbit0.xsense_sa) at=$&r4_trip
let r4_trip_sa0 = (r4_trip_hisa0 - r4_trip_losa0) * 1e3
echo "latch_at_trip_mv = $&r4_trip_sa0"
let r4_tail0 = -1
meas tran r4_tail0 when v(xmacro.xbit0.xsense_saed)=$&half rise=1 from=100.000n to=120.000n
let r4_tailgap0 = (r4_tail0 - r4_sae) * 1e12
echo "margin_tail_after_sae_ps = $&r4_tailgap0"
let r4_q1 = -1
meas tran r4_q1 when v(q1)=$&half fall=1 from=100.000n to=120.000n
let r4_access1 = (r4_q1 - r4_clk) * 1e9
echo "access_ns = $&r4_access1"
let r4_sae_hibl1 = -1
meas tran r4_sae_hibl1 find v(xmacro.blb7) at=$&r4_sae
let r4_sae_lobl1 = -1
meas tran r4_sae_lobl1 find v(xmacro.bl7) at=$&r4_sae
let r4_sae_bl1 = (r4_sae_hibl1 - r4_sae_lobl1) * 1e3
echo "vdiff_mv = $&r4_sae_bl1"
let r4_trip_hibl1 = -1
meas tran r4_trip_hibl1 find v(xmacro.blb7) at=$&r4_trip
let r4_trip_lobl1 = -1
meas tran r4_trip_lobl1 find v(xmacro.bl7) at=$&r4_trip
let r4_trip_bl1 = (r4_trip_hibl1 - r4_trip_lobl1) * 1e3
echo "bitline_at_trip_mv = $&r4_trip_bl1"
let r4_sae_hidl1 = -1
meas tran r4_sae_hidl1 find v(xmacro.xbit1.dlb) at=$&r4_sae
let r4_sae_lodl1 = -1
meas tran r4_sae_lodl1 find v(xmacro.xbit1.dl) at=$&r4_sae
let r4_sae_dl1 = (r4_sae_hidl1 - r4_sae_lodl1) * 1e3
echo "dataline_mv = $&r4_sae_dl1"
let r4_trip_hidl1 = -1
meas tran r4_trip_hidl1 find v(xmacro.xbit1.dlb) at=$&r4_trip
let r4_trip_lodl1 = -1
meas tran r4_trip_lodl1 find v(xmacro.xbit1.dl) at=$&r4_trip
let r4_trip_dl1 = (r4_trip_hidl1 - r4_trip_lodl1) * 1e3
echo "dataline_at_trip_mv = $&r4_trip_dl1"
let r4_sae_hisa1 = -1
meas tran r4_sae_hisa1 find v(xmacro.xbit1.xsense_sab) at=$&r4_sae
let r4_sae_losa1 = -1
meas tran r4_sae_losa1 find v(xmacro.xbit1.xsense_sa) at=$&r4_sae
let r4_sae_sa1 = (r4_sae_hisa1 - r4_sae_losa1) * 1e3
echo "latch_mv = $&r4_sae_sa1"
let r4_trip_hisa1 = -1
meas tran r4_trip_hisa1 find v(xmacro.xbit1.xsense_sab) at=$&r4_trip
let r4_trip_losa1 = -1
meas tran r4_trip_losa1 find v(xmacro.xbit1.xsense_sa) at=$&r4_trip
let r4_trip_sa1 = (r4_trip_hisa1 - r4_trip_losa1) * 1e3
echo "latch_at_trip_mv = $&r4_trip_sa1"
let r4_tail1 = -1
meas tran r4_tail1 when v(xmacro.xbit1.xsense_saed)=$&half rise=1 from=100.000n to=120.000n
let r4_tailgap1 = (r4_tail1 - r4_sae) * 1e12
echo "margin_tail_after_sae_ps = $&r4_tailgap1"
let r4_q2 = -1
meas tran r4_q2 when v(q2)=$&half fall=1 from=100.000n to=120.000n
let r4_access2 = (r4_q2 - r4_clk) * 1e9
echo "access_ns = $&r4_access2"
let r4_sae_hibl2 = -1
meas tran r4_sae_hibl2 find v(xmacro.blb11) at=$&r4_sae
let r4_sae_lobl2 = -1
meas tran r4_sae_lobl2 find v(xmacro.bl11) at=$&r4_sae
let r4_sae_bl2 = (r4_sae_hibl2 - r4_sae_lobl2) * 1e3
echo "vdiff_mv = $&r4_sae_bl2"
let r4_trip_hibl2 = -1
meas tran r4_trip_hibl2 find v(xmacro.blb11) at=$&r4_trip
let r4_trip_lobl2 = -1
meas tran r4_trip_lobl2 find v(xmacro.bl11) at=$&r4_trip
let r4_trip_bl2 = (r4_trip_hibl2 - r4_trip_lobl2) * 1e3
echo "bitline_at_trip_mv = $&r4_trip_bl2"
let r4_sae_hidl2 = -1
meas tran r4_sae_hidl2 find v(xmacro.xbit2.dlb) at=$&r4_sae
let r4_sae_lodl2 = -1
meas tran r4_sae_lodl2 find v(xmacro.xbit2.dl) at=$&r4_sae
let r4_sae_dl2 = (r4_sae_hidl2 - r4_sae_lodl2) * 1e3
echo "dataline_mv = $&r4_sae_dl2"
let r4_trip_hidl2 = -1
meas tran r4_trip_hidl2 find v(xmacro.xbit2.dlb) at=$&r4_trip
let r4_trip_lodl2 = -1
meas tran r4_trip_lodl2 find v(xmacro.xbit2.dl) at=$&r4_trip
let r4_trip_dl2 = (r4_trip_hidl2 - r4_trip_lodl2) * 1e3
echo "dataline_at_trip_mv = $&r4_trip_dl2"
let r4_sae_hisa2 = -1
meas tran r4_sae_hisa2 find v(xmacro.xbit2.xsense_sab) at=$&r4_sae
let r4_sae_losa2 = -1
meas tran r4_sae_losa2 find v(xmacro.xbit2.xsense_sa) at=$&r4_sae
let r4_sae_sa2 = (r4_sae_hisa2 - r4_sae_losa2) * 1e3
echo "latch_mv = $&r4_sae_sa2"
let r4_trip_hisa2 = -1
meas tran r4_trip_hisa2 find v(xmacro.xbit2.xsense_sab) at=$&r4_trip
let r4_trip_losa2 = -1
meas tran r4_trip_losa2 find v(xmacro.xbit2.xsense_sa) at=$&r4_trip
let r4_trip_sa2 = (r4_trip_hisa2 - r4_trip_losa2) * 1e3
echo "latch_at_trip_mv = $&r4_trip_sa2"
let r4_tail2 = -1
meas tran r4_tail2 when v(xmacro.xbit2.xsense_saed)=$&half rise=1 from=100.000n to=120.000n
let r4_tailgap2 = (r4_tail2 - r4_sae) * 1e12
echo "margin_tail_after_sae_ps = $&r4_tailgap2"
let r4_q3 = -1
meas tran r4_q3 when v(q3)=$&half fall=1 from=100.000n to=120.000n
let r4_access3 = (r4_q3 - r4_clk) * 1e9
echo "access_ns = $&r4_access3"
let r4_sae_hibl3 = -1
meas tran r4_sae_hibl3 find v(xmacro.blb15) at=$&r4_sae
let r4_sae_lobl3 = -1
meas tran r4_sae_lobl3 find v(xmacro.bl15) at=$&r4_sae
let r4_sae_bl3 = (r4_sae_hibl3 - r4_sae_lobl3) * 1e3
echo "vdiff_mv = $&r4_sae_bl3"
let r4_trip_hibl3 = -1
meas tran r4_trip_hibl3 find v(xmacro.blb15) at=$&r4_trip
let r4_trip_lobl3 = -1
meas tran r4_trip_lobl3 find v(xmacro.bl15) at=$&r4_trip
let r4_trip_bl3 = (r4_trip_hibl3 - r4_trip_lobl3) * 1e3
echo "bitline_at_trip_mv = $&r4_trip_bl3"
let r4_sae_hidl3 = -1
meas tran r4_sae_hidl3 find v(xmacro.xbit3.dlb) at=$&r4_sae
let r4_sae_lodl3 = -1
meas tran r4_sae_lodl3 find v(xmacro.xbit3.dl) at=$&r4_sae
let r4_sae_dl3 = (r4_sae_hidl3 - r4_sae_lodl3) * 1e3
echo "dataline_mv = $&r4_sae_dl3"
let r4_trip_hidl3 = -1
meas tran r4_trip_hidl3 find v(xmacro.xbit3.dlb) at=$&r4_trip
let r4_trip_lodl3 = -1
meas tran r4_trip_lodl3 find v(xmacro.xbit3.dl) at=$&r4_trip
let r4_trip_dl3 = (r4_trip_hidl3 - r4_trip_lodl3) * 1e3
echo "dataline_at_trip_mv = $&r4_trip_dl3"
let r4_sae_hisa3 = -1
meas tran r4_sae_hisa3 find v(xmacro.xbit3.xsense_sab) at=$&r4_sae
let r4_sae_losa3 = -1
meas tran r4_sae_losa3 find v(xmacro.xbit3.xsense_sa) at=$&r4_sae
let r4_sae_sa3 = (r4_sae_hisa3 - r4_sae_losa3) * 1e3
echo "latch_mv = $&r4_sae_sa3"
let r4_trip_hisa3 = -1
meas tran r4_trip_hisa3 find v(xmacro.xbit3.xsense_sab) at=$&r4_trip
let r4_trip_losa3 = -1
meas tran r4_trip_losa3 find v(xmacro.xbit3.xsense_sa) at=$&r4_trip
let r4_trip_sa3 = (r4_trip_hisa3 - r4_trip_losa3) * 1e3
echo "latch_at_trip_mv = $&r4_trip_sa3"
let r4_tail3 = -1
meas tran r4_tail3 when v(xmacro.xbit3.xsense_saed)=$&half rise=1 from=100.000n to=120.000n
let r4_tailgap3 = (r4_tail3 - r4_sae) * 1e12
echo "margin_tail_after_sae_ps = $&r4_tailgap3"
let r4_wlpre = (r4_wl - r4_pre) * 1e12
echo "margin_wordline_after_precharge_off_ps = $&r4_wlpre"
let r4_rwlpre = (r4_rwl - r4_pre) * 1e12
echo "margin_rwl_after_precharge_off_ps = $&r4_rwlpre"
let r4_skew = ((r4_wl - r4_rwl) - (r4_sae - r4_trip)) * 1e12
echo "lead_minus_trip_to_sae_ps = $&r4_skew"
let r4_wlsae = (r4_wloff - r4_sae) * 1e12
echo "margin_wordline_fall_after_sae_ps = $&r4_wlsae"
let r4_prewl = (r4_preon - r4_wloff) * 1e12
echo "margin_precharge_after_wordline_ps = $&r4_prewl"
let r4_presae = (r4_preon - r4_saeoff) * 1e12
echo "margin_precharge_after_sae_ps = $&r4_presae"
let r4_wlrise = (r4_wl90 - r4_wl10) * 1e12
echo "wordline_rise_ps = $&r4_wlrise"
let r4_rwlclk = (r4_rwl - r4_clk) * 1e9
echo "rwl_after_clk_ns = $&r4_rwlclk"
let r4_wlclk = (r4_wl - r4_clk) * 1e9
echo "wordline_after_clk_ns = $&r4_wlclk"
let r4_tripwl = (r4_trip - r4_wl) * 1e12
echo "trip_after_wordline_ps = $&r4_tripwl"
let r4_saewl = (r4_sae - r4_wl) * 1e12
echo "sae_after_wordline_ps = $&r4_saewl"

* read 1111, row 15, column 2, after a write to column 3
let r6_clk = -1
meas tran r6_clk when v(clk)=$&half rise=1 from=139.000n to=159.000n
let r6_pre = -1
meas tran r6_pre when v(xmacro.pre_n)=$&half rise=1 from=139.000n to=159.000n
let r6_rwl = -1
meas tran r6_rwl when v(xmacro.rwl)=$&half rise=1 from=140.000n to=160.000n
let r6_wl = -1
meas tran r6_wl when v(xmacro.wl15)=$&half rise=1 from=140.000n to=160.000n
let r6_trip = -1
meas tran r6_trip when v(xmacro.trip)=$&half rise=1 from=140.000n to=160.000n
let r6_sae = -1
meas tran r6_sae when v(xmacro.sae)=$&half rise=1 from=140.000n to=160.000n
let r6_wloff = -1
meas tran r6_wloff when v(xmacro.wl15)=$&half fall=1 from=140.000n to=160.000n
let r6_saeoff = -1
meas tran r6_saeoff when v(xmacro.sae)=$&half fall=1 from=140.000n to=160.000n
let r6_preon = -1
meas tran r6_preon when v(xmacro.pre_n)=$&half fall=1 from=140.000n to=160.000n
let r6_wl10 = -1
meas tran r6_wl10 when v(xmacro.wl15)=$&low10 rise=1 from=140.000n to=160.000n
let r6_wl90 = -1
meas tran r6_wl90 when v(xmacro.wl15)=$&high90 rise=1 from=140.000n to=160.000n
let r6_q0 = -1
meas tran r6_q0 when v(q0)=$&half rise=1 from=140.000n to=160.000n
let r6_access0 = (r6_q0 - r6_clk) * 1e9
echo "access_ns = $&r6_access0"
let r6_sae_hibl0 = -1
meas tran r6_sae_hibl0 find v(xmacro.bl2) at=$&r6_sae
let r6_sae_lobl0 = -1
meas tran r6_sae_lobl0 find v(xmacro.blb2) at=$&r6_sae
let r6_sae_bl0 = (r6_sae_hibl0 - r6_sae_lobl0) * 1e3
echo "vdiff_mv = $&r6_sae_bl0"
let r6_trip_hibl0 = -1
meas tran r6_trip_hibl0 find v(xmacro.bl2) at=$&r6_trip
let r6_trip_lobl0 = -1
meas tran r6_trip_lobl0 find v(xmacro.blb2) at=$&r6_trip
let r6_trip_bl0 = (r6_trip_hibl0 - r6_trip_lobl0) * 1e3
echo "bitline_at_trip_mv = $&r6_trip_bl0"
let r6_sae_hidl0 = -1
meas tran r6_sae_hidl0 find v(xmacro.xbit0.dl) at=$&r6_sae
let r6_sae_lodl0 = -1
meas tran r6_sae_lodl0 find v(xmacro.xbit0.dlb) at=$&r6_sae
let r6_sae_dl0 = (r6_sae_hidl0 - r6_sae_lodl0) * 1e3
echo "dataline_mv = $&r6_sae_dl0"
let r6_trip_hidl0 = -1
meas tran r6_trip_hidl0 find v(xmacro.xbit0.dl) at=$&r6_trip
let r6_trip_lodl0 = -1
meas tran r6_trip_lodl0 find v(xmacro.xbit0.dlb) at=$&r6_trip
let r6_trip_dl0 = (r6_trip_hidl0 - r6_trip_lodl0) * 1e3
echo "dataline_at_trip_mv = $&r6_trip_dl0"
let r6_sae_hisa0 = -1
meas tran r6_sae_hisa0 find v(xmacro.xbit0.xsense_sa) at=$&r6_sae
let r6_sae_losa0 = -1
meas tran r6_sae_losa0 find v(xmacro.xbit0.xsense_sab) at=$&r6_sae
let r6_sae_sa0 = (r6_sae_hisa0 - r6_sae_losa0) * 1e3
echo "latch_mv = $&r6_sae_sa0"
let r6_trip_hisa0 = -1
meas tran r6_trip_hisa0 find v(xmacro.xbit0.xsense_sa) at=$&r6_trip
let r6_trip_losa0 = -1
meas tran r6_trip_losa0 find v(xmacro.xbit0.xsense_sab) at=$&r6_trip
let r6_trip_sa0 = (r6_trip_hisa0 - r6_trip_losa0) * 1e3
echo "latch_at_trip_mv = $&r6_trip_sa0"
let r6_tail0 = -1
meas tran r6_tail0 when v(xmacro.xbit0.xsense_saed)=$&half rise=1 from=140.000n to=160.000n
let r6_tailgap0 = (r6_tail0 - r6_sae) * 1e12
echo "margin_tail_after_sae_ps = $&r6_tailgap0"
let r6_q1 = -1
meas tran r6_q1 when v(q1)=$&half rise=1 from=140.000n to=160.000n
let r6_access1 = (r6_q1 - r6_clk) * 1e9
echo "access_ns = $&r6_access1"
let r6_sae_hibl1 = -1
meas tran r6_sae_hibl1 find v(xmacro.bl6) at=$&r6_sae
let r6_sae_lobl1 = -1
meas tran r6_sae_lobl1 find v(xmacro.blb6) at=$&r6_sae
let r6_sae_bl1 = (r6_sae_hibl1 - r6_sae_lobl1) * 1e3
echo "vdiff_mv = $&r6_sae_bl1"
let r6_trip_hibl1 = -1
meas tran r6_trip_hibl1 find v(xmacro.bl6) at=$&r6_trip
let r6_trip_lobl1 = -1
meas tran r6_trip_lobl1 find v(xmacro.blb6) at=$&r6_trip
let r6_trip_bl1 = (r6_trip_hibl1 - r6_trip_lobl1) * 1e3
echo "bitline_at_trip_mv = $&r6_trip_bl1"
let r6_sae_hidl1 = -1
meas tran r6_sae_hidl1 find v(xmacro.xbit1.dl) at=$&r6_sae
let r6_sae_lodl1 = -1
meas tran r6_sae_lodl1 find v(xmacro.xbit1.dlb) at=$&r6_sae
let r6_sae_dl1 = (r6_sae_hidl1 - r6_sae_lodl1) * 1e3
echo "dataline_mv = $&r6_sae_dl1"
let r6_trip_hidl1 = -1
meas tran r6_trip_hidl1 find v(xmacro.xbit1.dl) at=$&r6_trip
let r6_trip_lodl1 = -1
meas tran r6_trip_lodl1 find v(xmacro.xbit1.dlb) at=$&r6_trip
let r6_trip_dl1 = (r6_trip_hidl1 - r6_trip_lodl1) * 1e3
echo "dataline_at_trip_mv = $&r6_trip_dl1"
let r6_sae_hisa1 = -1
meas tran r6_sae_hisa1 find v(xmacro.xbit1.xsense_sa) at=$&r6_sae
let r6_sae_losa1 = -1
meas tran r6_sae_losa1 find v(xmacro.xbit1.xsense_sab) at=$&r6_sae
let r6_sae_sa1 = (r6_sae_hisa1 - r6_sae_losa1) * 1e3
echo "latch_mv = $&r6_sae_sa1"
let r6_trip_hisa1 = -1
meas tran r6_trip_hisa1 find v(xmacro.xbit1.xsense_sa) at=$&r6_trip
let r6_trip_losa1 = -1
meas tran r6_trip_losa1 find v(xmacro.xbit1.xsense_sab) at=$&r6_trip
let r6_trip_sa1 = (r6_trip_hisa1 - r6_trip_losa1) * 1e3
echo "latch_at_trip_mv = $&r6_trip_sa1"
let r6_tail1 = -1
meas tran r6_tail1 when v(xmacro.xbit1.xsense_saed)=$&half rise=1 from=140.000n to=160.000n
let r6_tailgap1 = (r6_tail1 - r6_sae) * 1e12
echo "margin_tail_after_sae_ps = $&r6_tailgap1"
let r6_q2 = -1
meas tran r6_q2 when v(q2)=$&half rise=1 from=140.000n to=160.000n
let r6_access2 = (r6_q2 - r6_clk) * 1e9
echo "access_ns = $&r6_access2"
let r6_sae_hibl2 = -1
meas tran r6_sae_hibl2 find v(xmacro.bl10) at=$&r6_sae
let r6_sae_lobl2 = -1
meas tran r6_sae_lobl2 find v(xmacro.blb10) at=$&r6_sae
let r6_sae_bl2 = (r6_sae_hibl2 - r6_sae_lobl2) * 1e3
echo "vdiff_mv = $&r6_sae_bl2"
let r6_trip_hibl2 = -1
meas tran r6_trip_hibl2 find v(xmacro.bl10) at=$&r6_trip
let r6_trip_lobl2 = -1
meas tran r6_trip_lobl2 find v(xmacro.blb10) at=$&r6_trip
let r6_trip_bl2 = (r6_trip_hibl2 - r6_trip_lobl2) * 1e3
echo "bitline_at_trip_mv = $&r6_trip_bl2"
let r6_sae_hidl2 = -1
meas tran r6_sae_hidl2 find v(xmacro.xbit2.dl) at=$&r6_sae
let r6_sae_lodl2 = -1
meas tran r6_sae_lodl2 find v(xmacro.xbit2.dlb) at=$&r6_sae
let r6_sae_dl2 = (r6_sae_hidl2 - r6_sae_lodl2) * 1e3
echo "dataline_mv = $&r6_sae_dl2"
let r6_trip_hidl2 = -1
meas tran r6_trip_hidl2 find v(xmacro.xbit2.dl) at=$&r6_trip
let r6_trip_lodl2 = -1
meas tran r6_trip_lodl2 find v(xmacro.xbit2.dlb) at=$&r6_trip
let r6_trip_dl2 = (r6_trip_hidl2 - r6_trip_lodl2) * 1e3
echo "dataline_at_trip_mv = $&r6_trip_dl2"
let r6_sae_hisa2 = -1
meas tran r6_sae_hisa2 find v(xmacro.xbit2.xsense_sa) at=$&r6_sae
let r6_sae_losa2 = -1
meas tran r6_sae_losa2 find v(xmacro.xbit2.xsense_sab) at=$&r6_sae
let r6_sae_sa2 = (r6_sae_hisa2 - r6_sae_losa2) * 1e3
echo "latch_mv = $&r6_sae_sa2"
let r6_trip_hisa2 = -1
meas tran r6_trip_hisa2 find v(xmacro.xbit2.xsense_sa) at=$&r6_trip
let r6_trip_losa2 = -1
meas tran r6_trip_losa2 find v(xmacro.xbit2.xsense_sab) at=$&r6_trip
let r6_trip_sa2 = (r6_trip_hisa2 - r6_trip_losa2) * 1e3
echo "latch_at_trip_mv = $&r6_trip_sa2"
let r6_tail2 = -1
meas tran r6_tail2 when v(xmacro.xbit2.xsense_saed)=$&half rise=1 from=140.000n to=160.000n
let r6_tailgap2 = (r6_tail2 - r6_sae) * 1e12
echo "margin_tail_after_sae_ps = $&r6_tailgap2"
let r6_q3 = -1
meas tran r6_q3 when v(q3)=$&half rise=1 from=140.000n to=160.000n
let r6_access3 = (r6_q3 - r6_clk) * 1e9
echo "access_ns = $&r6_access3"
let r6_sae_hibl3 = -1
meas tran r6_sae_hibl3 find v(xmacro.bl14) at=$&r6_sae
let r6_sae_lobl3 = -1
meas tran r6_sae_lobl3 find v(xmacro.blb14) at=$&r6_sae
let r6_sae_bl3 = (r6_sae_hibl3 - r6_sae_lobl3) * 1e3
echo "vdiff_mv = $&r6_sae_bl3"
let r6_trip_hibl3 = -1
meas tran r6_trip_hibl3 find v(xmacro.bl14) at=$&r6_trip
let r6_trip_lobl3 = -1
meas tran r6_trip_lobl3 find v(xmacro.blb14) at=$&r6_trip
let r6_trip_bl3 = (r6_trip_hibl3 - r6_trip_lobl3) * 1e3
echo "bitline_at_trip_mv = $&r6_trip_bl3"
let r6_sae_hidl3 = -1
meas tran r6_sae_hidl3 find v(xmacro.xbit3.dl) at=$&r6_sae
let r6_sae_lodl3 = -1
meas tran r6_sae_lodl3 find v(xmacro.xbit3.dlb) at=$&r6_sae
let r6_sae_dl3 = (r6_sae_hidl3 - r6_sae_lodl3) * 1e3
echo "dataline_mv = $&r6_sae_dl3"
let r6_trip_hidl3 = -1
meas tran r6_trip_hidl3 find v(xmacro.xbit3.dl) at=$&r6_trip
let r6_trip_lodl3 = -1
meas tran r6_trip_lodl3 find v(xmacro.xbit3.dlb) at=$&r6_trip
let r6_trip_dl3 = (r6_trip_hidl3 - r6_trip_lodl3) * 1e3
echo "dataline_at_trip_mv = $&r6_trip_dl3"
let r6_sae_hisa3 = -1
meas tran r6_sae_hisa3 find v(xmacro.xbit3.xsense_sa) at=$&r6_sae
let r6_sae_losa3 = -1
meas tran r6_sae_losa3 find v(xmacro.xbit3.xsense_sab) at=$&r6_sae
let r6_sae_sa3 = (r6_sae_hisa3 - r6_sae_losa3) * 1e3
echo "latch_mv = $&r6_sae_sa3"
let r6_trip_hisa3 = -1
meas tran r6_trip_hisa3 find v(xmacro.xbit3.xsense_sa) at=$&r6_trip
let r6_trip_losa3 = -1
meas tran r6_trip_losa3 find v(xmacro.xbit3.xsense_sab) at=$&r6_trip
let r6_trip_sa3 = (r6_trip_hisa3 - r6_trip_losa3) * 1e3
echo "latch_at_trip_mv = $&r6_trip_sa3"
let r6_tail3 = -1
meas tran r6_tail3 when v(xmacro.xbit3.xsense_saed)=$&half rise=1 from=140.000n to=160.000n
let r6_tailgap3 = (r6_tail3 - r6_sae) * 1e12
echo "margin_tail_after_sae_ps = $&r6_tailgap3"
let r6_wlpre = (r6_wl - r6_pre) * 1e12
echo "margin_wordline_after_precharge_off_ps = $&r6_wlpre"
let r6_rwlpre = (r6_rwl - r6_pre) * 1e12
echo "margin_rwl_after_precharge_off_ps = $&r6_rwlpre"
let r6_skew = ((r6_wl - r6_rwl) - (r6_sae - r6_trip)) * 1e12
echo "lead_minus_trip_to_sae_ps = $&r6_skew"
let r6_wlsae = (r6_wloff - r6_sae) * 1e12
echo "margin_wordline_fall_after_sae_ps = $&r6_wlsae"
let r6_prewl = (r6_preon - r6_wloff) * 1e12
echo "margin_precharge_after_wordline_ps = $&r6_prewl"
let r6_presae = (r6_preon - r6_saeoff) * 1e12
echo "margin_precharge_after_sae_ps = $&r6_presae"
let r6_wlrise = (r6_wl90 - r6_wl10) * 1e12
echo "wordline_rise_ps = $&r6_wlrise"
let r6_rwlclk = (r6_rwl - r6_clk) * 1e9
echo "rwl_after_clk_ns = $&r6_rwlclk"
let r6_wlclk = (r6_wl - r6_clk) * 1e9
echo "wordline_after_clk_ns = $&r6_wlclk"
let r6_tripwl = (r6_trip - r6_wl) * 1e12
echo "trip_after_wordline_ps = $&r6_tripwl"
let r6_saewl = (r6_sae - r6_wl) * 1e12
echo "sae_after_wordline_ps = $&r6_saewl"

rusage time traniter tranpoints accept rejected trantime
.endc
.end
