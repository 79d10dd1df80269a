// Structural ALU on our cells with one retained flip-flop and one plain one.
module alu (CLK,
    NRESTORE,
    SAVE,
    SLEEP,
    Z,
    A,
    B,
    OP,
    R,
    REV);
 input CLK;
 input NRESTORE;
 input SAVE;
 input SLEEP;
 output Z;
 input [7:0] A;
 input [7:0] B;
 input [2:0] OP;
 output [7:0] R;
 output [3:0] REV;

 rdff_1 r_reg (.D(A[0]),
    .CLK(CLK),
    .SAVE(SAVE),
    .NRESTORE(NRESTORE),
    .Q(R[0]));
 dff_1 z_reg (.D(B[0]),
    .CLK(CLK),
    .Q(Z));
 tiehl rev (.L_HI(REV[0]),
    .L_LO(REV[1]));
 assign R[7:1] = A[7:1];
 assign REV[2] = REV[1];
 assign REV[3] = REV[1];
endmodule
