// hand netlist: net n has three loads
module alu (CLK, A, Y);
  input CLK;
  input A;
  output [2:0] Y;
  wire n;
  inv_1 driver (.A(A), .Y(n));
  inv_1 load_0 (.A(n), .Y(Y[0]));
  inv_1 load_1 (.A(n), .Y(Y[1]));
  nand2_1 load_2 (.A(n), .B(A), .Y(Y[2]));
endmodule
