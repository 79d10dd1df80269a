`timescale 1ns / 1ps

module alu_tb;
  import alu_reference::*;

  localparam int WATCHDOG_PERIODS = 5000;
  localparam int RANDOM_CYCLES = 600;
  localparam int RETENTION_ROUNDS = 8;

  `include "alu_dut.svh"

  state_t  model;
  int      period_ns;
  realtime half;
  int      cycle;
  int      r_checks;
  int      z_checks;
  string   test;

  // CHECKS
  task automatic fail(input string what);
    $display("BENCH FAIL %s cycle %0d: %s; R %h expected %h (valid %b), Z %b expected %b (valid %b), REV %b",
             test, cycle, what, R, model.r, model.r_valid, Z, model.z, model.z_valid, REV);
    $fatal(1, "BENCH FAIL");
  endtask

  task automatic check(input string where);
    if (REV !== 4'b0001) fail({where, ": REV is not 0001"});
    if (model.r_valid) begin
      if (R !== model.r) fail({where, ": R differs"});
      r_checks++;
    end
    if (model.z_valid) begin
      if (Z !== model.z) fail({where, ": Z differs"});
      z_checks++;
    end
  endtask

  // CLOCK PERIOD
  // Inputs change at the falling edge, half a period from the rising edge that takes them, and
  // outputs are compared there too.
  task automatic step(input logic [7:0] a, input logic [7:0] b, input logic [2:0] op);
    A  = a;
    B  = b;
    OP = op;
    #(half);
    CLK   = 1'b1;
    model = clock(model, a, b, op);
    cycle++;
    #(half);
    CLK = 1'b0;
    check("step");
  endtask

  task automatic random_step();
    logic [7:0] a;
    logic [7:0] b;
    a = 8'($urandom);
    case ($urandom % 8)
      0: a = 8'h00;
      1: a = 8'hFF;
      default: ;
    endcase
    case ($urandom % 8)
      0, 1: b = a;
      2: b = ~a;
      3: b = 8'h00;
      4: b = 8'hFF;
      default: b = 8'($urandom);
    endcase
    step(a, b, 3'($urandom));
  endtask

  // RETENTION PULSES
  // The clock stays low, as in the retention sequence of the architecture.
  task automatic pulse_save();
    SAVE = 1'b1;
    #(half);
    check("save high");
    SAVE  = 1'b0;
    model = save(model);
    #(half);
    check("after save");
  endtask

  task automatic pulse_restore();
    NRESTORE = 1'b0;
    model    = restore(model);
    #(half);
    check("restore low");
    NRESTORE = 1'b1;
    #(half);
    check("after restore");
  endtask

  // RUNS
  task automatic run_thesis();
    for (int i = 0; i < 26; i++) step(8'h80, 8'h7F, 3'(i));
  endtask

  task automatic run_edges();
    // add: carries into every bit, overflow, zero
    for (int k = 1; k <= 8; k++) step(8'((1 << k) - 1), 8'h01, 3'd0);
    step(8'h7F, 8'h01, 3'd0);
    step(8'h80, 8'h80, 3'd0);
    step(8'h01, 8'hFE, 3'd0);
    step(8'h00, 8'h00, 3'd0);
    step(8'h55, 8'hAA, 3'd0);
    // sub: borrows from every bit, zero
    for (int k = 0; k < 8; k++) step(8'(1 << k), 8'h01, 3'd1);
    step(8'h00, 8'h01, 3'd1);
    step(8'h5A, 8'h5A, 3'd1);
    step(8'h80, 8'h01, 3'd1);
    step(8'hFF, 8'hFF, 3'd1);
    step(8'h01, 8'h02, 3'd1);
    // not
    step(8'hFF, 8'h00, 3'd2);
    step(8'h00, 8'hFF, 3'd2);
    step(8'hFF, 8'hFF, 3'd2);
    step(8'h55, 8'h00, 3'd2);
    // nand
    step(8'hFF, 8'hFF, 3'd3);
    step(8'h00, 8'hFF, 3'd3);
    step(8'hFF, 8'hFF, 3'd3);
    step(8'hF0, 8'h0F, 3'd3);
    // nor
    step(8'hFF, 8'h00, 3'd4);
    step(8'h00, 8'h00, 3'd4);
    step(8'h00, 8'hFF, 3'd4);
    step(8'hA5, 8'h5A, 3'd4);
    // and
    step(8'hAA, 8'h55, 3'd5);
    step(8'hFF, 8'hFF, 3'd5);
    step(8'h0F, 8'hF0, 3'd5);
    step(8'hC3, 8'hFF, 3'd5);
    // or
    step(8'h00, 8'h00, 3'd6);
    step(8'hAA, 8'h55, 3'd6);
    step(8'h00, 8'h00, 3'd6);
    step(8'h00, 8'h3C, 3'd6);
    // xor
    step(8'hAA, 8'hAA, 3'd7);
    step(8'hAA, 8'h55, 3'd7);
    step(8'h3C, 8'h3C, 3'd7);
    step(8'h0F, 8'h3C, 3'd7);
    step(8'h00, 8'h00, 3'd7);
    step(8'h00, 8'h00, 3'd7);
  endtask

  task automatic run_random();
    repeat (RANDOM_CYCLES) random_step();
  endtask

  // A round takes a1, b1, op1 into the operand registers with r0 in R and stops the clock. It saves
  // (a control round does not), clocks the complement of a1, b1, op1 in twice, restores and clocks
  // on. r0 is NOT of a0, with a0 chosen so that the second complement edge loads ~r0, so that each
  // rdff_1 holds the complement of its balloon at restore. Values are drawn again until both R at
  // restore and R after the first edge differ from what the complement registers or, in a control
  // round, a save would have given.
  task automatic retention_round(input bit with_save);
    logic [7:0] a1, b1, a0, b0, r0, r1, restored, first;
    logic [2:0] op1;
    int draws;
    draws = 0;
    do begin
      a1 = 8'($urandom);
      b1 = 8'($urandom);
      op1 = 3'($urandom);
      a0 = result(~op1, ~a1, ~b1);
      r0 = ~a0;
      r1 = result(op1, a1, b1);
      restored = with_save ? r0 : model.saved_r;
      first = with_save ? r1 : result(model.saved_op, model.saved_a, model.saved_b);
      draws++;
      if (draws > 1000) fail("no retention values found");
    end while (restored == ~r0 || first == ~r0 || (!with_save && (restored == r0 || first == r1)));
    b0 = 8'($urandom);

    repeat (2) random_step();
    step(a0, b0, 3'd2);
    step(a1, b1, op1);
    if (with_save) pulse_save();
    step(~a1, ~b1, ~op1);
    step(~a1, ~b1, ~op1);
    if (with_save && (model.a !== ~model.saved_a || model.b !== ~model.saved_b ||
                      model.op !== ~model.saved_op || model.r !== ~model.saved_r))
      fail("a retained register is not the complement of its balloon before restore");
    pulse_restore();
    repeat (3) random_step();
  endtask

  task automatic run_retention();
    for (int round = 0; round < RETENTION_ROUNDS; round++)
      retention_round(round % 3 != 2);
  endtask

  // WATCHDOG
  task automatic watchdog();
    repeat (WATCHDOG_PERIODS) #(2 * half);
    $display("BENCH FAIL %s: watchdog after %0d clock periods", test, WATCHDOG_PERIODS);
    $fatal(1, "BENCH FAIL");
  endtask

  initial begin
    int seed;
    CLK = 1'b0;
    SAVE = 1'b0;
    NRESTORE = 1'b1;
    SLEEP = 1'b0;
    A = 8'h00;
    B = 8'h00;
    OP = 3'd0;
    model = unknown();
    cycle = 0;
    r_checks = 0;
    z_checks = 0;
    if (!$value$plusargs("period_ns=%d", period_ns)) period_ns = 31250;
    if (!$value$plusargs("test=%s", test)) test = "thesis";
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    void'($urandom(seed));
    half = period_ns / 2.0;
    fork
      watchdog();
    join_none

    case (test)
      "thesis": run_thesis();
      "edges": run_edges();
      "random": run_random();
      "retention": run_retention();
      default: fail("unknown test");
    endcase

    // A run whose checks never started has compared nothing.
    if (r_checks < cycle - 2 || z_checks < cycle - 3 || cycle < 20)
      fail($sformatf("only %0d R and %0d Z checks in %0d cycles", r_checks, z_checks, cycle));
    $display("%s: %0d cycles, %0d R and %0d Z checks, period %0d ns", test, cycle, r_checks,
             z_checks, period_ns);
    $display("FIGURE cycles %0d", cycle);
    $display("BENCH PASS");
    $finish;
  end

endmodule
