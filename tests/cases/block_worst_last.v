// hand netlist: net alpha, first in the file and by name, has two loads and net beta five
module alu (A, B, Y);
  input A;
  input B;
  output [6:0] Y;
  wire alpha;
  wire beta;
  inv_1 drive_alpha (.A(A), .Y(alpha));
  inv_1 alpha_0 (.A(alpha), .Y(Y[0]));
  inv_1 alpha_1 (.A(alpha), .Y(Y[1]));
  inv_1 drive_beta (.A(B), .Y(beta));
  inv_1 beta_0 (.A(beta), .Y(Y[2]));
  inv_1 beta_1 (.A(beta), .Y(Y[3]));
  inv_1 beta_2 (.A(beta), .Y(Y[4]));
  inv_1 beta_3 (.A(beta), .Y(Y[5]));
  inv_1 beta_4 (.A(beta), .Y(Y[6]));
endmodule
