// A small arithmetic block for the flow benchmark (dovetick/flowbench.py): adders, XORs and parity,
// the logic the Dovetick adder and XOR cells are for.  Every input and output is registered.
//   sum3  = a + b + c           three-operand add (carry-save: Yosys extracts full adders)
//   acc   = acc + (a ^ b)       accumulator (a carry chain fed by XORs)
//   mix   = a ^ b ^ c ^ (d>>1)  bitwise XOR network
//   par   = ^{a, b, c, d}       parity tree of 64 bits
//   cmp   = (a + d) > (b + c)   compare of two sums
module dvt_arith (
  input  wire        clk,
  input  wire        rst_n,
  input  wire [15:0] a_i, b_i, c_i, d_i,
  output reg  [17:0] sum3_o,
  output reg  [15:0] acc_o,
  output reg  [15:0] mix_o,
  output reg         par_o,
  output reg         cmp_o
);
  reg [15:0] a, b, c, d;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      a <= 16'd0; b <= 16'd0; c <= 16'd0; d <= 16'd0;
      sum3_o <= 18'd0; acc_o <= 16'd0; mix_o <= 16'd0; par_o <= 1'b0; cmp_o <= 1'b0;
    end else begin
      a <= a_i; b <= b_i; c <= c_i; d <= d_i;
      sum3_o <= a + b + c;
      acc_o  <= acc_o + (a ^ b);
      mix_o  <= a ^ b ^ c ^ (d >> 1);
      par_o  <= ^{a, b, c, d};
      cmp_o  <= ({1'b0, a} + {1'b0, d}) > ({1'b0, b} + {1'b0, c});
    end
endmodule
