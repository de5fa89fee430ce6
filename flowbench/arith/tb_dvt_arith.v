// Testbench of dvt_arith for the flow benchmark: RTL and routed netlist, one stimulus (Icarus).
// Random operands a quarter period after each rising edge; every output sampled 1 ns before each
// rising edge into TRACE.  A long period: a functional check (timing is STA's).
`timescale 1ns/10ps
`ifndef TRACE
`define TRACE "trace.txt"
`endif
module tb;
    localparam real T = 20.0;
    localparam integer CYCLES = 600;
    reg clk = 1'b0, rst_n = 1'b0;
    reg [15:0] a = 16'd0, b = 16'd0, c = 16'd0, d = 16'd0;
    wire [17:0] sum3;
    wire [15:0] acc, mix;
    wire par, cmp;
    integer f, i, k, seed;   // i: stimulus step, k: sample (one loop variable each)

    dvt_arith dut (.clk(clk), .rst_n(rst_n), .a_i(a), .b_i(b), .c_i(c), .d_i(d),
                   .sum3_o(sum3), .acc_o(acc), .mix_o(mix), .par_o(par), .cmp_o(cmp));

    always #(T / 2.0) clk = ~clk;

    initial begin
        f = $fopen(`TRACE, "w");
        seed = 20261216;
        $fdisplay(f, "# t sum3 acc mix par cmp");
        #(2.25 * T) rst_n = 1'b1;
    end

    initial begin
        #(T / 2.0 + T / 4.0);
        for (i = 0; i < CYCLES; i = i + 1) begin
            a = $random(seed); b = $random(seed); c = $random(seed); d = $random(seed);
            #(T);
        end
    end

    initial begin
        #(T / 2.0 + 4 * T - 1.0);
        for (k = 4; k < CYCLES; k = k + 1) begin
            $fdisplay(f, "%0t %h %h %h %b %b", $time, sum3, acc, mix, par, cmp);
            #(T);
        end
        $fclose(f);
        $finish;
    end
endmodule
