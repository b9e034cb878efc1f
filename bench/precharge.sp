AURT bitline precharge bench

.include $ROOT/netlist/aurt_bit.sp

* bitline with 16 cells and its wire
.subckt column16 bl blb wl vdda vss
xc0 bl blb wl vdda vss aurt_bitcell
xc1 bl blb vss vdda vss aurt_bitcell
xc2 bl blb vss vdda vss aurt_bitcell
xc3 bl blb vss vdda vss aurt_bitcell
xc4 bl blb vss vdda vss aurt_bitcell
xc5 bl blb vss vdda vss aurt_bitcell
xc6 bl blb vss vdda vss aurt_bitcell
xc7 bl blb vss vdda vss aurt_bitcell
xc8 bl blb vss vdda vss aurt_bitcell
xc9 bl blb vss vdda vss aurt_bitcell
xc10 bl blb vss vdda vss aurt_bitcell
xc11 bl blb vss vdda vss aurt_bitcell
xc12 bl blb vss vdda vss aurt_bitcell
xc13 bl blb vss vdda vss aurt_bitcell
xc14 bl blb vss vdda vss aurt_bitcell
xc15 bl blb vss vdda vss aurt_bitcell
cbl bl vss 5f
cblb blb vss 5f
.ends column16

* supplies
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
vvss vss 0 0

* one bit with four columns, row 0 on wl0
xbit din wr rd pre_n cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 sae bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 q vdd vdd vdd vss aurt_bit
xcol0 bl0 blb0 wl0 vdda vss column16
xcol1 bl1 blb1 wl0 vdda vss column16
xcol2 bl2 blb2 wl0 vdda vss column16
xcol3 bl3 blb3 wl0 vdda vss column16

* q load, a flop D pin and its wire
xff vss q vss vss vdd vdd qff sky130_fd_sc_hd__dfxtp_1
cq q vss 5f

* controls through kit buffers, write 0 at 2 ns and write 1 at 22 ns into row 0, column 0
vpre pre_src 0 pwl(0 0 2.1n 0 2.25n {vdd} 12.5n {vdd} 12.65n 0 22.1n 0 22.25n {vdd} 32.5n {vdd} 32.65n 0)
xbpre pre_src vss vss vdd vdd pre_n sky130_fd_sc_hd__buf_4
vwr wr_src 0 pwl(0 0 2.3n 0 2.45n {vdd} 12.2n {vdd} 12.35n 0 22.3n 0 22.45n {vdd} 32.2n {vdd} 32.35n 0)
xbwr wr_src vss vss vdd vdd wr sky130_fd_sc_hd__buf_2
vdin din_src 0 pwl(0 0 22.1n 0 22.25n {vdd})
xbdin din_src vss vss vdd vdd din sky130_fd_sc_hd__buf_2
vwl wl_src 0 pwl(0 0 2.5n 0 2.65n {vdd} 12.1n {vdd} 12.25n 0 22.5n 0 22.65n {vdd} 32.1n {vdd} 32.25n 0)
xbwl wl_src vss vss vdda vdda wl0 sky130_fd_sc_hd__buf_2
xbrd vss vss vss vdd vdd rd sky130_fd_sc_hd__buf_2
xbsae vss vss vss vdd vdd sae sky130_fd_sc_hd__buf_2
xbcs0 vdd vss vss vdd vdd cs0 sky130_fd_sc_hd__buf_2
xbcs1 vss vss vss vdd vdd cs1 sky130_fd_sc_hd__buf_2
xbcs2 vss vss vss vdd vdd cs2 sky130_fd_sc_hd__buf_2
xbcs3 vss vss vss vdd vdd cs3 sky130_fd_sc_hd__buf_2
xbcsb0 vss vss vss vdd vdd csb0 sky130_fd_sc_hd__buf_2
xbcsb1 vdd vss vss vdd vdd csb1 sky130_fd_sc_hd__buf_2
xbcsb2 vdd vss vss vdd vdd csb2 sky130_fd_sc_hd__buf_2
xbcsb3 vdd vss vss vdd vdd csb3 sky130_fd_sc_hd__buf_2

* stored data, 1 in row 0 and 0 elsewhere, q starting at 0
.ic v(xbit.xsense.qi)=0 v(xbit.xsense.qbi)={vdd}
.ic v(xcol0.xc0.q)={vdd} v(xcol0.xc1.q)=0 v(xcol0.xc2.q)=0 v(xcol0.xc3.q)=0 v(xcol0.xc4.q)=0 v(xcol0.xc5.q)=0 v(xcol0.xc6.q)=0 v(xcol0.xc7.q)=0
.ic v(xcol0.xc8.q)=0 v(xcol0.xc9.q)=0 v(xcol0.xc10.q)=0 v(xcol0.xc11.q)=0 v(xcol0.xc12.q)=0 v(xcol0.xc13.q)=0 v(xcol0.xc14.q)=0 v(xcol0.xc15.q)=0
.ic v(xcol1.xc0.q)={vdd} v(xcol1.xc1.q)=0 v(xcol1.xc2.q)=0 v(xcol1.xc3.q)=0 v(xcol1.xc4.q)=0 v(xcol1.xc5.q)=0 v(xcol1.xc6.q)=0 v(xcol1.xc7.q)=0
.ic v(xcol1.xc8.q)=0 v(xcol1.xc9.q)=0 v(xcol1.xc10.q)=0 v(xcol1.xc11.q)=0 v(xcol1.xc12.q)=0 v(xcol1.xc13.q)=0 v(xcol1.xc14.q)=0 v(xcol1.xc15.q)=0
.ic v(xcol2.xc0.q)={vdd} v(xcol2.xc1.q)=0 v(xcol2.xc2.q)=0 v(xcol2.xc3.q)=0 v(xcol2.xc4.q)=0 v(xcol2.xc5.q)=0 v(xcol2.xc6.q)=0 v(xcol2.xc7.q)=0
.ic v(xcol2.xc8.q)=0 v(xcol2.xc9.q)=0 v(xcol2.xc10.q)=0 v(xcol2.xc11.q)=0 v(xcol2.xc12.q)=0 v(xcol2.xc13.q)=0 v(xcol2.xc14.q)=0 v(xcol2.xc15.q)=0
.ic v(xcol3.xc0.q)={vdd} v(xcol3.xc1.q)=0 v(xcol3.xc2.q)=0 v(xcol3.xc3.q)=0 v(xcol3.xc4.q)=0 v(xcol3.xc5.q)=0 v(xcol3.xc6.q)=0 v(xcol3.xc7.q)=0
.ic v(xcol3.xc8.q)=0 v(xcol3.xc9.q)=0 v(xcol3.xc10.q)=0 v(xcol3.xc11.q)=0 v(xcol3.xc12.q)=0 v(xcol3.xc13.q)=0 v(xcol3.xc14.q)=0 v(xcol3.xc15.q)=0

.control
set num_threads=1
save v(pre_n) v(bl0) v(blb0) v(xbit.dl) v(xbit.dlb) v(vdd)
tran 5p 40n

* levels
let supply = v(vdd)[0]
let half = supply/2
let restored = 0.99*supply

* bl0 and dl after the write of 0
meas tran start0 find v(bl0) at=12.4n
meas tran bl0 trig v(pre_n) val=$&half fall=1 targ v(bl0) val=$&restored rise=1 td=12n
meas tran dl0 trig v(pre_n) val=$&half fall=1 targ v(xbit.dl) val=$&restored rise=1 td=12n

* blb0 and dlb after the write of 1
meas tran start1 find v(blb0) at=32.4n
meas tran bl1 trig v(pre_n) val=$&half fall=2 targ v(blb0) val=$&restored rise=1 td=32n
meas tran dl1 trig v(pre_n) val=$&half fall=2 targ v(xbit.dlb) val=$&restored rise=1 td=32n

* report the slower line
let start_mv = 1000*start0
if start1 > start0
  let start_mv = 1000*start1
end
let precharge_ps = 1e12*bl0
if bl1 > bl0
  let precharge_ps = 1e12*bl1
end
let dl_precharge_ps = 1e12*dl0
if dl1 > dl0
  let dl_precharge_ps = 1e12*dl1
end
echo "start_mv = $&start_mv"
echo "precharge_ps = $&precharge_ps"
echo "dl_precharge_ps = $&dl_precharge_ps"
.endc
.end
