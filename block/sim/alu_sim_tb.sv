`timescale 1ns / 1ps

module alu_sim_tb;
  import alu_reference::*;

  localparam int CYCLES = 26;

  `include "alu_dut.svh"

  state_t  model;
  int      period_ns;
  realtime half;
  realtime edge_at;
  realtime changed_at;
  realtime slowest;
  int      cycle;
  int      r_checks;
  int      z_checks;

  // OUTPUT TIMING
  always @(R or Z) changed_at = $realtime;

  task automatic fail(input string what);
    $display("SIM FAIL cycle %0d: %s; R %h expected %h, Z %b expected %b, REV %b", cycle, what, R,
             model.r, Z, model.z, REV);
    $fatal(1, "SIM FAIL");
  endtask

  // CLOCK PERIOD
  // Inputs change at the falling edge. Outputs are compared 1 ns before the next rising edge, where
  // the flip-flops take them, and their last change since the edge gives the slowest output.
  task automatic check();
    if (REV !== 4'b0001) fail("REV is not 0001");
    if (model.r_valid) begin
      if (R !== model.r) fail("R differs");
      r_checks++;
    end
    if (model.z_valid) begin
      if (Z !== model.z) fail("Z differs");
      z_checks++;
    end
    if (changed_at > edge_at && changed_at - edge_at > slowest) slowest = changed_at - edge_at;
  endtask

  task automatic step(input logic [7:0] a, input logic [7:0] b, input logic [2:0] op);
    A  = a;
    B  = b;
    OP = op;
    #(half - 1.0);
    check();
    #(1.0);
    CLK     = 1'b1;
    edge_at = $realtime;
    model   = clock(model, a, b, op);
    cycle++;
    #(half);
    CLK = 1'b0;
  endtask

  initial begin
    CLK = 1'b0;
    SAVE = 1'b0;
    NRESTORE = 1'b1;
    SLEEP = 1'b0;
    model = unknown();
    cycle = 0;
    r_checks = 0;
    z_checks = 0;
    slowest = 0.0;
    changed_at = 0.0;
    edge_at = 0.0;
    if (!$value$plusargs("period_ns=%d", period_ns)) period_ns = 31250;
    half = period_ns / 2.0;

    // A = 0x80, B = 0x7F, OP counting up
    for (int i = 0; i < CYCLES; i++) step(8'h80, 8'h7F, 3'(i));
    #(half - 1.0);
    check();

    if (r_checks != CYCLES - 1 || z_checks != CYCLES - 2)
      fail($sformatf("only %0d R and %0d Z checks", r_checks, z_checks));
    // Outputs that change at the edge itself mean that the cells' delays are off.
    if (slowest <= 0.0) fail("no output changed after a clock edge");
    $display("SIM %0d cycles at %0d ns, %0d R and %0d Z checks, slowest output %0.3f ns after the edge",
             cycle, period_ns, r_checks, z_checks, slowest);
    $display("SIM PASS");
    $finish(0);
  end

endmodule
