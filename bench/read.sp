AURT read bench (written by scripts/gen_benches.py)

.include $ROOT/netlist/aurt_macro.sp
.include $ROOT/build/rtl/aurt_ctrl.sp

* supplies, ramped so that every latch starts from a real power-up
vvdd vdd 0 pwl(0 0 2n {vdd})
vvdda vdda 0 pwl(0 0 2n {vdd})
vvddio vddio 0 pwl(0 0 2n {vdd})

* inputs through kit buffers
vclk clk_src 0 pwl(0n 0 20.000n 0 20.150n {vdd} 30.000n {vdd} 30.150n 0 40.000n 0 40.150n {vdd} 50.000n {vdd} 50.150n 0 60.000n 0 60.150n {vdd} 70.000n {vdd} 70.150n 0 80.000n 0 80.150n {vdd} 90.000n {vdd} 90.150n 0 100.000n 0 100.150n {vdd} 110.000n {vdd} 110.150n 0 120.000n 0 120.150n {vdd} 130.000n {vdd} 130.150n 0 140.000n 0 140.150n {vdd} 150.000n {vdd} 150.150n 0 160.000n 0 160.150n {vdd} 170.000n {vdd} 170.150n 0 180.000n 0 180.150n {vdd} 190.000n {vdd} 190.150n 0 200.000n 0 200.150n {vdd} 210.000n {vdd} 210.150n 0 220.000n 0 220.150n {vdd} 230.000n {vdd} 230.150n 0 240.000n 0 240.150n {vdd} 250.000n {vdd} 250.150n 0 260.000n 0 260.150n {vdd} 270.000n {vdd} 270.150n 0 280.000n 0 280.150n {vdd} 290.000n {vdd} 290.150n 0 300.000n 0 300.150n {vdd} 310.000n {vdd} 310.150n 0 320.000n 0 320.150n {vdd} 330.000n {vdd} 330.150n 0 340.000n 0 340.150n {vdd} 350.000n {vdd} 350.150n 0 360.000n 0 360.150n {vdd} 370.000n {vdd} 370.150n 0 380.000n 0 380.150n {vdd} 390.000n {vdd} 390.150n 0 400.000n 0 400.150n {vdd} 410.000n {vdd} 410.150n 0 420.000n 0 420.150n {vdd} 430.000n {vdd} 430.150n 0 440.000n 0 440.150n {vdd} 450.000n {vdd} 450.150n 0 460.000n 0 460.150n {vdd} 470.000n {vdd} 470.150n 0 480.000n 0 480.150n {vdd} 490.000n {vdd} 490.150n 0 500.000n 0 500.150n {vdd} 510.000n {vdd} 510.150n 0 520.000n 0 520.150n {vdd} 530.000n {vdd} 530.150n 0 540.000n 0 540.150n {vdd} 550.000n {vdd} 550.150n 0 560.000n 0 560.150n {vdd} 570.000n {vdd} 570.150n 0 580.000n 0 580.150n {vdd} 590.000n {vdd} 590.150n 0 600.000n 0 600.150n {vdd} 610.000n {vdd} 610.150n 0 620.000n 0 620.150n {vdd} 630.000n {vdd} 630.150n 0 640.000n 0 640.150n {vdd} 650.000n {vdd} 650.150n 0 660.000n 0 660.150n {vdd} 670.000n {vdd} 670.150n 0 680.000n 0 680.150n {vdd} 690.000n {vdd} 690.150n 0 700.000n 0 700.150n {vdd} 710.000n {vdd} 710.150n 0 720.000n 0 720.150n {vdd} 730.000n {vdd} 730.150n 0 740.000n 0 740.150n {vdd} 750.000n {vdd} 750.150n 0 760.000n 0 760.150n {vdd} 770.000n {vdd} 770.150n 0 780.000n 0 780.150n {vdd} 790.000n {vdd} 790.150n 0)
xbclk clk_src 0 0 vddio vddio clk sky130_fd_sc_hd__buf_2
vcsn csn_src 0 pwl(0.000n {vdd} 55.000n {vdd} 55.150n 0)
xbcsn csn_src 0 0 vddio vddio csn sky130_fd_sc_hd__buf_2
vwen wen_src 0 pwl(0.000n {vdd} 55.000n {vdd} 55.150n 0 695.000n 0 695.150n {vdd})
xbwen wen_src 0 0 vddio vddio wen sky130_fd_sc_hd__buf_2
va0 a0_src 0 pwl(0.000n 0 55.000n 0 55.150n {vdd} 355.000n {vdd} 355.150n 0 655.000n 0 655.150n {vdd} 675.000n {vdd} 675.150n 0 715.000n 0 715.150n {vdd} 735.000n {vdd} 735.150n 0 755.000n 0 755.150n {vdd} 775.000n {vdd} 775.150n 0)
xba0 a0_src 0 0 vddio vddio a0 sky130_fd_sc_hd__buf_2
va1 a1_src 0 pwl(0.000n 0 55.000n 0 55.150n {vdd})
xba1 a1_src 0 0 vddio vddio a1 sky130_fd_sc_hd__buf_2
va2 a2_src 0 pwl(0.000n 0 75.000n 0 75.150n {vdd} 95.000n {vdd} 95.150n 0 115.000n 0 115.150n {vdd} 135.000n {vdd} 135.150n 0 155.000n 0 155.150n {vdd} 175.000n {vdd} 175.150n 0 195.000n 0 195.150n {vdd} 215.000n {vdd} 215.150n 0 235.000n 0 235.150n {vdd} 255.000n {vdd} 255.150n 0 275.000n 0 275.150n {vdd} 295.000n {vdd} 295.150n 0 315.000n 0 315.150n {vdd} 335.000n {vdd} 335.150n 0 375.000n 0 375.150n {vdd} 395.000n {vdd} 395.150n 0 415.000n 0 415.150n {vdd} 435.000n {vdd} 435.150n 0 455.000n 0 455.150n {vdd} 475.000n {vdd} 475.150n 0 495.000n 0 495.150n {vdd} 515.000n {vdd} 515.150n 0 535.000n 0 535.150n {vdd} 555.000n {vdd} 555.150n 0 575.000n 0 575.150n {vdd} 595.000n {vdd} 595.150n 0 615.000n 0 615.150n {vdd} 635.000n {vdd} 635.150n 0 655.000n 0 655.150n {vdd})
xba2 a2_src 0 0 vddio vddio a2 sky130_fd_sc_hd__buf_2
va3 a3_src 0 pwl(0.000n 0 95.000n 0 95.150n {vdd} 135.000n {vdd} 135.150n 0 175.000n 0 175.150n {vdd} 215.000n {vdd} 215.150n 0 255.000n 0 255.150n {vdd} 295.000n {vdd} 295.150n 0 335.000n 0 335.150n {vdd} 355.000n {vdd} 355.150n 0 395.000n 0 395.150n {vdd} 435.000n {vdd} 435.150n 0 475.000n 0 475.150n {vdd} 515.000n {vdd} 515.150n 0 555.000n 0 555.150n {vdd} 595.000n {vdd} 595.150n 0 635.000n 0 635.150n {vdd})
xba3 a3_src 0 0 vddio vddio a3 sky130_fd_sc_hd__buf_2
va4 a4_src 0 pwl(0.000n 0 135.000n 0 135.150n {vdd} 215.000n {vdd} 215.150n 0 295.000n 0 295.150n {vdd} 355.000n {vdd} 355.150n 0 435.000n 0 435.150n {vdd} 515.000n {vdd} 515.150n 0 595.000n 0 595.150n {vdd})
xba4 a4_src 0 0 vddio vddio a4 sky130_fd_sc_hd__buf_2
va5 a5_src 0 pwl(0.000n 0 215.000n 0 215.150n {vdd} 355.000n {vdd} 355.150n 0 515.000n 0 515.150n {vdd})
xba5 a5_src 0 0 vddio vddio a5 sky130_fd_sc_hd__buf_2
vd0 d0_src 0 pwl(0.000n 0 55.000n 0 55.150n {vdd} 355.000n {vdd} 355.150n 0 675.000n 0 675.150n {vdd} 695.000n {vdd} 695.150n 0)
xbd0 d0_src 0 0 vddio vddio d0 sky130_fd_sc_hd__buf_2
vd1 d1_src 0 pwl(0.000n 0 55.000n 0 55.150n {vdd} 355.000n {vdd} 355.150n 0 675.000n 0 675.150n {vdd} 695.000n {vdd} 695.150n 0)
xbd1 d1_src 0 0 vddio vddio d1 sky130_fd_sc_hd__buf_2
vd2 d2_src 0 pwl(0.000n 0 55.000n 0 55.150n {vdd} 355.000n {vdd} 355.150n 0 675.000n 0 675.150n {vdd} 695.000n {vdd} 695.150n 0)
xbd2 d2_src 0 0 vddio vddio d2 sky130_fd_sc_hd__buf_2
vd3 d3_src 0 pwl(0.000n 0 55.000n 0 55.150n {vdd} 355.000n {vdd} 355.150n 0 675.000n 0 675.150n {vdd} 695.000n {vdd} 695.150n 0)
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
option klu bypass=1
tran 0.1n 802.0n 0 1n uic
let half = v(vdd)[length(v(vdd)) - 1] / 2
let low10 = half * 0.2
let high90 = half * 1.8

* wordline enable behind the predecode, row 3 to row 4
meas tran en_on when v(xmacro.xdec.wen)=$&half rise=1 td=140.000n
meas tran pre_pa0 when v(xmacro.xdec.pa0)=$&half rise=1 td=140.000n
meas tran pre_pa3 when v(xmacro.xdec.pa3)=$&half fall=1 td=140.000n
meas tran pre_pb1 when v(xmacro.xdec.pb1)=$&half rise=1 td=140.000n
meas tran pre_pb0 when v(xmacro.xdec.pb0)=$&half fall=1 td=140.000n
let settled = max(max(pre_pa0, pre_pa3), max(pre_pb1, pre_pb0))
let margin = (en_on - settled) * 1e12
echo "margin_enable_after_predecode_ps = $&margin"

* write cycle, row 15: write driver and wordline off before precharge
meas tran w_wr_off when v(xmacro.wr)=$&half fall=1 td=680.000n
meas tran w_wl_off when v(xmacro.wl15)=$&half fall=1 td=680.000n
meas tran w_pre_on when v(xmacro.pre_n)=$&half fall=1 td=680.000n
let margin = (w_pre_on - w_wr_off) * 1e12
echo "margin_precharge_after_write_driver_ps = $&margin"
let margin = (w_pre_on - w_wl_off) * 1e12
echo "margin_precharge_after_wordline_ps = $&margin"

* read 0000, row 15, column 3
meas tran r35_clk when v(clk)=$&half rise=1 td=719.000n
meas tran r35_pre when v(xmacro.pre_n)=$&half rise=1 td=719.000n
meas tran r35_rwl when v(xmacro.rwl)=$&half rise=1 td=720.000n
meas tran r35_wl when v(xmacro.wl15)=$&half rise=1 td=720.000n
meas tran r35_wl10 when v(xmacro.wl15)=$&low10 rise=1 td=720.000n
meas tran r35_wl90 when v(xmacro.wl15)=$&high90 rise=1 td=720.000n
meas tran r35_trip when v(xmacro.trip)=$&half rise=1 td=720.000n
meas tran r35_sae when v(xmacro.sae)=$&half rise=1 td=720.000n
meas tran r35_wloff when v(xmacro.wl15)=$&half fall=1 td=720.000n
meas tran r35_saeoff when v(xmacro.sae)=$&half fall=1 td=720.000n
meas tran r35_preon when v(xmacro.pre_n)=$&half fall=1 td=720.000n
meas tran r35_q0 when v(q0)=$&half fall=1 td=720.000n
let access = (r35_q0 - r35_clk) * 1e9
echo "access_ns = $&access"
meas tran r35_bl0 find v(xmacro.bl3) at=$&r35_sae
meas tran r35_blb0 find v(xmacro.blb3) at=$&r35_sae
let vdiff = (r35_blb0 - r35_bl0) * 1e3
echo "vdiff_mv = $&vdiff"
meas tran r35_sa0 find v(xmacro.xslice.xbit.xsense.sa) at=$&r35_sae
meas tran r35_sab0 find v(xmacro.xslice.xbit.xsense.sab) at=$&r35_sae
let latch = (r35_sab0 - r35_sa0) * 1e3
echo "latch_mv = $&latch"
meas tran r35_q1 when v(q1)=$&half fall=1 td=720.000n
let access = (r35_q1 - r35_clk) * 1e9
echo "access_ns = $&access"
meas tran r35_bl1 find v(xmacro.bl7) at=$&r35_sae
meas tran r35_blb1 find v(xmacro.blb7) at=$&r35_sae
let vdiff = (r35_blb1 - r35_bl1) * 1e3
echo "vdiff_mv = $&vdiff"
meas tran r35_sa1 find v(xmacro.xbit1.xsense.sa) at=$&r35_sae
meas tran r35_sab1 find v(xmacro.xbit1.xsense.sab) at=$&r35_sae
let latch = (r35_sab1 - r35_sa1) * 1e3
echo "latch_mv = $&latch"
meas tran r35_q2 when v(q2)=$&half fall=1 td=720.000n
let access = (r35_q2 - r35_clk) * 1e9
echo "access_ns = $&access"
meas tran r35_bl2 find v(xmacro.bl11) at=$&r35_sae
meas tran r35_blb2 find v(xmacro.blb11) at=$&r35_sae
let vdiff = (r35_blb2 - r35_bl2) * 1e3
echo "vdiff_mv = $&vdiff"
meas tran r35_sa2 find v(xmacro.xbit2.xsense.sa) at=$&r35_sae
meas tran r35_sab2 find v(xmacro.xbit2.xsense.sab) at=$&r35_sae
let latch = (r35_sab2 - r35_sa2) * 1e3
echo "latch_mv = $&latch"
meas tran r35_q3 when v(q3)=$&half fall=1 td=720.000n
let access = (r35_q3 - r35_clk) * 1e9
echo "access_ns = $&access"
meas tran r35_bl3 find v(xmacro.bl15) at=$&r35_sae
meas tran r35_blb3 find v(xmacro.blb15) at=$&r35_sae
let vdiff = (r35_blb3 - r35_bl3) * 1e3
echo "vdiff_mv = $&vdiff"
meas tran r35_sa3 find v(xmacro.xbit3.xsense.sa) at=$&r35_sae
meas tran r35_sab3 find v(xmacro.xbit3.xsense.sab) at=$&r35_sae
let latch = (r35_sab3 - r35_sa3) * 1e3
echo "latch_mv = $&latch"
let margin = (r35_wl - r35_pre) * 1e12
echo "margin_wordline_after_precharge_off_ps = $&margin"
let margin = (r35_rwl - r35_pre) * 1e12
echo "margin_rwl_after_precharge_off_ps = $&margin"
let lead = (r35_wl - r35_rwl) * 1e12
let tripsae = (r35_sae - r35_trip) * 1e12
let margin = lead - tripsae
echo "lead_minus_trip_to_sae_ps = $&margin"
let margin = (r35_wloff - r35_sae) * 1e12
echo "margin_wordline_fall_after_sae_ps = $&margin"
let margin = (r35_preon - r35_wloff) * 1e12
echo "margin_precharge_after_wordline_ps = $&margin"
let margin = (r35_preon - r35_saeoff) * 1e12
echo "margin_precharge_after_sae_ps = $&margin"
let rise = (r35_wl90 - r35_wl10) * 1e12
echo "wordline_rise_ps = $&rise"
let when = (r35_rwl - r35_clk) * 1e9
echo "rwl_after_clk_ns = $&when"
let when = (r35_wl - r35_clk) * 1e9
echo "wordline_after_clk_ns = $&when"

* read 1111, row 15, column 2
meas tran r36_clk when v(clk)=$&half rise=1 td=739.000n
meas tran r36_pre when v(xmacro.pre_n)=$&half rise=1 td=739.000n
meas tran r36_rwl when v(xmacro.rwl)=$&half rise=1 td=740.000n
meas tran r36_wl when v(xmacro.wl15)=$&half rise=1 td=740.000n
meas tran r36_wl10 when v(xmacro.wl15)=$&low10 rise=1 td=740.000n
meas tran r36_wl90 when v(xmacro.wl15)=$&high90 rise=1 td=740.000n
meas tran r36_trip when v(xmacro.trip)=$&half rise=1 td=740.000n
meas tran r36_sae when v(xmacro.sae)=$&half rise=1 td=740.000n
meas tran r36_wloff when v(xmacro.wl15)=$&half fall=1 td=740.000n
meas tran r36_saeoff when v(xmacro.sae)=$&half fall=1 td=740.000n
meas tran r36_preon when v(xmacro.pre_n)=$&half fall=1 td=740.000n
meas tran r36_q0 when v(q0)=$&half rise=1 td=740.000n
let access = (r36_q0 - r36_clk) * 1e9
echo "access_ns = $&access"
meas tran r36_bl0 find v(xmacro.bl2) at=$&r36_sae
meas tran r36_blb0 find v(xmacro.blb2) at=$&r36_sae
let vdiff = (r36_bl0 - r36_blb0) * 1e3
echo "vdiff_mv = $&vdiff"
meas tran r36_sa0 find v(xmacro.xslice.xbit.xsense.sa) at=$&r36_sae
meas tran r36_sab0 find v(xmacro.xslice.xbit.xsense.sab) at=$&r36_sae
let latch = (r36_sa0 - r36_sab0) * 1e3
echo "latch_mv = $&latch"
meas tran r36_q1 when v(q1)=$&half rise=1 td=740.000n
let access = (r36_q1 - r36_clk) * 1e9
echo "access_ns = $&access"
meas tran r36_bl1 find v(xmacro.bl6) at=$&r36_sae
meas tran r36_blb1 find v(xmacro.blb6) at=$&r36_sae
let vdiff = (r36_bl1 - r36_blb1) * 1e3
echo "vdiff_mv = $&vdiff"
meas tran r36_sa1 find v(xmacro.xbit1.xsense.sa) at=$&r36_sae
meas tran r36_sab1 find v(xmacro.xbit1.xsense.sab) at=$&r36_sae
let latch = (r36_sa1 - r36_sab1) * 1e3
echo "latch_mv = $&latch"
meas tran r36_q2 when v(q2)=$&half rise=1 td=740.000n
let access = (r36_q2 - r36_clk) * 1e9
echo "access_ns = $&access"
meas tran r36_bl2 find v(xmacro.bl10) at=$&r36_sae
meas tran r36_blb2 find v(xmacro.blb10) at=$&r36_sae
let vdiff = (r36_bl2 - r36_blb2) * 1e3
echo "vdiff_mv = $&vdiff"
meas tran r36_sa2 find v(xmacro.xbit2.xsense.sa) at=$&r36_sae
meas tran r36_sab2 find v(xmacro.xbit2.xsense.sab) at=$&r36_sae
let latch = (r36_sa2 - r36_sab2) * 1e3
echo "latch_mv = $&latch"
meas tran r36_q3 when v(q3)=$&half rise=1 td=740.000n
let access = (r36_q3 - r36_clk) * 1e9
echo "access_ns = $&access"
meas tran r36_bl3 find v(xmacro.bl14) at=$&r36_sae
meas tran r36_blb3 find v(xmacro.blb14) at=$&r36_sae
let vdiff = (r36_bl3 - r36_blb3) * 1e3
echo "vdiff_mv = $&vdiff"
meas tran r36_sa3 find v(xmacro.xbit3.xsense.sa) at=$&r36_sae
meas tran r36_sab3 find v(xmacro.xbit3.xsense.sab) at=$&r36_sae
let latch = (r36_sa3 - r36_sab3) * 1e3
echo "latch_mv = $&latch"
let margin = (r36_wl - r36_pre) * 1e12
echo "margin_wordline_after_precharge_off_ps = $&margin"
let margin = (r36_rwl - r36_pre) * 1e12
echo "margin_rwl_after_precharge_off_ps = $&margin"
let lead = (r36_wl - r36_rwl) * 1e12
let tripsae = (r36_sae - r36_trip) * 1e12
let margin = lead - tripsae
echo "lead_minus_trip_to_sae_ps = $&margin"
let margin = (r36_wloff - r36_sae) * 1e12
echo "margin_wordline_fall_after_sae_ps = $&margin"
let margin = (r36_preon - r36_wloff) * 1e12
echo "margin_precharge_after_wordline_ps = $&margin"
let margin = (r36_preon - r36_saeoff) * 1e12
echo "margin_precharge_after_sae_ps = $&margin"
let rise = (r36_wl90 - r36_wl10) * 1e12
echo "wordline_rise_ps = $&rise"
let when = (r36_rwl - r36_clk) * 1e9
echo "rwl_after_clk_ns = $&when"
let when = (r36_wl - r36_clk) * 1e9
echo "wordline_after_clk_ns = $&when"

* read 0000, row 15, column 3
meas tran r37_clk when v(clk)=$&half rise=1 td=759.000n
meas tran r37_pre when v(xmacro.pre_n)=$&half rise=1 td=759.000n
meas tran r37_rwl when v(xmacro.rwl)=$&half rise=1 td=760.000n
meas tran r37_wl when v(xmacro.wl15)=$&half rise=1 td=760.000n
meas tran r37_wl10 when v(xmacro.wl15)=$&low10 rise=1 td=760.000n
meas tran r37_wl90 when v(xmacro.wl15)=$&high90 rise=1 td=760.000n
meas tran r37_trip when v(xmacro.trip)=$&half rise=1 td=760.000n
meas tran r37_sae when v(xmacro.sae)=$&half rise=1 td=760.000n
meas tran r37_wloff when v(xmacro.wl15)=$&half fall=1 td=760.000n
meas tran r37_saeoff when v(xmacro.sae)=$&half fall=1 td=760.000n
meas tran r37_preon when v(xmacro.pre_n)=$&half fall=1 td=760.000n
meas tran r37_q0 when v(q0)=$&half fall=1 td=760.000n
let access = (r37_q0 - r37_clk) * 1e9
echo "access_ns = $&access"
meas tran r37_bl0 find v(xmacro.bl3) at=$&r37_sae
meas tran r37_blb0 find v(xmacro.blb3) at=$&r37_sae
let vdiff = (r37_blb0 - r37_bl0) * 1e3
echo "vdiff_mv = $&vdiff"
meas tran r37_sa0 find v(xmacro.xslice.xbit.xsense.sa) at=$&r37_sae
meas tran r37_sab0 find v(xmacro.xslice.xbit.xsense.sab) at=$&r37_sae
let latch = (r37_sab0 - r37_sa0) * 1e3
echo "latch_mv = $&latch"
meas tran r37_q1 when v(q1)=$&half fall=1 td=760.000n
let access = (r37_q1 - r37_clk) * 1e9
echo "access_ns = $&access"
meas tran r37_bl1 find v(xmacro.bl7) at=$&r37_sae
meas tran r37_blb1 find v(xmacro.blb7) at=$&r37_sae
let vdiff = (r37_blb1 - r37_bl1) * 1e3
echo "vdiff_mv = $&vdiff"
meas tran r37_sa1 find v(xmacro.xbit1.xsense.sa) at=$&r37_sae
meas tran r37_sab1 find v(xmacro.xbit1.xsense.sab) at=$&r37_sae
let latch = (r37_sab1 - r37_sa1) * 1e3
echo "latch_mv = $&latch"
meas tran r37_q2 when v(q2)=$&half fall=1 td=760.000n
let access = (r37_q2 - r37_clk) * 1e9
echo "access_ns = $&access"
meas tran r37_bl2 find v(xmacro.bl11) at=$&r37_sae
meas tran r37_blb2 find v(xmacro.blb11) at=$&r37_sae
let vdiff = (r37_blb2 - r37_bl2) * 1e3
echo "vdiff_mv = $&vdiff"
meas tran r37_sa2 find v(xmacro.xbit2.xsense.sa) at=$&r37_sae
meas tran r37_sab2 find v(xmacro.xbit2.xsense.sab) at=$&r37_sae
let latch = (r37_sab2 - r37_sa2) * 1e3
echo "latch_mv = $&latch"
meas tran r37_q3 when v(q3)=$&half fall=1 td=760.000n
let access = (r37_q3 - r37_clk) * 1e9
echo "access_ns = $&access"
meas tran r37_bl3 find v(xmacro.bl15) at=$&r37_sae
meas tran r37_blb3 find v(xmacro.blb15) at=$&r37_sae
let vdiff = (r37_blb3 - r37_bl3) * 1e3
echo "vdiff_mv = $&vdiff"
meas tran r37_sa3 find v(xmacro.xbit3.xsense.sa) at=$&r37_sae
meas tran r37_sab3 find v(xmacro.xbit3.xsense.sab) at=$&r37_sae
let latch = (r37_sab3 - r37_sa3) * 1e3
echo "latch_mv = $&latch"
let margin = (r37_wl - r37_pre) * 1e12
echo "margin_wordline_after_precharge_off_ps = $&margin"
let margin = (r37_rwl - r37_pre) * 1e12
echo "margin_rwl_after_precharge_off_ps = $&margin"
let lead = (r37_wl - r37_rwl) * 1e12
let tripsae = (r37_sae - r37_trip) * 1e12
let margin = lead - tripsae
echo "lead_minus_trip_to_sae_ps = $&margin"
let margin = (r37_wloff - r37_sae) * 1e12
echo "margin_wordline_fall_after_sae_ps = $&margin"
let margin = (r37_preon - r37_wloff) * 1e12
echo "margin_precharge_after_wordline_ps = $&margin"
let margin = (r37_preon - r37_saeoff) * 1e12
echo "margin_precharge_after_sae_ps = $&margin"
let rise = (r37_wl90 - r37_wl10) * 1e12
echo "wordline_rise_ps = $&rise"
let when = (r37_rwl - r37_clk) * 1e9
echo "rwl_after_clk_ns = $&when"
let when = (r37_wl - r37_clk) * 1e9
echo "wordline_after_clk_ns = $&when"

* read 1111, row 15, column 2
meas tran r38_clk when v(clk)=$&half rise=1 td=779.000n
meas tran r38_pre when v(xmacro.pre_n)=$&half rise=1 td=779.000n
meas tran r38_rwl when v(xmacro.rwl)=$&half rise=1 td=780.000n
meas tran r38_wl when v(xmacro.wl15)=$&half rise=1 td=780.000n
meas tran r38_wl10 when v(xmacro.wl15)=$&low10 rise=1 td=780.000n
meas tran r38_wl90 when v(xmacro.wl15)=$&high90 rise=1 td=780.000n
meas tran r38_trip when v(xmacro.trip)=$&half rise=1 td=780.000n
meas tran r38_sae when v(xmacro.sae)=$&half rise=1 td=780.000n
meas tran r38_wloff when v(xmacro.wl15)=$&half fall=1 td=780.000n
meas tran r38_saeoff when v(xmacro.sae)=$&half fall=1 td=780.000n
meas tran r38_preon when v(xmacro.pre_n)=$&half fall=1 td=780.000n
meas tran r38_q0 when v(q0)=$&half rise=1 td=780.000n
let access = (r38_q0 - r38_clk) * 1e9
echo "access_ns = $&access"
meas tran r38_bl0 find v(xmacro.bl2) at=$&r38_sae
meas tran r38_blb0 find v(xmacro.blb2) at=$&r38_sae
let vdiff = (r38_bl0 - r38_blb0) * 1e3
echo "vdiff_mv = $&vdiff"
meas tran r38_sa0 find v(xmacro.xslice.xbit.xsense.sa) at=$&r38_sae
meas tran r38_sab0 find v(xmacro.xslice.xbit.xsense.sab) at=$&r38_sae
let latch = (r38_sa0 - r38_sab0) * 1e3
echo "latch_mv = $&latch"
meas tran r38_q1 when v(q1)=$&half rise=1 td=780.000n
let access = (r38_q1 - r38_clk) * 1e9
echo "access_ns = $&access"
meas tran r38_bl1 find v(xmacro.bl6) at=$&r38_sae
meas tran r38_blb1 find v(xmacro.blb6) at=$&r38_sae
let vdiff = (r38_bl1 - r38_blb1) * 1e3
echo "vdiff_mv = $&vdiff"
meas tran r38_sa1 find v(xmacro.xbit1.xsense.sa) at=$&r38_sae
meas tran r38_sab1 find v(xmacro.xbit1.xsense.sab) at=$&r38_sae
let latch = (r38_sa1 - r38_sab1) * 1e3
echo "latch_mv = $&latch"
meas tran r38_q2 when v(q2)=$&half rise=1 td=780.000n
let access = (r38_q2 - r38_clk) * 1e9
echo "access_ns = $&access"
meas tran r38_bl2 find v(xmacro.bl10) at=$&r38_sae
meas tran r38_blb2 find v(xmacro.blb10) at=$&r38_sae
let vdiff = (r38_bl2 - r38_blb2) * 1e3
echo "vdiff_mv = $&vdiff"
meas tran r38_sa2 find v(xmacro.xbit2.xsense.sa) at=$&r38_sae
meas tran r38_sab2 find v(xmacro.xbit2.xsense.sab) at=$&r38_sae
let latch = (r38_sa2 - r38_sab2) * 1e3
echo "latch_mv = $&latch"
meas tran r38_q3 when v(q3)=$&half rise=1 td=780.000n
let access = (r38_q3 - r38_clk) * 1e9
echo "access_ns = $&access"
meas tran r38_bl3 find v(xmacro.bl14) at=$&r38_sae
meas tran r38_blb3 find v(xmacro.blb14) at=$&r38_sae
let vdiff = (r38_bl3 - r38_blb3) * 1e3
echo "vdiff_mv = $&vdiff"
meas tran r38_sa3 find v(xmacro.xbit3.xsense.sa) at=$&r38_sae
meas tran r38_sab3 find v(xmacro.xbit3.xsense.sab) at=$&r38_sae
let latch = (r38_sa3 - r38_sab3) * 1e3
echo "latch_mv = $&latch"
let margin = (r38_wl - r38_pre) * 1e12
echo "margin_wordline_after_precharge_off_ps = $&margin"
let margin = (r38_rwl - r38_pre) * 1e12
echo "margin_rwl_after_precharge_off_ps = $&margin"
let lead = (r38_wl - r38_rwl) * 1e12
let tripsae = (r38_sae - r38_trip) * 1e12
let margin = lead - tripsae
echo "lead_minus_trip_to_sae_ps = $&margin"
let margin = (r38_wloff - r38_sae) * 1e12
echo "margin_wordline_fall_after_sae_ps = $&margin"
let margin = (r38_preon - r38_wloff) * 1e12
echo "margin_precharge_after_wordline_ps = $&margin"
let margin = (r38_preon - r38_saeoff) * 1e12
echo "margin_precharge_after_sae_ps = $&margin"
let rise = (r38_wl90 - r38_wl10) * 1e12
echo "wordline_rise_ps = $&rise"
let when = (r38_rwl - r38_clk) * 1e9
echo "rwl_after_clk_ns = $&when"
let when = (r38_wl - r38_clk) * 1e9
echo "wordline_after_clk_ns = $&when"

rusage time
.endc
.end
