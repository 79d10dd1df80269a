// hand netlist, cut short inside an instance
module alu (A, Y);
  input A;
  output Y;
  inv_1 driver (.A(A),
