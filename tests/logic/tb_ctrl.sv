// Cycle control against its reference model

`timescale 1ns / 1ps

module tb_ctrl;

    localparam real HALF = 10.0;
    localparam int RANDOM_CYCLES = 3000;

    logic       clk = 1'b0;
    logic       csn = 1'b1;
    logic       wen = 1'b1;
    logic [5:0] a = '0;
    logic [3:0] d = '0;

    wire [3:0] ra, cs, csb, din;
    wire [1:0] ca;
    wire       acc, rd, wr, pre_n;

    aurt_ctrl dut (
        .clk(clk), .csn(csn), .wen(wen),
        .a0(a[0]), .a1(a[1]), .a2(a[2]), .a3(a[3]), .a4(a[4]), .a5(a[5]),
        .d0(d[0]), .d1(d[1]), .d2(d[2]), .d3(d[3]),
        .ra0(ra[0]), .ra1(ra[1]), .ra2(ra[2]), .ra3(ra[3]),
        .ca0(ca[0]), .ca1(ca[1]),
        .cs0(cs[0]), .cs1(cs[1]), .cs2(cs[2]), .cs3(cs[3]),
        .csb0(csb[0]), .csb1(csb[1]), .csb2(csb[2]), .csb3(csb[3]),
        .din0(din[0]), .din1(din[1]), .din2(din[2]), .din3(din[3]),
        .acc(acc), .rd(rd), .wr(wr), .pre_n(pre_n)
    );

    // Reference model: what the last rising edge took
    logic       model_select = 1'b0;
    logic       model_write = 1'b0;
    logic [5:0] model_address = '0;
    logic [3:0] model_data = '0;
    logic       started = 1'b0;

    int failures = 0;
    int checks = 0;
    int cycles = 0;
    int seed = 20240611;

    int acc_rises = 0;
    int rd_rises = 0;
    int wr_rises = 0;

    always @(posedge clk) begin
        model_select  = !csn;
        model_write   = !wen;
        model_address = a;
        model_data    = d;
        started       = 1'b1;
        cycles++;
    end

    // Count access pulses
    // rd and wr are counted only where no pulse may appear at all, because
    // the kit's functional models give the delay cell no delay.
    always @(posedge acc) acc_rises++;
    always @(posedge rd) rd_rises++;
    always @(posedge wr) wr_rises++;

    task automatic fail(input string what, input logic [3:0] seen, input logic [3:0] expected);
        failures++;
        if (failures <= 20)
            $display("tb_ctrl: FAIL at %0.1f ns: %s is %b, expected %b", $realtime, what, seen, expected);
    endtask

    // Compare every output with the model
    task automatic compare();
        logic       high;
        logic [3:0] select;
        high   = clk;
        select = 4'b0001 << model_address[1:0];
        checks++;
        if (acc !== (high & model_select))                 fail("acc", acc, high & model_select);
        if (rd !== (high & model_select & !model_write))   fail("rd", rd, high & model_select & !model_write);
        if (wr !== (high & model_select & model_write))    fail("wr", wr, high & model_select & model_write);
        if (pre_n !== (high & model_select))               fail("pre_n", pre_n, high & model_select);
        if (ra !== model_address[5:2])                     fail("ra", ra, model_address[5:2]);
        if (ca !== model_address[1:0])                     fail("ca", ca, model_address[1:0]);
        if (cs !== select)                                 fail("cs", cs, select);
        if (csb !== ~select)                               fail("csb", csb, ~select);
        if (din !== model_data)                            fail("din", din, model_data);
    endtask

    // Check the pulses of the cycle that has just ended
    task automatic close_cycle();
        if (acc_rises != int'(model_select))
            fail("acc pulses", 4'(acc_rises), 4'(model_select));
        if (!model_select && rd_rises != 0)
            fail("rd pulses when deselected", 4'(rd_rises), 4'd0);
        if (!model_select && wr_rises != 0)
            fail("wr pulses when deselected", 4'(wr_rises), 4'd0);
        acc_rises = 0;
        rd_rises  = 0;
        wr_rises  = 0;
    endtask

    // Run one cycle
    // The inputs are set at a random time in the low half, while the
    // outputs of the cycle before are still compared. In the high half
    // they may be scrambled, to show that only the edge and the latch
    // take them.
    task automatic cycle(input logic select, input logic write, input logic [5:0] address,
                         input logic [3:0] data, input logic scramble);
        realtime start;
        real     setup;
        real     change;
        start = $realtime;
        setup = 1.0 + ($unsigned($random(seed)) % 700) / 100.0;
        fork
            begin
                #3.0;
                if (started) compare();
                #5.0;
                if (started) compare();
                close_cycle();
            end
            begin
                #(HALF - setup);
                csn = !select;
                wen = !write;
                a   = address;
                d   = data;
            end
        join
        #(start + HALF - $realtime);

        clk = 1'b1;
        change = 1.5 + ($unsigned($random(seed)) % 100) / 100.0;
        #(change);
        if (scramble) begin
            csn = $random(seed);
            wen = $random(seed);
            a   = $random(seed);
            d   = $random(seed);
        end
        #(3.0 - change);
        compare();
        #5.0;
        compare();
        #2.0;
        clk = 1'b0;
    endtask

    task automatic random_cycle();
        logic select;
        select = ($unsigned($random(seed)) % 10) >= 3;
        cycle(select, $random(seed), $random(seed), $random(seed), $random(seed));
    endtask

    initial begin
        $display("tb_ctrl: directed cycles");

        // Settle the flops with deselected cycles
        repeat (2) cycle(1'b0, 1'b0, 6'd0, 4'd0, 1'b0);

        // Write and read back every address
        for (int address = 0; address < 64; address++)
            cycle(1'b1, 1'b1, 6'(address), 4'(address), 1'b0);
        for (int address = 0; address < 64; address++)
            cycle(1'b1, 1'b0, 6'(address), 4'(~address), 1'b0);

        // Deselect right after a write, with the inputs still moving
        cycle(1'b1, 1'b1, 6'h3f, 4'hf, 1'b0);
        cycle(1'b0, 1'b1, 6'h15, 4'h5, 1'b1);
        cycle(1'b1, 1'b0, 6'h2a, 4'ha, 1'b0);
        cycle(1'b1, 1'b1, 6'h00, 4'h0, 1'b1);
        cycle(1'b0, 1'b0, 6'h3f, 4'hf, 1'b0);
        cycle(1'b0, 1'b1, 6'h00, 4'h0, 1'b1);
        cycle(1'b1, 1'b0, 6'h3f, 4'hf, 1'b0);

        // Alternate reads and writes back to back
        for (int i = 0; i < 16; i++)
            cycle(1'b1, 1'(i), 6'(i * 5), 4'(i), 1'b1);

        $display("tb_ctrl: random cycles");
        repeat (RANDOM_CYCLES) random_cycle();
        cycle(1'b0, 1'b0, 6'd0, 4'd0, 1'b0);

        $display("tb_ctrl: %0d cycles, %0d comparisons", cycles, checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a hung run
    initial begin
        #(2.0 * HALF * (RANDOM_CYCLES + 400));
        $fatal(1, "tb_ctrl: time-out");
    end

endmodule
