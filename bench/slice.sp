AURT column slice read bench (written by scripts/gen_benches.py)

.include $ROOT/netlist/aurt_bitcell.sp
.include $ROOT/netlist/aurt_precharge.sp
.include $ROOT/netlist/aurt_colmux.sp
.include $ROOT/netlist/aurt_sense.sp
.include $ROOT/netlist/aurt_write.sp
.include $ROOT/netlist/aurt_bit.sp
.include $ROOT/netlist/aurt_replica.sp
.include $ROOT/netlist/aurt_slice.sp
.include $ROOT/netlist/aurt_selftime.sp
.include $ROOT/netlist/aurt_decoder.sp

* supplies; the cells hold their words while the periphery ramps up
vvdd vdd 0 pwl(0 0 1n {vdd})
vvdda vdda 0 {vdd}
vvddio vddio 0 pwl(0 0 1n {vdd})

* rwl lead over the wordline
* Kit drivers raise both lines here in place of the decoder, so the lead is set to give
* the latch input of the macro's read bench at fs, 1.55 V, 70 C.
.param lead=125p

* controls through kit buffers
vpre_n pre_n_src 0 pwl(0 0 5.000n 0 5.150n {vdd} 15.000n {vdd} 15.150n 0 25.000n 0 25.150n {vdd} 35.000n {vdd} 35.150n 0)
xbpre_n pre_n_src 0 0 vddio vddio pre_n sky130_fd_sc_hd__buf_2
vwr wr_src 0 pwl(0 0 5.500n 0 5.650n {vdd} 14.000n {vdd} 14.150n 0)
xbwr wr_src 0 0 vddio vddio wr sky130_fd_sc_hd__buf_2
vdin din_src 0 pwl(0 {vdd})
xbdin0 din_src 0 0 vddio vddio din0 sky130_fd_sc_hd__buf_2
xbdin1 din_src 0 0 vddio vddio din1 sky130_fd_sc_hd__buf_2
vrd rd_src 0 pwl(0 0 25.300n 0 25.450n {vdd} 34.000n {vdd} 34.150n 0)
xbrd rd_src 0 0 vddio vddio rd sky130_fd_sc_hd__buf_2
vcs2 cs2_src 0 pwl(0 {vdd} 25.000n {vdd} 25.150n 0)
xbcs2 cs2_src 0 0 vddio vddio cs2 sky130_fd_sc_hd__buf_2
vcs3 cs3_src 0 pwl(0 0 25.000n 0 25.150n {vdd})
xbcs3 cs3_src 0 0 vddio vddio cs3 sky130_fd_sc_hd__buf_2
ven_n en_n_src 0 pwl(0 {vdd} 5.700n {vdd} 5.850n 0 14.500n 0 14.650n {vdd} 26.000n {vdd} 26.150n 0 34.500n 0 34.650n {vdd})
xben_n en_n_src 0 0 vddio vddio en_n sky130_fd_sc_hd__buf_2
vren ren_src 0 pwl(0 {vdd} {26.000n-lead} {vdd} {26.150n-lead} 0 {34.500n-lead} 0 {34.650n-lead} {vdd})
xbren ren_src 0 0 vddio vddio ren_n sky130_fd_sc_hd__buf_2
xbcs0 0 0 0 vddio vddio cs0 sky130_fd_sc_hd__buf_2
xbcs1 0 0 0 vddio vddio cs1 sky130_fd_sc_hd__buf_2
xicsb0 0 0 0 vddio vddio csb0 sky130_fd_sc_hd__inv_2
xicsb1 0 0 0 vddio vddio csb1 sky130_fd_sc_hd__inv_2
xicsb2 cs2 0 0 vddio vddio csb2 sky130_fd_sc_hd__inv_2
xicsb3 cs3 0 0 vddio vddio csb3 sky130_fd_sc_hd__inv_2

* wordline and replica wordline from kit drivers, each with its row's other cells
* The trip ends the read wordline, as in the decoder.
xdwl en_n trip 0 0 vddio vddio wl15 sky130_fd_sc_hd__nor2_4
xwdummy0 wdbl0 wdblb0 wl15 vdda 0 aurt_bitcell
xwdummy1 wdbl1 wdblb1 wl15 vdda 0 aurt_bitcell
xwdummy2 wdbl2 wdblb2 wl15 vdda 0 aurt_bitcell
xwdummy3 wdbl3 wdblb3 wl15 vdda 0 aurt_bitcell
xwdummy4 wdbl4 wdblb4 wl15 vdda 0 aurt_bitcell
xwdummy5 wdbl5 wdblb5 wl15 vdda 0 aurt_bitcell
xwdummy6 wdbl6 wdblb6 wl15 vdda 0 aurt_bitcell
xwdummy7 wdbl7 wdblb7 wl15 vdda 0 aurt_bitcell
xdrwl ren_n 0 0 0 vddio vddio rwl sky130_fd_sc_hd__nor2_4
xrdummy0 rdbl0 rdblb0 rwl vdda 0 aurt_bitcell
xrdummy1 rdbl1 rdblb1 rwl vdda 0 aurt_bitcell
xrdummy2 rdbl2 rdblb2 rwl vdda 0 aurt_bitcell
xrdummy3 rdbl3 rdblb3 rwl vdda 0 aurt_bitcell
xrdummy4 rdbl4 rdblb4 rwl vdda 0 aurt_bitcell
xrdummy5 rdbl5 rdblb5 rwl vdda 0 aurt_bitcell
xrdummy6 rdbl6 rdblb6 rwl vdda 0 aurt_bitcell
xrdummy7 rdbl7 rdblb7 rwl vdda 0 aurt_bitcell
xrdummy8 rdbl8 rdblb8 rwl vdda 0 aurt_bitcell
* wordline wire of the schematic cells, from scripts/gen_array.py
cwl wl15 0 13.17f
crwl rwl 0 7.41f

* rows 1 to 15 of 8 columns on the slice's bitlines, row 15 accessed, the others held off
xc1_0 bl0 blb0 0 vdda 0 aurt_bitcell
xc1_1 bl1 blb1 0 vdda 0 aurt_bitcell
xc1_2 bl2 blb2 0 vdda 0 aurt_bitcell
xc1_3 bl3 blb3 0 vdda 0 aurt_bitcell
xc1_4 bl4 blb4 0 vdda 0 aurt_bitcell
xc1_5 bl5 blb5 0 vdda 0 aurt_bitcell
xc1_6 bl6 blb6 0 vdda 0 aurt_bitcell
xc1_7 bl7 blb7 0 vdda 0 aurt_bitcell
xc2_0 bl0 blb0 0 vdda 0 aurt_bitcell
xc2_1 bl1 blb1 0 vdda 0 aurt_bitcell
xc2_2 bl2 blb2 0 vdda 0 aurt_bitcell
xc2_3 bl3 blb3 0 vdda 0 aurt_bitcell
xc2_4 bl4 blb4 0 vdda 0 aurt_bitcell
xc2_5 bl5 blb5 0 vdda 0 aurt_bitcell
xc2_6 bl6 blb6 0 vdda 0 aurt_bitcell
xc2_7 bl7 blb7 0 vdda 0 aurt_bitcell
xc3_0 bl0 blb0 0 vdda 0 aurt_bitcell
xc3_1 bl1 blb1 0 vdda 0 aurt_bitcell
xc3_2 bl2 blb2 0 vdda 0 aurt_bitcell
xc3_3 bl3 blb3 0 vdda 0 aurt_bitcell
xc3_4 bl4 blb4 0 vdda 0 aurt_bitcell
xc3_5 bl5 blb5 0 vdda 0 aurt_bitcell
xc3_6 bl6 blb6 0 vdda 0 aurt_bitcell
xc3_7 bl7 blb7 0 vdda 0 aurt_bitcell
xc4_0 bl0 blb0 0 vdda 0 aurt_bitcell
xc4_1 bl1 blb1 0 vdda 0 aurt_bitcell
xc4_2 bl2 blb2 0 vdda 0 aurt_bitcell
xc4_3 bl3 blb3 0 vdda 0 aurt_bitcell
xc4_4 bl4 blb4 0 vdda 0 aurt_bitcell
xc4_5 bl5 blb5 0 vdda 0 aurt_bitcell
xc4_6 bl6 blb6 0 vdda 0 aurt_bitcell
xc4_7 bl7 blb7 0 vdda 0 aurt_bitcell
xc5_0 bl0 blb0 0 vdda 0 aurt_bitcell
xc5_1 bl1 blb1 0 vdda 0 aurt_bitcell
xc5_2 bl2 blb2 0 vdda 0 aurt_bitcell
xc5_3 bl3 blb3 0 vdda 0 aurt_bitcell
xc5_4 bl4 blb4 0 vdda 0 aurt_bitcell
xc5_5 bl5 blb5 0 vdda 0 aurt_bitcell
xc5_6 bl6 blb6 0 vdda 0 aurt_bitcell
xc5_7 bl7 blb7 0 vdda 0 aurt_bitcell
xc6_0 bl0 blb0 0 vdda 0 aurt_bitcell
xc6_1 bl1 blb1 0 vdda 0 aurt_bitcell
xc6_2 bl2 blb2 0 vdda 0 aurt_bitcell
xc6_3 bl3 blb3 0 vdda 0 aurt_bitcell
xc6_4 bl4 blb4 0 vdda 0 aurt_bitcell
xc6_5 bl5 blb5 0 vdda 0 aurt_bitcell
xc6_6 bl6 blb6 0 vdda 0 aurt_bitcell
xc6_7 bl7 blb7 0 vdda 0 aurt_bitcell
xc7_0 bl0 blb0 0 vdda 0 aurt_bitcell
xc7_1 bl1 blb1 0 vdda 0 aurt_bitcell
xc7_2 bl2 blb2 0 vdda 0 aurt_bitcell
xc7_3 bl3 blb3 0 vdda 0 aurt_bitcell
xc7_4 bl4 blb4 0 vdda 0 aurt_bitcell
xc7_5 bl5 blb5 0 vdda 0 aurt_bitcell
xc7_6 bl6 blb6 0 vdda 0 aurt_bitcell
xc7_7 bl7 blb7 0 vdda 0 aurt_bitcell
xc8_0 bl0 blb0 0 vdda 0 aurt_bitcell
xc8_1 bl1 blb1 0 vdda 0 aurt_bitcell
xc8_2 bl2 blb2 0 vdda 0 aurt_bitcell
xc8_3 bl3 blb3 0 vdda 0 aurt_bitcell
xc8_4 bl4 blb4 0 vdda 0 aurt_bitcell
xc8_5 bl5 blb5 0 vdda 0 aurt_bitcell
xc8_6 bl6 blb6 0 vdda 0 aurt_bitcell
xc8_7 bl7 blb7 0 vdda 0 aurt_bitcell
xc9_0 bl0 blb0 0 vdda 0 aurt_bitcell
xc9_1 bl1 blb1 0 vdda 0 aurt_bitcell
xc9_2 bl2 blb2 0 vdda 0 aurt_bitcell
xc9_3 bl3 blb3 0 vdda 0 aurt_bitcell
xc9_4 bl4 blb4 0 vdda 0 aurt_bitcell
xc9_5 bl5 blb5 0 vdda 0 aurt_bitcell
xc9_6 bl6 blb6 0 vdda 0 aurt_bitcell
xc9_7 bl7 blb7 0 vdda 0 aurt_bitcell
xc10_0 bl0 blb0 0 vdda 0 aurt_bitcell
xc10_1 bl1 blb1 0 vdda 0 aurt_bitcell
xc10_2 bl2 blb2 0 vdda 0 aurt_bitcell
xc10_3 bl3 blb3 0 vdda 0 aurt_bitcell
xc10_4 bl4 blb4 0 vdda 0 aurt_bitcell
xc10_5 bl5 blb5 0 vdda 0 aurt_bitcell
xc10_6 bl6 blb6 0 vdda 0 aurt_bitcell
xc10_7 bl7 blb7 0 vdda 0 aurt_bitcell
xc11_0 bl0 blb0 0 vdda 0 aurt_bitcell
xc11_1 bl1 blb1 0 vdda 0 aurt_bitcell
xc11_2 bl2 blb2 0 vdda 0 aurt_bitcell
xc11_3 bl3 blb3 0 vdda 0 aurt_bitcell
xc11_4 bl4 blb4 0 vdda 0 aurt_bitcell
xc11_5 bl5 blb5 0 vdda 0 aurt_bitcell
xc11_6 bl6 blb6 0 vdda 0 aurt_bitcell
xc11_7 bl7 blb7 0 vdda 0 aurt_bitcell
xc12_0 bl0 blb0 0 vdda 0 aurt_bitcell
xc12_1 bl1 blb1 0 vdda 0 aurt_bitcell
xc12_2 bl2 blb2 0 vdda 0 aurt_bitcell
xc12_3 bl3 blb3 0 vdda 0 aurt_bitcell
xc12_4 bl4 blb4 0 vdda 0 aurt_bitcell
xc12_5 bl5 blb5 0 vdda 0 aurt_bitcell
xc12_6 bl6 blb6 0 vdda 0 aurt_bitcell
xc12_7 bl7 blb7 0 vdda 0 aurt_bitcell
xc13_0 bl0 blb0 0 vdda 0 aurt_bitcell
xc13_1 bl1 blb1 0 vdda 0 aurt_bitcell
xc13_2 bl2 blb2 0 vdda 0 aurt_bitcell
xc13_3 bl3 blb3 0 vdda 0 aurt_bitcell
xc13_4 bl4 blb4 0 vdda 0 aurt_bitcell
xc13_5 bl5 blb5 0 vdda 0 aurt_bitcell
xc13_6 bl6 blb6 0 vdda 0 aurt_bitcell
xc13_7 bl7 blb7 0 vdda 0 aurt_bitcell
xc14_0 bl0 blb0 0 vdda 0 aurt_bitcell
xc14_1 bl1 blb1 0 vdda 0 aurt_bitcell
xc14_2 bl2 blb2 0 vdda 0 aurt_bitcell
xc14_3 bl3 blb3 0 vdda 0 aurt_bitcell
xc14_4 bl4 blb4 0 vdda 0 aurt_bitcell
xc14_5 bl5 blb5 0 vdda 0 aurt_bitcell
xc14_6 bl6 blb6 0 vdda 0 aurt_bitcell
xc14_7 bl7 blb7 0 vdda 0 aurt_bitcell
xc15_0 bl0 blb0 wl15 vdda 0 aurt_bitcell
xc15_1 bl1 blb1 wl15 vdda 0 aurt_bitcell
xc15_2 bl2 blb2 wl15 vdda 0 aurt_bitcell
xc15_3 bl3 blb3 wl15 vdda 0 aurt_bitcell
xc15_4 bl4 blb4 wl15 vdda 0 aurt_bitcell
xc15_5 bl5 blb5 wl15 vdda 0 aurt_bitcell
xc15_6 bl6 blb6 wl15 vdda 0 aurt_bitcell
xc15_7 bl7 blb7 wl15 vdda 0 aurt_bitcell
* bitline wire of the schematic cells, from scripts/gen_array.py
cbl0 bl0 0 8.94f
cblb0 blb0 0 8.65f
cbl1 bl1 0 8.94f
cblb1 blb1 0 8.65f
cbl2 bl2 0 8.94f
cblb2 blb2 0 8.65f
cbl3 bl3 0 8.94f
cblb3 blb3 0 8.65f
cbl4 bl4 0 8.94f
cblb4 blb4 0 8.65f
cbl5 bl5 0 8.94f
cblb5 blb5 0 8.65f
cbl6 bl6 0 8.94f
cblb6 blb6 0 8.65f
cbl7 bl7 0 8.94f
cblb7 blb7 0 8.65f

* slice, its row 0 held off, self-timing and the sae load of two more bits
xslice din0 din1 wr rd pre_n cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 sae bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 q0 q1 0 rwl trip vdd vdd vdda 0 aurt_slice
xselftime trip rd sae vdd 0 aurt_selftime
xsaeload0 sae vdd 0 aurt_dec_saeload
xsaeload1 sae vdd 0 aurt_dec_saeload
csae sae 0 8f
ctrip trip 0 8f
xload0 0 q0 0 0 vddio vddio qload0 sky130_fd_sc_hd__dfxtp_1
cload0 q0 0 5f
xload1 0 q1 0 0 vddio vddio qload1 sky130_fd_sc_hd__dfxtp_1
cload1 q1 0 5f

* words held from the start, q at 1
.ic v(xslice.xcell0.q)=0 v(xslice.xcell0.qb)={vdd} v(xslice.xcell1.q)={vdd} v(xslice.xcell1.qb)=0 v(xslice.xcell2.q)={vdd} v(xslice.xcell2.qb)=0 v(xslice.xcell3.q)={vdd} v(xslice.xcell3.qb)=0 v(xslice.xcell4.q)=0 v(xslice.xcell4.qb)={vdd} v(xslice.xcell5.q)={vdd} v(xslice.xcell5.qb)=0 v(xslice.xcell6.q)={vdd} v(xslice.xcell6.qb)=0 v(xslice.xcell7.q)={vdd} v(xslice.xcell7.qb)=0
.ic v(xc1_0.q)={vdd} v(xc1_0.qb)=0 v(xc1_1.q)=0 v(xc1_1.qb)={vdd} v(xc1_2.q)={vdd} v(xc1_2.qb)=0 v(xc1_3.q)={vdd} v(xc1_3.qb)=0 v(xc1_4.q)={vdd} v(xc1_4.qb)=0 v(xc1_5.q)=0 v(xc1_5.qb)={vdd} v(xc1_6.q)={vdd} v(xc1_6.qb)=0 v(xc1_7.q)={vdd} v(xc1_7.qb)=0
.ic v(xc2_0.q)=0 v(xc2_0.qb)={vdd} v(xc2_1.q)={vdd} v(xc2_1.qb)=0 v(xc2_2.q)={vdd} v(xc2_2.qb)=0 v(xc2_3.q)={vdd} v(xc2_3.qb)=0 v(xc2_4.q)=0 v(xc2_4.qb)={vdd} v(xc2_5.q)={vdd} v(xc2_5.qb)=0 v(xc2_6.q)={vdd} v(xc2_6.qb)=0 v(xc2_7.q)={vdd} v(xc2_7.qb)=0
.ic v(xc3_0.q)={vdd} v(xc3_0.qb)=0 v(xc3_1.q)=0 v(xc3_1.qb)={vdd} v(xc3_2.q)={vdd} v(xc3_2.qb)=0 v(xc3_3.q)={vdd} v(xc3_3.qb)=0 v(xc3_4.q)={vdd} v(xc3_4.qb)=0 v(xc3_5.q)=0 v(xc3_5.qb)={vdd} v(xc3_6.q)={vdd} v(xc3_6.qb)=0 v(xc3_7.q)={vdd} v(xc3_7.qb)=0
.ic v(xc4_0.q)=0 v(xc4_0.qb)={vdd} v(xc4_1.q)={vdd} v(xc4_1.qb)=0 v(xc4_2.q)={vdd} v(xc4_2.qb)=0 v(xc4_3.q)={vdd} v(xc4_3.qb)=0 v(xc4_4.q)=0 v(xc4_4.qb)={vdd} v(xc4_5.q)={vdd} v(xc4_5.qb)=0 v(xc4_6.q)={vdd} v(xc4_6.qb)=0 v(xc4_7.q)={vdd} v(xc4_7.qb)=0
.ic v(xc5_0.q)={vdd} v(xc5_0.qb)=0 v(xc5_1.q)=0 v(xc5_1.qb)={vdd} v(xc5_2.q)={vdd} v(xc5_2.qb)=0 v(xc5_3.q)={vdd} v(xc5_3.qb)=0 v(xc5_4.q)={vdd} v(xc5_4.qb)=0 v(xc5_5.q)=0 v(xc5_5.qb)={vdd} v(xc5_6.q)={vdd} v(xc5_6.qb)=0 v(xc5_7.q)={vdd} v(xc5_7.qb)=0
.ic v(xc6_0.q)=0 v(xc6_0.qb)={vdd} v(xc6_1.q)={vdd} v(xc6_1.qb)=0 v(xc6_2.q)={vdd} v(xc6_2.qb)=0 v(xc6_3.q)={vdd} v(xc6_3.qb)=0 v(xc6_4.q)=0 v(xc6_4.qb)={vdd} v(xc6_5.q)={vdd} v(xc6_5.qb)=0 v(xc6_6.q)={vdd} v(xc6_6.qb)=0 v(xc6_7.q)={vdd} v(xc6_7.qb)=0
.ic v(xc7_0.q)={vdd} v(xc7_0.qb)=0 v(xc7_1.q)=0 v(xc7_1.qb)={vdd} v(xc7_2.q)={vdd} v(xc7_2.qb)=0 v(xc7_3.q)={vdd} v(xc7_3.qb)=0 v(xc7_4.q)={vdd} v(xc7_4.qb)=0 v(xc7_5.q)=0 v(xc7_5.qb)={vdd} v(xc7_6.q)={vdd} v(xc7_6.qb)=0 v(xc7_7.q)={vdd} v(xc7_7.qb)=0
.ic v(xc8_0.q)=0 v(xc8_0.qb)={vdd} v(xc8_1.q)={vdd} v(xc8_1.qb)=0 v(xc8_2.q)={vdd} v(xc8_2.qb)=0 v(xc8_3.q)={vdd} v(xc8_3.qb)=0 v(xc8_4.q)=0 v(xc8_4.qb)={vdd} v(xc8_5.q)={vdd} v(xc8_5.qb)=0 v(xc8_6.q)={vdd} v(xc8_6.qb)=0 v(xc8_7.q)={vdd} v(xc8_7.qb)=0
.ic v(xc9_0.q)={vdd} v(xc9_0.qb)=0 v(xc9_1.q)=0 v(xc9_1.qb)={vdd} v(xc9_2.q)={vdd} v(xc9_2.qb)=0 v(xc9_3.q)={vdd} v(xc9_3.qb)=0 v(xc9_4.q)={vdd} v(xc9_4.qb)=0 v(xc9_5.q)=0 v(xc9_5.qb)={vdd} v(xc9_6.q)={vdd} v(xc9_6.qb)=0 v(xc9_7.q)={vdd} v(xc9_7.qb)=0
.ic v(xc10_0.q)=0 v(xc10_0.qb)={vdd} v(xc10_1.q)={vdd} v(xc10_1.qb)=0 v(xc10_2.q)={vdd} v(xc10_2.qb)=0 v(xc10_3.q)={vdd} v(xc10_3.qb)=0 v(xc10_4.q)=0 v(xc10_4.qb)={vdd} v(xc10_5.q)={vdd} v(xc10_5.qb)=0 v(xc10_6.q)={vdd} v(xc10_6.qb)=0 v(xc10_7.q)={vdd} v(xc10_7.qb)=0
.ic v(xc11_0.q)={vdd} v(xc11_0.qb)=0 v(xc11_1.q)=0 v(xc11_1.qb)={vdd} v(xc11_2.q)={vdd} v(xc11_2.qb)=0 v(xc11_3.q)={vdd} v(xc11_3.qb)=0 v(xc11_4.q)={vdd} v(xc11_4.qb)=0 v(xc11_5.q)=0 v(xc11_5.qb)={vdd} v(xc11_6.q)={vdd} v(xc11_6.qb)=0 v(xc11_7.q)={vdd} v(xc11_7.qb)=0
.ic v(xc12_0.q)=0 v(xc12_0.qb)={vdd} v(xc12_1.q)={vdd} v(xc12_1.qb)=0 v(xc12_2.q)={vdd} v(xc12_2.qb)=0 v(xc12_3.q)={vdd} v(xc12_3.qb)=0 v(xc12_4.q)=0 v(xc12_4.qb)={vdd} v(xc12_5.q)={vdd} v(xc12_5.qb)=0 v(xc12_6.q)={vdd} v(xc12_6.qb)=0 v(xc12_7.q)={vdd} v(xc12_7.qb)=0
.ic v(xc13_0.q)={vdd} v(xc13_0.qb)=0 v(xc13_1.q)=0 v(xc13_1.qb)={vdd} v(xc13_2.q)={vdd} v(xc13_2.qb)=0 v(xc13_3.q)={vdd} v(xc13_3.qb)=0 v(xc13_4.q)={vdd} v(xc13_4.qb)=0 v(xc13_5.q)=0 v(xc13_5.qb)={vdd} v(xc13_6.q)={vdd} v(xc13_6.qb)=0 v(xc13_7.q)={vdd} v(xc13_7.qb)=0
.ic v(xc14_0.q)=0 v(xc14_0.qb)={vdd} v(xc14_1.q)={vdd} v(xc14_1.qb)=0 v(xc14_2.q)={vdd} v(xc14_2.qb)=0 v(xc14_3.q)={vdd} v(xc14_3.qb)=0 v(xc14_4.q)=0 v(xc14_4.qb)={vdd} v(xc14_5.q)={vdd} v(xc14_5.qb)=0 v(xc14_6.q)={vdd} v(xc14_6.qb)=0 v(xc14_7.q)={vdd} v(xc14_7.qb)=0
.ic v(xc15_0.q)={vdd} v(xc15_0.qb)=0 v(xc15_1.q)=0 v(xc15_1.qb)={vdd} v(xc15_2.q)=0 v(xc15_2.qb)={vdd} v(xc15_3.q)=0 v(xc15_3.qb)={vdd} v(xc15_4.q)={vdd} v(xc15_4.qb)=0 v(xc15_5.q)=0 v(xc15_5.qb)={vdd} v(xc15_6.q)=0 v(xc15_6.qb)={vdd} v(xc15_7.q)=0 v(xc15_7.qb)={vdd}
.ic v(xslice.xbit0.xsense_qi)={vdd} v(xslice.xbit0.xsense_qbi)=0
.ic v(xslice.xbit1.xsense_qi)={vdd} v(xslice.xbit1.xsense_qbi)=0

* time-step bound in each sense window
vwindow window 0 pwl(
+ 0 0 25.500n 0 25.520n 1m 25.540n 0 25.560n 1m 25.580n 0 25.600n 1m 25.620n 0
+ 25.640n 1m 25.660n 0 25.680n 1m 25.700n 0 25.720n 1m 25.740n 0 25.760n 1m 25.780n 0
+ 25.800n 1m 25.820n 0 25.840n 1m 25.860n 0 25.880n 1m 25.900n 0 25.920n 1m 25.940n 0
+ 25.960n 1m 25.980n 0 26.000n 1m 26.020n 0 26.040n 1m 26.060n 0 26.080n 1m 26.100n 0
+ 26.120n 1m 26.140n 0 26.160n 1m 26.180n 0 26.200n 1m 26.220n 0 26.240n 1m 26.260n 0
+ 26.280n 1m 26.300n 0 26.320n 1m 26.340n 0 26.360n 1m 26.380n 0 26.400n 1m 26.420n 0
+ 26.440n 1m 26.460n 0 26.480n 1m 26.500n 0 26.520n 1m 26.540n 0 26.560n 1m 26.580n 0
+ 26.600n 1m 26.620n 0 26.640n 1m 26.660n 0 26.680n 1m 26.700n 0 26.720n 1m 26.740n 0
+ 26.760n 1m 26.780n 0 26.800n 1m 26.820n 0 26.840n 1m 26.860n 0 26.880n 1m 26.900n 0
+ 26.920n 1m 26.940n 0 26.960n 1m 26.980n 0 27.000n 1m 27.020n 0 27.040n 1m 27.060n 0
+ 27.080n 1m 27.100n 0 27.120n 1m 27.140n 0 27.160n 1m 27.180n 0 27.200n 1m 27.220n 0
+ 27.240n 1m 27.260n 0 27.280n 1m 27.300n 0 27.320n 1m 27.340n 0 27.360n 1m 27.380n 0
+ 27.400n 1m 27.420n 0 27.440n 1m 27.460n 0 27.480n 1m 27.500n 0 27.520n 1m 27.540n 0
+ 27.560n 1m 27.580n 0 27.600n 1m 27.620n 0 27.640n 1m 27.660n 0 27.680n 1m 27.700n 0
+ 27.720n 1m 27.740n 0 27.760n 1m 27.780n 0 27.800n 1m 27.820n 0 27.840n 1m 27.860n 0
+ 27.880n 1m 27.900n 0 27.920n 1m 27.940n 0 27.960n 1m 27.980n 0 28.000n 1m 28.020n 0
+ 28.040n 1m 28.060n 0 28.080n 1m 28.100n 0 28.120n 1m 28.140n 0 28.160n 1m 28.180n 0
+ 28.200n 1m 28.220n 0 28.240n 1m 28.260n 0 28.280n 1m 28.300n 0 28.320n 1m 28.340n 0
+ 28.360n 1m 28.380n 0 28.400n 1m 28.420n 0 28.440n 1m 28.460n 0 28.480n 1m 28.500n 0
+ 28.520n 1m 28.540n 0 28.560n 1m 28.580n 0 28.600n 1m 28.620n 0 28.640n 1m 28.660n 0
+ 28.680n 1m 28.700n 0 28.720n 1m 28.740n 0 28.760n 1m 28.780n 0 28.800n 1m 28.820n 0
+ 28.840n 1m 28.860n 0 28.880n 1m 28.900n 0 28.920n 1m 28.940n 0 28.960n 1m 28.980n 0
+ 29.000n 1m)
rwindow window 0 1k

.control
set num_threads=1
save q0 q1 sae trip wl15 rwl bl3 blb3 xslice.xbit0.xsense_sa xslice.xbit0.xsense_sab vdd
option klu trtol=1

* read at the nominal lead
tran 0.1n 36.0n 0 0.5n uic
let half = v(vdd)[length(v(vdd)) - 1] / 2
let nom_sae = -1
meas tran nom_sae when v(sae)=$&half rise=1 from=25.000n to=45.000n
let nom_bl = -1
meas tran nom_bl find v(bl3) at=$&nom_sae
let nom_blb = -1
meas tran nom_blb find v(blb3) at=$&nom_sae
let nom_sa = -1
meas tran nom_sa find v(xslice.xbit0.xsense_sa) at=$&nom_sae
let nom_sab = -1
meas tran nom_sab find v(xslice.xbit0.xsense_sab) at=$&nom_sae
let nom_q = 1
meas tran nom_q find v(q0) at=33.000n
let nom_latch = (nom_sab - nom_sa) * 1e3
echo "latch_mv = $&nom_latch"
let nom_vdiff = (nom_blb - nom_bl) * 1e3
echo "vdiff_mv = $&nom_vdiff"
let nom_wl = -1
meas tran nom_wl when v(wl15)=$&half rise=1 from=25.000n to=45.000n
let nom_saewl = (nom_sae - nom_wl) * 1e12
echo "sae_after_wordline_ps = $&nom_saewl"
let errors = 0
if nom_q gt half
let errors = 1
end
echo "errors = $&errors"

* smallest latch differential this sample still reads
* Each step moves rwl earlier, so sae fires with less on the latch, until the read
* fails. reset starts a new plot, so the search keeps its state in variables.
set nominal = "$&nom_latch"
set needed = "$&nom_latch"
set low = 125e-12
set high = 725e-12
repeat 6
let middle = ($low + $high) / 2
set middle = "$&middle"
alterparam lead = $middle
reset
tran 0.1n 36.0n 0 0.5n uic
let half = v(vdd)[length(v(vdd)) - 1] / 2
let try_sae = -1
meas tran try_sae when v(sae)=$&half rise=1 from=25.000n to=45.000n
let try_bl = -1
meas tran try_bl find v(bl3) at=$&try_sae
let try_blb = -1
meas tran try_blb find v(blb3) at=$&try_sae
let try_sa = -1
meas tran try_sa find v(xslice.xbit0.xsense_sa) at=$&try_sae
let try_sab = -1
meas tran try_sab find v(xslice.xbit0.xsense_sab) at=$&try_sae
let try_q = 1
meas tran try_q find v(q0) at=33.000n
if try_q lt half
set low = "$middle"
let try_latch = (try_sab - try_sa) * 1e3
set needed = "$&try_latch"
else
set high = "$middle"
end
end
echo "needed_mv = $needed"
let margin = $nominal - $needed
echo "margin_mv = $&margin"
.endc
.end
