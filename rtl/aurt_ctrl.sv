// AURT cycle control

module aurt_ctrl (
    input  logic clk,
    input  logic csn,
    input  logic wen,
    input  logic a0,
    input  logic a1,
    input  logic a2,
    input  logic a3,
    input  logic a4,
    input  logic a5,
    input  logic d0,
    input  logic d1,
    input  logic d2,
    input  logic d3,
    output logic ra0,
    output logic ra1,
    output logic ra2,
    output logic ra3,
    output logic ca0,
    output logic ca1,
    output logic cs0,
    output logic cs1,
    output logic cs2,
    output logic cs3,
    output logic csb0,
    output logic csb1,
    output logic csb2,
    output logic csb3,
    output logic din0,
    output logic din1,
    output logic din2,
    output logic din3,
    output logic acc,
    output logic rd,
    output logic wr,
    output logic pre_n
);

    logic [1:0] column;
    logic [3:0] row_q;
    logic [1:0] column_q;
    logic [3:0] select;
    logic [3:0] data_q;
    logic       write_q;
    logic       chip_select_q;
    logic       chip_select_latch;
    logic       clk_delayed;
    logic       clk_late;
    logic       access;
    logic       read_access;
    logic       write_access;
    logic       precharge_on;

    assign column = {a1, a0};

    // Load every flop on every edge
    always_ff @(posedge clk) begin
        row_q         <= {a5, a4, a3, a2};
        column_q      <= column;
        data_q        <= {d3, d2, d1, d0};
        write_q       <= !wen;
        chip_select_q <= !csn;
    end

    // Decode the column behind its flops
    // A select may glitch for a gate delay after the edge. The bitlines and
    // data lines are all still at vdd then, and the write driver waits for
    // clk_delayed, so the glitch moves no charge.
    always_comb begin
        for (int i = 0; i < 4; i++)
            select[i] = column_q == 2'(i);
    end

    // Hold the select through the high half
    always_latch begin
        if (!clk)
            chip_select_latch = !csn;
    end

    // Delay the clock
    // clk_delayed must trail the address flops and their buffers at every
    // corner. The clock delay buffer is used because its delay scales with
    // the flops' clock-to-Q, where dlygate4sd3 hardly slows down at ss.
    // clk_late holds precharge off after acc, rd and wr have fallen.
    (* keep *)
    sky130_fd_sc_hd__clkdlybuf4s50_1 clock_delay (.A(clk), .X(clk_delayed));
    (* keep *)
    sky130_fd_sc_hd__clkdlybuf4s25_1 precharge_delay (.A(clk_delayed), .X(clk_late));

    // Gate the access
    assign access       = chip_select_latch & clk & clk_delayed;
    assign read_access  = access & !write_q;
    assign write_access = access & write_q;

    // Gate the precharge
    // A deselected edge clears chip_select_q before clk_late rises, so
    // pre_n stays low. The AND-OR-invert into a large inverter raises the
    // 100 fF of pre_n about 200 ps sooner at tt than a single a22o_4.
    sky130_fd_sc_hd__a22oi_2 precharge_gate (
        .A1(chip_select_latch), .A2(clk), .B1(chip_select_q), .B2(clk_late), .Y(precharge_on)
    );
    sky130_fd_sc_hd__clkinv_8 pre_n_driver (.A(precharge_on), .Y(pre_n));

    // Drive the outputs
    assign {ra3, ra2, ra1, ra0}     = row_q;
    assign {ca1, ca0}               = column_q;
    assign {din3, din2, din1, din0} = data_q;
    assign acc                      = access;

    // rd crosses all four drawn bits, and the replica wordline waits for it: on a buf_2
    // it came 200 ps late at ss, 1.55 V and rwl lost its lead over the wordline.
    sky130_fd_sc_hd__buf_8 rd_driver (.A(read_access),  .X(rd));
    sky130_fd_sc_hd__buf_2 wr_driver (.A(write_access), .X(wr));

    sky130_fd_sc_hd__buf_2 cs0_driver  (.A(select[0]), .X(cs0));
    sky130_fd_sc_hd__buf_2 cs1_driver  (.A(select[1]), .X(cs1));
    sky130_fd_sc_hd__buf_2 cs2_driver  (.A(select[2]), .X(cs2));
    sky130_fd_sc_hd__buf_2 cs3_driver  (.A(select[3]), .X(cs3));
    sky130_fd_sc_hd__inv_2 csb0_driver (.A(select[0]), .Y(csb0));
    sky130_fd_sc_hd__inv_2 csb1_driver (.A(select[1]), .Y(csb1));
    sky130_fd_sc_hd__inv_2 csb2_driver (.A(select[2]), .Y(csb2));
    sky130_fd_sc_hd__inv_2 csb3_driver (.A(select[3]), .Y(csb3));

endmodule
