// hand netlist: CLK, SAVE and NRESTORE reach the flip-flops with nothing between, and one tiehl drives REV
module alu (CLK, SAVE, NRESTORE, SLEEP, A, R, Z, REV);
  input CLK;
  input SAVE;
  input NRESTORE;
  input SLEEP;
  input [1:0] A;
  output [1:0] R;
  output Z;
  output [3:0] REV;
  wire zero;
  rdff_1 \bit_slice[0].a_reg  (.D(A[0]), .CLK(CLK), .SAVE(SAVE), .NRESTORE(NRESTORE), .Q(R[0]));
  rdff_1 \bit_slice[1].a_reg  (.D(A[1]), .CLK(CLK), .SAVE(SAVE), .NRESTORE(NRESTORE), .Q(R[1]));
  nand2_1 _0_ (.A(R[0]), .B(R[1]), .Y(zero));
  dff_1 \Z$_DFF_P_  (.D(zero), .CLK(CLK), .Q(Z));
  tiehl _1_ (.L_HI(REV[0]), .L_LO(REV[1]));
  assign REV[2] = REV[1];
  assign REV[3] = REV[1];
endmodule
