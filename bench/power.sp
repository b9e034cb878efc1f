AURT power bench (written by scripts/gen_benches.py)

.include $ROOT/netlist/aurt_macro.sp
.include $ROOT/build/rtl/aurt_ctrl.sp

* supplies, ramped so that every latch starts from a real power-up
vvdd vdd 0 pwl(0 0 2n {vdd})
vvdda vdda 0 pwl(0 0 2n {vdd})
vvddio vddio 0 pwl(0 0 2n {vdd})

* inputs through kit buffers
vclk clk_src 0 pwl(0n 0 20.000n 0 20.150n {vdd} 30.000n {vdd} 30.150n 0 40.000n 0 40.150n {vdd} 50.000n {vdd} 50.150n 0 60.000n 0 60.150n {vdd} 70.000n {vdd} 70.150n 0 80.000n 0 80.150n {vdd} 90.000n {vdd} 90.150n 0 100.000n 0 100.150n {vdd} 110.000n {vdd} 110.150n 0 120.000n 0 120.150n {vdd} 130.000n {vdd} 130.150n 0 140.000n 0 140.150n {vdd} 150.000n {vdd} 150.150n 0 160.000n 0 160.150n {vdd} 170.000n {vdd} 170.150n 0 180.000n 0 180.150n {vdd} 190.000n {vdd} 190.150n 0 200.000n 0 200.150n {vdd} 210.000n {vdd} 210.150n 0 220.000n 0 220.150n {vdd} 230.000n {vdd} 230.150n 0 240.000n 0 240.150n {vdd} 250.000n {vdd} 250.150n 0 260.000n 0 260.150n {vdd} 270.000n {vdd} 270.150n 0 280.000n 0 280.150n {vdd} 290.000n {vdd} 290.150n 0 300.000n 0 300.150n {vdd} 310.000n {vdd} 310.150n 0 320.000n 0 320.150n {vdd} 330.000n {vdd} 330.150n 0 340.000n 0 340.150n {vdd} 350.000n {vdd} 350.150n 0 360.000n 0 360.150n {vdd} 370.000n {vdd} 370.150n 0)
xbclk clk_src 0 0 vddio vddio clk sky130_fd_sc_hd__buf_2
vcsn csn_src 0 pwl(0.000n {vdd} 50.000n {vdd} 50.150n 0)
xbcsn csn_src 0 0 vddio vddio csn sky130_fd_sc_hd__buf_2
vwen wen_src 0 pwl(0.000n {vdd} 50.000n {vdd} 50.150n 0 70.000n 0 70.150n {vdd} 90.000n {vdd} 90.150n 0 110.000n 0 110.150n {vdd} 130.000n {vdd} 130.150n 0 150.000n 0 150.150n {vdd} 170.000n {vdd} 170.150n 0 190.000n 0 190.150n {vdd} 210.000n {vdd} 210.150n 0 230.000n 0 230.150n {vdd} 250.000n {vdd} 250.150n 0 270.000n 0 270.150n {vdd} 290.000n {vdd} 290.150n 0 310.000n 0 310.150n {vdd} 330.000n {vdd} 330.150n 0 350.000n 0 350.150n {vdd})
xbwen wen_src 0 0 vddio vddio wen sky130_fd_sc_hd__buf_2
va0 a0_src 0 pwl(0.000n 0 50.000n 0 50.150n {vdd} 90.000n {vdd} 90.150n 0 130.000n 0 130.150n {vdd} 170.000n {vdd} 170.150n 0 210.000n 0 210.150n {vdd} 250.000n {vdd} 250.150n 0 290.000n 0 290.150n {vdd} 330.000n {vdd} 330.150n 0)
xba0 a0_src 0 0 vddio vddio a0 sky130_fd_sc_hd__buf_2
va1 a1_src 0 pwl(0.000n 0 50.000n 0 50.150n {vdd} 90.000n {vdd} 90.150n 0 170.000n 0 170.150n {vdd} 250.000n {vdd} 250.150n 0 330.000n 0 330.150n {vdd})
xba1 a1_src 0 0 vddio vddio a1 sky130_fd_sc_hd__buf_2
va2 a2_src 0 pwl(0.000n 0 50.000n 0 50.150n {vdd} 130.000n {vdd} 130.150n 0 170.000n 0 170.150n {vdd} 210.000n {vdd} 210.150n 0 290.000n 0 290.150n {vdd} 330.000n {vdd} 330.150n 0)
xba2 a2_src 0 0 vddio vddio a2 sky130_fd_sc_hd__buf_2
va3 a3_src 0 pwl(0.000n 0 90.000n 0 90.150n {vdd} 130.000n {vdd} 130.150n 0 210.000n 0 210.150n {vdd} 250.000n {vdd} 250.150n 0 330.000n 0 330.150n {vdd})
xba3 a3_src 0 0 vddio vddio a3 sky130_fd_sc_hd__buf_2
va4 a4_src 0 pwl(0.000n 0 90.000n 0 90.150n {vdd} 170.000n {vdd} 170.150n 0 210.000n 0 210.150n {vdd} 290.000n {vdd} 290.150n 0 330.000n 0 330.150n {vdd})
xba4 a4_src 0 0 vddio vddio a4 sky130_fd_sc_hd__buf_2
va5 a5_src 0 pwl(0.000n 0 130.000n 0 130.150n {vdd} 170.000n {vdd} 170.150n 0 250.000n 0 250.150n {vdd} 290.000n {vdd} 290.150n 0)
xba5 a5_src 0 0 vddio vddio a5 sky130_fd_sc_hd__buf_2
vd0 d0_src 0 pwl(0.000n 0 50.000n 0 50.150n {vdd} 70.000n {vdd} 70.150n 0 130.000n 0 130.150n {vdd} 150.000n {vdd} 150.150n 0 210.000n 0 210.150n {vdd} 230.000n {vdd} 230.150n 0 290.000n 0 290.150n {vdd} 310.000n {vdd} 310.150n 0)
xbd0 d0_src 0 0 vddio vddio d0 sky130_fd_sc_hd__buf_2
vd1 d1_src 0 pwl(0.000n 0 90.000n 0 90.150n {vdd} 110.000n {vdd} 110.150n 0 130.000n 0 130.150n {vdd} 150.000n {vdd} 150.150n 0 250.000n 0 250.150n {vdd} 270.000n {vdd} 270.150n 0 290.000n 0 290.150n {vdd} 310.000n {vdd} 310.150n 0)
xbd1 d1_src 0 0 vddio vddio d1 sky130_fd_sc_hd__buf_2
vd2 d2_src 0 pwl(0.000n 0 50.000n 0 50.150n {vdd} 70.000n {vdd} 70.150n 0 170.000n 0 170.150n {vdd} 190.000n {vdd} 190.150n 0 210.000n 0 210.150n {vdd} 230.000n {vdd} 230.150n 0 330.000n 0 330.150n {vdd} 350.000n {vdd} 350.150n 0)
xbd2 d2_src 0 0 vddio vddio d2 sky130_fd_sc_hd__buf_2
vd3 d3_src 0 pwl(0.000n 0 90.000n 0 90.150n {vdd} 110.000n {vdd} 110.150n 0 170.000n 0 170.150n {vdd} 190.000n {vdd} 190.150n 0 250.000n 0 250.150n {vdd} 270.000n {vdd} 270.150n 0 330.000n 0 330.150n {vdd} 350.000n {vdd} 350.150n 0)
xbd3 d3_src 0 0 vddio vddio d3 sky130_fd_sc_hd__buf_2

* one ammeter a block supply
vcontrol vdd vdd_control 0
vdecoder vdd vdd_decoder 0
vprecharge vdd vdd_precharge 0
vsense vdd vdd_sense 0
vwrite vdd vdd_write 0
vreplica vdd vdd_replica 0
vselftime vdd vdd_selftime 0

* macro
xmacro clk csn wen a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd_control vdd_decoder vdd_precharge vdd_sense vdd_write vdd_replica vdd_selftime vdda 0 aurt_macro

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
save vdd q0 q1 q2 q3 i(vvdd) i(vvdda) i(vcontrol) i(vdecoder) i(vprecharge) i(vsense) i(vwrite) i(vreplica) i(vselftime)
option klu bypass=1
tran 0.1n 382.0n 0 1n uic
let supply = v(vdd)[length(v(vdd)) - 1]
meas tran core_a avg i(vvdd) from=99.000n to=379.000n
meas tran array_a avg i(vvdda) from=99.000n to=379.000n
let power = -(core_a + array_a) * supply * 1e6
echo "power_uw = $&power"
* power of each block
let array_uw = -array_a * supply * 1e6
echo "array_supply_uw = $&array_uw"
meas tran control_a avg i(vcontrol) from=99.000n to=379.000n
let control_uw = control_a * supply * 1e6
echo "control_uw = $&control_uw"
meas tran decoder_a avg i(vdecoder) from=99.000n to=379.000n
let decoder_uw = decoder_a * supply * 1e6
echo "decoder_uw = $&decoder_uw"
meas tran precharge_a avg i(vprecharge) from=99.000n to=379.000n
let precharge_uw = precharge_a * supply * 1e6
echo "precharge_uw = $&precharge_uw"
meas tran sense_a avg i(vsense) from=99.000n to=379.000n
let sense_uw = sense_a * supply * 1e6
echo "sense_uw = $&sense_uw"
meas tran write_a avg i(vwrite) from=99.000n to=379.000n
let write_uw = write_a * supply * 1e6
echo "write_uw = $&write_uw"
meas tran replica_a avg i(vreplica) from=99.000n to=379.000n
let replica_uw = replica_a * supply * 1e6
echo "replica_uw = $&replica_uw"
meas tran selftime_a avg i(vselftime) from=99.000n to=379.000n
let selftime_uw = selftime_a * supply * 1e6
echo "selftime_uw = $&selftime_uw"
let half = supply / 2
let errors = 0
let reads = 0
* sample q just before the next rising edge
meas tran q3_0 find v(q0) at=99.500n
if q3_0 lt half
let errors = errors + 1
end
meas tran q3_1 find v(q1) at=99.500n
if q3_1 gt half
let errors = errors + 1
end
meas tran q3_2 find v(q2) at=99.500n
if q3_2 lt half
let errors = errors + 1
end
meas tran q3_3 find v(q3) at=99.500n
if q3_3 gt half
let errors = errors + 1
end
let reads = reads + 1
meas tran q5_0 find v(q0) at=139.500n
if q5_0 gt half
let errors = errors + 1
end
meas tran q5_1 find v(q1) at=139.500n
if q5_1 lt half
let errors = errors + 1
end
meas tran q5_2 find v(q2) at=139.500n
if q5_2 gt half
let errors = errors + 1
end
meas tran q5_3 find v(q3) at=139.500n
if q5_3 lt half
let errors = errors + 1
end
let reads = reads + 1
meas tran q7_0 find v(q0) at=179.500n
if q7_0 lt half
let errors = errors + 1
end
meas tran q7_1 find v(q1) at=179.500n
if q7_1 lt half
let errors = errors + 1
end
meas tran q7_2 find v(q2) at=179.500n
if q7_2 gt half
let errors = errors + 1
end
meas tran q7_3 find v(q3) at=179.500n
if q7_3 gt half
let errors = errors + 1
end
let reads = reads + 1
meas tran q9_0 find v(q0) at=219.500n
if q9_0 gt half
let errors = errors + 1
end
meas tran q9_1 find v(q1) at=219.500n
if q9_1 gt half
let errors = errors + 1
end
meas tran q9_2 find v(q2) at=219.500n
if q9_2 lt half
let errors = errors + 1
end
meas tran q9_3 find v(q3) at=219.500n
if q9_3 lt half
let errors = errors + 1
end
let reads = reads + 1
meas tran q11_0 find v(q0) at=259.500n
if q11_0 lt half
let errors = errors + 1
end
meas tran q11_1 find v(q1) at=259.500n
if q11_1 gt half
let errors = errors + 1
end
meas tran q11_2 find v(q2) at=259.500n
if q11_2 lt half
let errors = errors + 1
end
meas tran q11_3 find v(q3) at=259.500n
if q11_3 gt half
let errors = errors + 1
end
let reads = reads + 1
meas tran q13_0 find v(q0) at=299.500n
if q13_0 gt half
let errors = errors + 1
end
meas tran q13_1 find v(q1) at=299.500n
if q13_1 lt half
let errors = errors + 1
end
meas tran q13_2 find v(q2) at=299.500n
if q13_2 gt half
let errors = errors + 1
end
meas tran q13_3 find v(q3) at=299.500n
if q13_3 lt half
let errors = errors + 1
end
let reads = reads + 1
meas tran q15_0 find v(q0) at=339.500n
if q15_0 lt half
let errors = errors + 1
end
meas tran q15_1 find v(q1) at=339.500n
if q15_1 lt half
let errors = errors + 1
end
meas tran q15_2 find v(q2) at=339.500n
if q15_2 gt half
let errors = errors + 1
end
meas tran q15_3 find v(q3) at=339.500n
if q15_3 gt half
let errors = errors + 1
end
let reads = reads + 1
meas tran q17_0 find v(q0) at=379.500n
if q17_0 gt half
let errors = errors + 1
end
meas tran q17_1 find v(q1) at=379.500n
if q17_1 gt half
let errors = errors + 1
end
meas tran q17_2 find v(q2) at=379.500n
if q17_2 lt half
let errors = errors + 1
end
meas tran q17_3 find v(q3) at=379.500n
if q17_3 lt half
let errors = errors + 1
end
let reads = reads + 1
echo "read_errors = $&errors"
.endc
.end
