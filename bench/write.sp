AURT write driver bench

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
save v(wr) v(bl0) v(blb0) v(q) v(vdd) v(xcol0.xc0.q) v(xcol1.xc0.q) v(xcol2.xc0.q) v(xcol3.xc0.q)
tran 5p 40n

* levels
let supply = v(vdd)[0]
let half = supply/2
let tenth = 0.1*supply

* write 0, bl0 pulled down
meas tran write0 trig v(wr) val=$&half rise=1 targ v(bl0) val=$&tenth fall=1
meas tran flip0 trig v(wr) val=$&half rise=1 targ v(xcol0.xc0.q) val=$&half fall=1

* write 1, blb0 pulled down
meas tran write1 trig v(wr) val=$&half rise=2 targ v(blb0) val=$&tenth fall=1
meas tran flip1 trig v(wr) val=$&half rise=2 targ v(xcol0.xc0.q) val=$&half rise=1

* stored data after each write, the half-selected cells of row 0 must keep their 1
meas tran cell0 find v(xcol0.xc0.q) at=20n
meas tran cell1 find v(xcol0.xc0.q) at=40n
meas tran half1 find v(xcol1.xc0.q) at=40n
meas tran half2 find v(xcol2.xc0.q) at=40n
meas tran half3 find v(xcol3.xc0.q) at=40n
meas tran qend find v(q) at=40n

* report the slower write
let write0_ps = 1e12*write0
let write1_ps = 1e12*write1
let flip0_ps = 1e12*flip0
let flip1_ps = 1e12*flip1
let write_ps = write0_ps
if write1_ps > write0_ps
  let write_ps = write1_ps
end
let errors = 0
if cell0 > half
  let errors = errors + 1
end
if cell1 < half
  let errors = errors + 1
end
if half1 < half
  let errors = errors + 1
end
if half2 < half
  let errors = errors + 1
end
if half3 < half
  let errors = errors + 1
end
if qend > half
  let errors = errors + 1
end
echo "write0_ps = $&write0_ps"
echo "write1_ps = $&write1_ps"
echo "flip0_ps = $&flip0_ps"
echo "flip1_ps = $&flip1_ps"
echo "write_ps = $&write_ps"
echo "write_errors = $&errors"
.endc
.end
