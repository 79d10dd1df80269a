logic       CLK;
logic       SAVE;
logic       NRESTORE;
logic       SLEEP;
logic [7:0] A;
logic [7:0] B;
logic [2:0] OP;
wire  [7:0] R;
wire        Z;
wire  [3:0] REV;

alu dut (
  .CLK(CLK),
  .SAVE(SAVE),
  .NRESTORE(NRESTORE),
  .SLEEP(SLEEP),
  .A(A),
  .B(B),
  .OP(OP),
  .R(R),
  .Z(Z),
  .REV(REV)
);
