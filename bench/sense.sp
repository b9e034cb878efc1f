AURT sense amplifier bench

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

* one bit with four columns, every wordline off
xbit din wr rd pre_n cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 sae bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 q vdd vdd vdd vss aurt_bit
xcol0 bl0 blb0 vss vdda vss column16
xcol1 bl1 blb1 vss vdda vss column16
xcol2 bl2 blb2 vss vdda vss column16
xcol3 bl3 blb3 vss vdda vss column16

* q load, a flop D pin and its wire
xff vss q vss vss vdd vdd qff sky130_fd_sc_hd__dfxtp_1
cq q vss 5f

* 100 mV on bl0 (first read) and on blb0 (second read) through 5 kOhm
vsbl sbl 0 pwl(0 {vdd} 2.5n {vdd} 2.65n {vdd-0.1} 12.5n {vdd-0.1} 12.65n {vdd})
vsblb sblb 0 pwl(0 {vdd} 22.5n {vdd} 22.65n {vdd-0.1} 32.5n {vdd-0.1} 32.65n {vdd})
rsbl sbl bl0 5k
rsblb sblb blb0 5k

* controls through kit buffers, reads at 2 ns and 22 ns
vpre pre_src 0 pwl(0 0 2.1n 0 2.25n {vdd} 12.5n {vdd} 12.65n 0 22.1n 0 22.25n {vdd} 32.5n {vdd} 32.65n 0)
xbpre pre_src vss vss vdd vdd pre_n sky130_fd_sc_hd__buf_4
vrd rd_src 0 pwl(0 0 2.3n 0 2.45n {vdd} 12.1n {vdd} 12.25n 0 22.3n 0 22.45n {vdd} 32.1n {vdd} 32.25n 0)
xbrd rd_src vss vss vdd vdd rd sky130_fd_sc_hd__buf_2
vsae sae_src 0 pwl(0 0 4n 0 4.15n {vdd} 12.2n {vdd} 12.35n 0 24n 0 24.15n {vdd} 32.2n {vdd} 32.35n 0)
xbsae sae_src vss vss vdd vdd sae sky130_fd_sc_hd__buf_2
xbwr vss vss vss vdd vdd wr sky130_fd_sc_hd__buf_2
xbdin vss vss vss vdd vdd din sky130_fd_sc_hd__buf_2
xbcs0 vdd vss vss vdd vdd cs0 sky130_fd_sc_hd__buf_2
xbcs1 vss vss vss vdd vdd cs1 sky130_fd_sc_hd__buf_2
xbcs2 vss vss vss vdd vdd cs2 sky130_fd_sc_hd__buf_2
xbcs3 vss vss vss vdd vdd cs3 sky130_fd_sc_hd__buf_2
xbcsb0 vss vss vss vdd vdd csb0 sky130_fd_sc_hd__buf_2
xbcsb1 vdd vss vss vdd vdd csb1 sky130_fd_sc_hd__buf_2
xbcsb2 vdd vss vss vdd vdd csb2 sky130_fd_sc_hd__buf_2
xbcsb3 vdd vss vss vdd vdd csb3 sky130_fd_sc_hd__buf_2

* stored data, 0 everywhere, and q starting at 1
.ic v(xbit.xsense.qi)={vdd} v(xbit.xsense.qbi)=0
.ic v(xcol0.xc0.q)=0 v(xcol0.xc1.q)=0 v(xcol0.xc2.q)=0 v(xcol0.xc3.q)=0 v(xcol0.xc4.q)=0 v(xcol0.xc5.q)=0 v(xcol0.xc6.q)=0 v(xcol0.xc7.q)=0
.ic v(xcol0.xc8.q)=0 v(xcol0.xc9.q)=0 v(xcol0.xc10.q)=0 v(xcol0.xc11.q)=0 v(xcol0.xc12.q)=0 v(xcol0.xc13.q)=0 v(xcol0.xc14.q)=0 v(xcol0.xc15.q)=0
.ic v(xcol1.xc0.q)=0 v(xcol1.xc1.q)=0 v(xcol1.xc2.q)=0 v(xcol1.xc3.q)=0 v(xcol1.xc4.q)=0 v(xcol1.xc5.q)=0 v(xcol1.xc6.q)=0 v(xcol1.xc7.q)=0
.ic v(xcol1.xc8.q)=0 v(xcol1.xc9.q)=0 v(xcol1.xc10.q)=0 v(xcol1.xc11.q)=0 v(xcol1.xc12.q)=0 v(xcol1.xc13.q)=0 v(xcol1.xc14.q)=0 v(xcol1.xc15.q)=0
.ic v(xcol2.xc0.q)=0 v(xcol2.xc1.q)=0 v(xcol2.xc2.q)=0 v(xcol2.xc3.q)=0 v(xcol2.xc4.q)=0 v(xcol2.xc5.q)=0 v(xcol2.xc6.q)=0 v(xcol2.xc7.q)=0
.ic v(xcol2.xc8.q)=0 v(xcol2.xc9.q)=0 v(xcol2.xc10.q)=0 v(xcol2.xc11.q)=0 v(xcol2.xc12.q)=0 v(xcol2.xc13.q)=0 v(xcol2.xc14.q)=0 v(xcol2.xc15.q)=0
.ic v(xcol3.xc0.q)=0 v(xcol3.xc1.q)=0 v(xcol3.xc2.q)=0 v(xcol3.xc3.q)=0 v(xcol3.xc4.q)=0 v(xcol3.xc5.q)=0 v(xcol3.xc6.q)=0 v(xcol3.xc7.q)=0
.ic v(xcol3.xc8.q)=0 v(xcol3.xc9.q)=0 v(xcol3.xc10.q)=0 v(xcol3.xc11.q)=0 v(xcol3.xc12.q)=0 v(xcol3.xc13.q)=0 v(xcol3.xc14.q)=0 v(xcol3.xc15.q)=0

.control
set num_threads=1
save v(sae) v(q) v(xbit.dl) v(xbit.dlb) v(xbit.xsense.sa) v(xbit.xsense.sab) v(vdd)
tran 5p 34n

* levels
let supply = v(vdd)[0]
let half = supply/2
let resolved = 0.5*supply
let split = v(xbit.xsense.sab) - v(xbit.xsense.sa)
let splitb = v(xbit.xsense.sa) - v(xbit.xsense.sab)

* read 0, dl 100 mV low
meas tran tsae0 when v(sae)=$&half rise=1
meas tran tres0 when split=$&resolved rise=1 td=3n
meas tran tq0 when v(q)=$&half fall=1 td=3n
meas tran dl0 find v(xbit.dl) at=$&tsae0
meas tran dlb0 find v(xbit.dlb) at=$&tsae0
meas tran q0 find v(q) at=11n

* read 1, dlb 100 mV low
meas tran tsae1 when v(sae)=$&half rise=2
meas tran tres1 when splitb=$&resolved rise=1 td=23n
meas tran tq1 when v(q)=$&half rise=1 td=23n
meas tran dl1 find v(xbit.dl) at=$&tsae1
meas tran dlb1 find v(xbit.dlb) at=$&tsae1
meas tran q1 find v(q) at=31n

* report the slower read
let resolve0 = 1e12*(tres0 - tsae0)
let resolve1 = 1e12*(tres1 - tsae1)
let qdelay0 = 1e12*(tq0 - tsae0)
let qdelay1 = 1e12*(tq1 - tsae1)
let resolve = resolve0
if resolve1 > resolve0
  let resolve = resolve1
end
let qdelay = qdelay0
if qdelay1 > qdelay0
  let qdelay = qdelay1
end
let vdiff0 = 1000*(dlb0 - dl0)
let vdiff1 = 1000*(dl1 - dlb1)
let errors = 0
if q0 > half
  let errors = errors + 1
end
if q1 < half
  let errors = errors + 1
end
echo "input0_mv = $&vdiff0"
echo "input1_mv = $&vdiff1"
echo "resolve0_ps = $&resolve0"
echo "resolve1_ps = $&resolve1"
echo "q0_ps = $&qdelay0"
echo "q1_ps = $&qdelay1"
echo "resolve_ps = $&resolve"
echo "q_ps = $&qdelay"
echo "sense_errors = $&errors"
.endc
.end
