// Testbench of dvt_block for RTL and routed-netlist simulation (Icarus, -gspecify).
// One stimulus for both: inputs change a quarter period after each clock edge; every output is
// sampled 0.5 ns before each clock edge and written as one line of TRACE.  dovetick/block.py
// compiles this once with the RTL and once with 6_final.v and compares the two traces.
`timescale 1ns/10ps
`ifndef TRACE
`define TRACE "trace.txt"
`endif
module tb;
    localparam real T = 10.0;          // clock period, as block/dvt_block.sdc
    localparam integer EDGES = 400;    // clock edges simulated
    reg clk = 1'b0, rst_n = 1'b0;
    reg [3:0] a = 4'd0, b = 4'd0, c = 4'd0;
    wire [4:0] sum_o;
    wire [3:0] par_o, mix_o, neg_o;
    wire [7:0] acc_o;
    wire [1:0] pos_o;
    wire pulse_o;
    integer f, i, k, seed;   // i: stimulus step, k: sample (one loop variable each)

    dvt_block dut (.clk(clk), .rst_n(rst_n), .a(a), .b(b), .c(c), .sum_o(sum_o), .par_o(par_o),
                   .mix_o(mix_o), .acc_o(acc_o), .neg_o(neg_o), .pos_o(pos_o), .pulse_o(pulse_o));

    initial begin
        f = $fopen(`TRACE, "w");
        seed = 20261216;
        $fdisplay(f, "# t sum par mix acc neg pos pulse");
        // reset over the first 2.25 periods, released away from any edge
        #(2.25 * T) rst_n = 1'b1;
    end

    // clock: first rising edge at T/2, then an edge every T/2
    always #(T / 2.0) clk = ~clk;

    // stimulus: a quarter period after every edge
    initial begin
        #(T / 4.0);
        for (i = 0; i < EDGES; i = i + 1) begin
            a = $random(seed); b = $random(seed); c = $random(seed);
            #(T / 2.0);
        end
    end

    // samples: 0.5 ns before every edge, from the fourth period on (every register written by then)
    initial begin
        #(4 * T - 0.5);
        for (k = 8; k < EDGES; k = k + 1) begin
            $fdisplay(f, "%0t %b %b %b %b %b %b %b", $time, sum_o, par_o, mix_o, acc_o, neg_o, pos_o, pulse_o);
            #(T / 2.0);
        end
        $fclose(f);
        $finish;
    end
endmodule
