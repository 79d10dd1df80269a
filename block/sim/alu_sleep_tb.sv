`timescale 1ns / 1ps

module alu_sleep_tb;
  import alu_reference::*;

  localparam int ROUNDS = 24;
  localparam int WARM_UP = 3;

  `include "alu_dut.svh"

  // FLIP-FLOPS OF THE NETLIST
  // block/sim/icarus.py writes this file from the netlist: FLOPS, RETAINED, flop_name, flop_retained,
  // the arrays lost and held, and the tasks name_flops, deposit and read_flops.
  `include "alu_sleep_flops.svh"

  state_t     model;
  int         period_ns;
  realtime    half;
  int         cycle;
  int         round;
  int         r_checks;
  int         z_checks;
  int         first_edges;
  int         restored_flops;
  int         controls;
  logic [7:0] seen_r;
  logic       saved       [FLOPS];
  bit         saved_known [FLOPS];
  bit         saved_zero  [FLOPS];
  bit         saved_one   [FLOPS];
  bit         lost_zero   [FLOPS];
  bit         lost_one    [FLOPS];
  bit         flipped     [FLOPS];

  task automatic fail(input string what);
    string at;
    at = "before the rounds";
    if (round >= 0) at = $sformatf("round %0d", round);
    if (round >= ROUNDS) at = "after the rounds";
    $display("SIM FAIL %s cycle %0d: %s; R %h expected %h, Z %b expected %b, REV %b", at, cycle, what, R,
             model.r, Z, model.z, REV);
    $fatal(1, "SIM FAIL");
  endtask

  // OUTPUT CHECK
  task automatic check(input string where);
    seen_r = R;
    if (REV !== 4'b0001) fail({where, ": REV is not 0001"});
    if (model.r_valid) begin
      if (R !== model.r) fail({where, ": R differs"});
      r_checks++;
    end
    if (model.z_valid) begin
      if (Z !== model.z) fail({where, ": Z differs"});
      z_checks++;
    end
    if (where == "first edge" && model.r_valid && model.z_valid) first_edges++;
  endtask

  // CLOCK PERIOD
  // Inputs change at the falling edge and outputs are compared 1 ns before the next rising edge.
  task automatic step(input logic [7:0] a, input logic [7:0] b, input logic [2:0] op,
                      input string where = "step");
    A  = a;
    B  = b;
    OP = op;
    #(half - 1.0);
    check(where);
    #(1.0);
    CLK   = 1'b1;
    model = clock(model, a, b, op);
    cycle++;
    #(half);
    CLK = 1'b0;
  endtask

  function automatic logic [7:0] operand();
    case ($urandom % 8)
      0: return 8'h00;
      1: return 8'hFF;
      default: return 8'($urandom);
    endcase
  endfunction

  task automatic random_step(input string where = "step");
    logic [7:0] a;
    a = operand();
    step(a, ($urandom % 4 == 0) ? a : operand(), 3'($urandom), where);
  endtask

  // STATE OF THE FLIP-FLOPS
  task automatic lose_state();
    for (int k = 0; k < FLOPS; k++) begin
      lost[k] = 1'($urandom);
      if (lost[k]) lost_one[k] = 1'b1;
      else lost_zero[k] = 1'b1;
      if (flop_retained[k] && saved_known[k] && lost[k] !== saved[k]) flipped[k] = 1'b1;
    end
    deposit();
  endtask

  task automatic expect_lost(input string where);
    read_flops();
    for (int k = 0; k < FLOPS; k++)
      if (held[k] !== lost[k])
        fail($sformatf("%s: %s holds %b, not the %b put into it in sleep", where, flop_name[k], held[k],
                       lost[k]));
  endtask

  task automatic note_saved();
    read_flops();
    for (int k = 0; k < FLOPS; k++)
      if (flop_retained[k]) begin
        saved[k] = held[k];
        saved_known[k] = 1'b1;
        if (held[k] === 1'b1) saved_one[k] = 1'b1;
        if (held[k] === 1'b0) saved_zero[k] = 1'b1;
      end
  endtask

  task automatic expect_restored();
    read_flops();
    for (int k = 0; k < FLOPS; k++)
      if (flop_retained[k]) begin
        if (held[k] !== saved[k])
          fail($sformatf("after restore: %s holds %b, its balloon %b", flop_name[k], held[k], saved[k]));
        restored_flops++;
      end
  endtask

  // SLEEP ROUND
  // The round loads a1, b1 and op1 into the operand registers with r0 in R, stops the clock, saves
  // (a control round does not), sleeps with every flip-flop state lost, wakes, restores and clocks on.
  // A control round expects the balloons of the last save. Its values are drawn until those balloons
  // give an R at restore other than r0 and an R at the first edge other than the result of a1, b1 and
  // op1.
  task automatic sleep_round(input bit with_save);
    logic [7:0] a1, b1, r0, r1, after_restore, after_edge;
    logic [2:0] op1;
    string kind;
    int draws;
    kind = with_save ? "save" : "control";
    draws = 0;
    do begin
      a1 = operand();
      b1 = ($urandom % 4 == 0) ? a1 : operand();
      op1 = 3'($urandom);
      r0 = ($urandom % 4 == 0) ? 8'h00 : 8'($urandom);
      r1 = result(op1, a1, b1);
      draws++;
      if (draws > 1000) fail("no control values found");
    end while (!with_save && (model.saved_r == r0 ||
                              result(model.saved_op, model.saved_a, model.saved_b) == r1));

    random_step();
    step(~r0, 8'($urandom), 3'd2);
    step(a1, b1, op1);

    // STOP THE CLOCK AND SAVE
    #(half);
    check("clock stopped");
    if (with_save) begin
      SAVE = 1'b1;
      #(half);
      check("save high");
      SAVE  = 1'b0;
      model = save(model);
      #(half);
      check("after save");
      note_saved();
    end else begin
      #(2 * half);
      check("no save");
      controls++;
    end

    // SLEEP
    // The always-on logic outside the domain may drive anything onto the inputs.
    SLEEP = 1'b1;
    A = 8'($urandom);
    B = 8'($urandom);
    OP = 3'($urandom);
    #(half);
    lose_state();
    #(half);
    expect_lost("in sleep");

    // WAKE AND RESTORE
    SLEEP = 1'b0;
    #(half);
    expect_lost("after wake");
    NRESTORE = 1'b0;
    model = restore(model);
    #(half);
    check("restore low");
    NRESTORE = 1'b1;
    #(half);
    check("after restore");
    expect_restored();
    after_restore = R;

    // FIRST EDGES
    random_step("before the first edge");
    random_step("first edge");
    after_edge = seen_r;
    random_step("second edge");
    random_step();
    $display("SIM round %0d %s: operands %h %h %0d, R %h before sleep, %h after restore, %h after the %s",
             round, kind, a1, b1, op1, r0, after_restore, after_edge, "first edge");
  endtask

  // COVERAGE
  task automatic check_coverage();
    for (int k = 0; k < FLOPS; k++) begin
      if (!lost_zero[k] || !lost_one[k]) fail({flop_name[k], " did not lose both values in sleep"});
      if (flop_retained[k]) begin
        if (!saved_zero[k] || !saved_one[k]) fail({flop_name[k], " did not save both values"});
        if (!flipped[k]) fail({flop_name[k], " never lost a value other than its balloon's"});
      end
    end
  endtask

  initial begin
    int seed;
    int state;
    CLK = 1'b0;
    SAVE = 1'b0;
    NRESTORE = 1'b1;
    SLEEP = 1'b0;
    A = 8'h00;
    B = 8'h00;
    OP = 3'd0;
    model = unknown();
    cycle = 0;
    round = -1;
    r_checks = 0;
    z_checks = 0;
    first_edges = 0;
    restored_flops = 0;
    controls = 0;
    if (!$value$plusargs("period_ns=%d", period_ns)) period_ns = 31250;
    if (!$value$plusargs("seed=%d", seed)) fail("no +seed");
    state = seed;
    void'($urandom(state));
    half = period_ns / 2.0;
    name_flops();
    if (FLOPS < 1 || RETAINED < 1) fail("no flip-flop to lose in sleep");
    for (int k = 0; k < FLOPS; k++) begin
      saved_known[k] = 1'b0;
      saved_zero[k] = 1'b0;
      saved_one[k] = 1'b0;
      lost_zero[k] = 1'b0;
      lost_one[k] = 1'b0;
      flipped[k] = 1'b0;
    end

    repeat (WARM_UP) random_step();
    for (round = 0; round < ROUNDS; round++) sleep_round(round % 3 != 2);
    #(half - 1.0);
    check("end");
    check_coverage();

    if (first_edges != ROUNDS || restored_flops != ROUNDS * RETAINED || controls != ROUNDS / 3)
      fail($sformatf("only %0d first edges, %0d restored flip-flops and %0d controls", first_edges,
                     restored_flops, controls));
    $display("SIM seed %0d: %0d rounds, %0d of them controls, %0d flip-flops lost in each (%0d rdff_1), %s",
             seed, ROUNDS, controls, FLOPS, RETAINED,
             $sformatf("%0d R and %0d Z checks in %0d cycles", r_checks, z_checks, cycle));
    $display("SIM PASS");
    $finish(0);
  end

endmodule
