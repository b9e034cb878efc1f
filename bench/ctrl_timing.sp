* AURT cycle control ordering on transistors

.include $ROOT/build/rtl/aurt_ctrl.sp

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* stimulus
* Rising edges at 10, 30, 50 and 70 ns: a deselected warm-up, a write,
* a deselected cycle right after the write, then a read. Inputs move in
* the middle of the low half, and every address and data bit toggles at
* the write and read edges.
vclk clk_src 0 pwl(0 0 10n 0 10.15n {vdd} 20n {vdd} 20.15n 0 30n 0 30.15n {vdd}
+ 40n {vdd} 40.15n 0 50n 0 50.15n {vdd} 60n {vdd} 60.15n 0 70n 0 70.15n {vdd}
+ 80n {vdd} 80.15n 0)
vcsn csn_src 0 pwl(0 {vdd} 25n {vdd} 25.15n 0 45n 0 45.15n {vdd} 65n {vdd} 65.15n 0)
vwen wen_src 0 pwl(0 {vdd} 25n {vdd} 25.15n 0 65n 0 65.15n {vdd})
veven even_src 0 pwl(0 0 25n 0 25.15n {vdd} 65n {vdd} 65.15n 0)
vodd odd_src 0 pwl(0 0 25n 0 25.15n {vdd} 45n {vdd} 45.15n 0 65n 0 65.15n {vdd})

* input drivers
xdrv_clk clk_src vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
xdrv_csn csn_src vss vss vdd vdd csn sky130_fd_sc_hd__buf_2
xdrv_wen wen_src vss vss vdd vdd wen sky130_fd_sc_hd__buf_2
xdrv_a0 even_src vss vss vdd vdd a0 sky130_fd_sc_hd__buf_2
xdrv_a1 odd_src vss vss vdd vdd a1 sky130_fd_sc_hd__buf_2
xdrv_a2 even_src vss vss vdd vdd a2 sky130_fd_sc_hd__buf_2
xdrv_a3 odd_src vss vss vdd vdd a3 sky130_fd_sc_hd__buf_2
xdrv_a4 even_src vss vss vdd vdd a4 sky130_fd_sc_hd__buf_2
xdrv_a5 odd_src vss vss vdd vdd a5 sky130_fd_sc_hd__buf_2
xdrv_d0 even_src vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
xdrv_d1 odd_src vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
xdrv_d2 even_src vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
xdrv_d3 odd_src vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2

* control under test
xdut clk csn wen a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 ra0 ra1 ra2 ra3 ca0 ca1
+ cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 din0 din1 din2 din3 acc rd wr pre_n vdd vss
+ aurt_ctrl

* loads
* pre_n: 16 column precharges, the replica and 4 sense amplifiers
cpre_n pre_n 0 100f
crd rd 0 20f
cwr wr 0 20f
ccs0 cs0 0 10f
ccs1 cs1 0 10f
ccs2 cs2 0 10f
ccs3 cs3 0 10f
ccsb0 csb0 0 10f
ccsb1 csb1 0 10f
ccsb2 csb2 0 10f
ccsb3 csb3 0 10f
cacc acc 0 5f
cra0 ra0 0 5f
cra1 ra1 0 5f
cra2 ra2 0 5f
cra3 ra3 0 5f
cdin0 din0 0 5f
cdin1 din1 0 5f
cdin2 din2 0 5f
cdin3 din3 0 5f
* ca has no consumer in the macro, so it carries one gate
cca0 ca0 0 2f
cca1 ca1 0 2f

.control
set num_threads=1
save clk acc rd wr pre_n ra0 ra1 ra2 ra3 cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3
+ din0 din1 din2 din3 vdd
tran 10p 86n

* thresholds
let supply = vecmax(v(vdd))
let high = 0.9 * supply
let half = 0.5 * supply
let low = 0.1 * supply

* write edge: every row and data bit rises, column 0 goes to 3
meas tran wr_ra0 when v(ra0)=$&high rise=1 td=30n
meas tran wr_ra1 when v(ra1)=$&high rise=1 td=30n
meas tran wr_ra2 when v(ra2)=$&high rise=1 td=30n
meas tran wr_ra3 when v(ra3)=$&high rise=1 td=30n
meas tran wr_cs0 when v(cs0)=$&low fall=1 td=30n
meas tran wr_cs3 when v(cs3)=$&high rise=1 td=30n
meas tran wr_csb0 when v(csb0)=$&high rise=1 td=30n
meas tran wr_csb3 when v(csb3)=$&low fall=1 td=30n
meas tran wr_din0 when v(din0)=$&high rise=1 td=30n
meas tran wr_din1 when v(din1)=$&high rise=1 td=30n
meas tran wr_din2 when v(din2)=$&high rise=1 td=30n
meas tran wr_din3 when v(din3)=$&high rise=1 td=30n
meas tran wr_acc_on when v(acc)=$&half rise=1 td=30n
meas tran wr_acc_start when v(acc)=$&low rise=1 td=30n
meas tran wr_pre_off when v(pre_n)=$&high rise=1 td=30n
meas tran wr_acc_off when v(acc)=$&low fall=1 td=40n
meas tran wr_wr_off when v(wr)=$&low fall=1 td=40n
meas tran wr_pre_on when v(pre_n)=$&high fall=1 td=40n

* deselected cycle: nothing may open
meas tran ds_acc max v(acc) from=50n to=70n
meas tran ds_rd max v(rd) from=50n to=70n
meas tran ds_wr max v(wr) from=50n to=70n
meas tran ds_pre max v(pre_n) from=50n to=70n

* read edge: row 0101 to 1010, column 1 to 2, data 0101 to 1010
meas tran rd_ra0 when v(ra0)=$&low fall=1 td=70n
meas tran rd_ra1 when v(ra1)=$&high rise=1 td=70n
meas tran rd_ra2 when v(ra2)=$&low fall=1 td=70n
meas tran rd_ra3 when v(ra3)=$&high rise=1 td=70n
meas tran rd_cs1 when v(cs1)=$&low fall=1 td=70n
meas tran rd_cs2 when v(cs2)=$&high rise=1 td=70n
meas tran rd_csb1 when v(csb1)=$&high rise=1 td=70n
meas tran rd_csb2 when v(csb2)=$&low fall=1 td=70n
meas tran rd_din0 when v(din0)=$&low fall=1 td=70n
meas tran rd_din1 when v(din1)=$&high rise=1 td=70n
meas tran rd_din2 when v(din2)=$&low fall=1 td=70n
meas tran rd_din3 when v(din3)=$&high rise=1 td=70n
meas tran rd_clk when v(clk)=$&half rise=1 td=70n
meas tran rd_acc_on when v(acc)=$&half rise=1 td=70n
meas tran rd_acc_start when v(acc)=$&low rise=1 td=70n
meas tran rd_pre_off when v(pre_n)=$&high rise=1 td=70n
meas tran rd_acc_off when v(acc)=$&low fall=1 td=80n
meas tran rd_rd_off when v(rd)=$&low fall=1 td=80n
meas tran rd_pre_on when v(pre_n)=$&high fall=1 td=80n

* An address output counts as settled within 10% of its final level and
* acc as asserted at half swing. Precharge counts as off once pre_n is
* above 90% and on again as soon as it falls below, and it is compared
* with acc at 10% on the way up and with acc, rd and wr at 10% on the way
* down.
compose wr_address values $&wr_ra0 $&wr_ra1 $&wr_ra2 $&wr_ra3 $&wr_cs0 $&wr_cs3
+ $&wr_csb0 $&wr_csb3 $&wr_din0 $&wr_din1 $&wr_din2 $&wr_din3
compose rd_address values $&rd_ra0 $&rd_ra1 $&rd_ra2 $&rd_ra3 $&rd_cs1 $&rd_cs2
+ $&rd_csb1 $&rd_csb2 $&rd_din0 $&rd_din1 $&rd_din2 $&rd_din3
compose wr_closed values $&wr_acc_off $&wr_wr_off
compose rd_closed values $&rd_acc_off $&rd_rd_off

let write_acc_margin = (wr_acc_on - vecmax(wr_address)) * 1e12
let read_acc_margin = (rd_acc_on - vecmax(rd_address)) * 1e12
let write_pre_n_lead = (wr_acc_start - wr_pre_off) * 1e12
let read_pre_n_lead = (rd_acc_start - rd_pre_off) * 1e12
let write_pre_n_lag = (wr_pre_on - vecmax(wr_closed)) * 1e12
let read_pre_n_lag = (rd_pre_on - vecmax(rd_closed)) * 1e12
let desel_acc_peak = ds_acc * 1e3
let desel_rd_peak = ds_rd * 1e3
let desel_wr_peak = ds_wr * 1e3
let desel_pre_n_peak = ds_pre * 1e3
let clk_to_acc = (rd_acc_on - rd_clk) * 1e12

* figures
echo "write_acc_margin_ps = $&write_acc_margin"
echo "read_acc_margin_ps = $&read_acc_margin"
echo "write_pre_n_lead_ps = $&write_pre_n_lead"
echo "read_pre_n_lead_ps = $&read_pre_n_lead"
echo "write_pre_n_lag_ps = $&write_pre_n_lag"
echo "read_pre_n_lag_ps = $&read_pre_n_lag"
echo "desel_acc_peak_mv = $&desel_acc_peak"
echo "desel_rd_peak_mv = $&desel_rd_peak"
echo "desel_wr_peak_mv = $&desel_wr_peak"
echo "desel_pre_n_peak_mv = $&desel_pre_n_peak"
echo "clk_to_acc_ps = $&clk_to_acc"
.endc

.end
