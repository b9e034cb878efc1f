// Cycle control from power-up

`timescale 1ns / 1ps

module tb_reset;

    localparam real HALF = 10.0;
    localparam real SETTLE = 2.0;

    logic       clk = 1'b0;
    logic       csn = 1'b1;
    logic       wen = 1'b0;
    logic [5:0] a = 6'h2a;
    logic [3:0] d = 4'h5;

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

    localparam int OUTPUTS = 22;
    wire [OUTPUTS-1:0] outputs = {pre_n, wr, rd, acc, din, csb, cs, ca, ra};
    function automatic string output_name(input int index);
        case (index)
            0, 1, 2, 3:     return $sformatf("ra%0d", index);
            4, 5:           return $sformatf("ca%0d", index - 4);
            6, 7, 8, 9:     return $sformatf("cs%0d", index - 6);
            10, 11, 12, 13: return $sformatf("csb%0d", index - 10);
            14, 15, 16, 17: return $sformatf("din%0d", index - 14);
            18:             return "acc";
            19:             return "rd";
            20:             return "wr";
            default:        return "pre_n";
        endcase
    endfunction

    logic [OUTPUTS-1:0] unknown = '0;
    logic               watching = 1'b0;
    int                 samples = 0;

    // Record every output bit that is ever unknown once watched
    task automatic sample();
        for (int i = 0; i < OUTPUTS; i++) begin
            if ($isunknown(outputs[i]) && !unknown[i]) begin
                unknown[i] = 1'b1;
                $display("tb_reset: %s unknown at %0.1f ns", output_name(i), $realtime);
            end
        end
        samples++;
    endtask

    always @(outputs) if (watching) sample();

    initial begin
        forever begin
            #0.5;
            if (watching) sample();
        end
    end

    task automatic cycle(input logic select, input logic write, input logic [5:0] address,
                         input logic [3:0] data);
        #(HALF / 2.0);
        csn = !select;
        wen = !write;
        a   = address;
        d   = data;
        #(HALF / 2.0);
        clk = 1'b1;
        #(HALF);
        clk = 1'b0;
    endtask

    // Watch from the first rising edge, once its flops have switched
    initial begin
        @(posedge clk);
        #(SETTLE);
        watching = 1'b1;
    end

    initial begin
        $display("tb_reset: deselected cycles from power-up");
        repeat (3) cycle(1'b0, 1'b0, 6'h15, 4'ha);

        $display("tb_reset: accesses");
        cycle(1'b1, 1'b1, 6'h3f, 4'hf);
        cycle(1'b0, 1'b1, 6'h00, 4'h0);
        cycle(1'b1, 1'b0, 6'h3f, 4'h0);
        cycle(1'b1, 1'b1, 6'h21, 4'h6);
        cycle(1'b1, 1'b0, 6'h21, 4'h9);
        cycle(1'b0, 1'b0, 6'h0c, 4'h3);
        #(HALF);

        $display("tb_reset: %0d samples of %0d outputs", samples, OUTPUTS);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
