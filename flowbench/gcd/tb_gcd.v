// Testbench of ORFS's gcd for the flow benchmark: RTL and routed netlist, one stimulus (Icarus).
// Random requests (operands 1..255 so a request ends within the run) and random resp_rdy, changed a
// quarter period after each rising edge; every output sampled 1 ns before each rising edge into TRACE.
// The period is long (a functional check; timing is STA's): the kit's Verilog models carry their own
// unit delays.
`timescale 1ns/10ps
`ifndef TRACE
`define TRACE "trace.txt"
`endif
module tb;
    localparam real T = 20.0;
    localparam integer CYCLES = 1500;
    reg clk = 1'b0, reset = 1'b1, req_val = 1'b0, resp_rdy = 1'b0;
    reg [31:0] req_msg = 32'd0;
    wire req_rdy, resp_val;
    wire [15:0] resp_msg;
    integer f, i, k, seed;   // i: stimulus step, k: sample (one loop variable each)

    gcd dut (.clk(clk), .req_msg(req_msg), .req_rdy(req_rdy), .req_val(req_val), .reset(reset),
             .resp_msg(resp_msg), .resp_rdy(resp_rdy), .resp_val(resp_val));

    always #(T / 2.0) clk = ~clk;

    initial begin
        f = $fopen(`TRACE, "w");
        seed = 20261216;
        $fdisplay(f, "# t req_rdy resp_val resp_msg");
        #(T / 2.0 + T / 4.0);
        for (i = 0; i < CYCLES; i = i + 1) begin
            if (i == 3) reset = 1'b0;
            req_msg[31:16] = 1 + ($random(seed) & 8'hff);
            req_msg[15:0] = 1 + ($random(seed) & 8'hff);
            req_val = $random(seed);
            resp_rdy = $random(seed);
            #(T);
        end
    end

    initial begin
        #(T / 2.0 + 5 * T - 1.0);
        for (k = 5; k < CYCLES; k = k + 1) begin
            $fdisplay(f, "%0t %b %b %h", $time, req_rdy, resp_val, resp_msg);
            #(T);
        end
        $fclose(f);
        $finish;
    end
endmodule
