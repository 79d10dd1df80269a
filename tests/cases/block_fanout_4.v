// hand netlist: net n has four loads, the fourth a flip-flop
module alu (CLK, A, Y, Q);
  input CLK;
  input A;
  output [2:0] Y;
  output Q;
  wire n;
  inv_1 driver (.A(A), .Y(n));
  inv_1 load_0 (.A(n), .Y(Y[0]));
  inv_1 load_1 (.A(n), .Y(Y[1]));
  nand2_1 load_2 (.A(n), .B(A), .Y(Y[2]));
  dff_1 load_3 (.D(n), .CLK(CLK), .Q(Q));
endmodule
