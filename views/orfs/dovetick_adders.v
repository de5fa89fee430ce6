// Yosys techmap of the adders ORFS's synthesis extracts (extract_fa) onto the Dovetick adder cells.
// Named by ADDER_MAP_FILE in views/orfs/dovetick.mk.
// $fa: Y = A ^ B ^ C (sum), X = majority(A, B, C) (carry).
// Full adders become dvt_fa_1: less area than the kit cells ABC would use (45.36 against 52.62 um2)
// and no slower on its carry and sum (docs/datasheets.md).  An input tied to 0 makes a half adder,
// which goes back to plain logic for ABC: dvt_ha_1 would be smaller than sg13g2_xor2_1 +
// sg13g2_and2_1 and no slower, but ORFS's router finds no access point on its pin A (reports/open.md).
(* techmap_celltype = "$fa" *)
module dvt_techmap_fa (A, B, C, X, Y);
  parameter WIDTH = 1;
  (* force_downto *) input  [WIDTH-1:0] A, B, C;
  (* force_downto *) output [WIDTH-1:0] X, Y;
  parameter _TECHMAP_CONSTVAL_A_ = WIDTH'bx;
  parameter _TECHMAP_CONSTVAL_B_ = WIDTH'bx;
  parameter _TECHMAP_CONSTVAL_C_ = WIDTH'bx;

  genvar i;
  generate for (i = 0; i < WIDTH; i = i + 1) begin : bit
    if (_TECHMAP_CONSTVAL_A_[i] === 1'b0 || _TECHMAP_CONSTVAL_B_[i] === 1'b0 ||
        _TECHMAP_CONSTVAL_C_[i] === 1'b0) begin : half
      // one input is 0: the adder's own logic, which constant folding reduces to XOR and AND
      assign Y[i] = A[i] ^ B[i] ^ C[i];
      assign X[i] = (A[i] & B[i]) | (A[i] & C[i]) | (B[i] & C[i]);
    end else begin : full
      dvt_fa_1 fa (.A(A[i]), .B(B[i]), .CI(C[i]), .S(Y[i]), .CO(X[i]));
    end
  end endgenerate
endmodule
