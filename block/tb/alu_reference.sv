package alu_reference;

  // The retained registers, their balloons and Z, each with a flag telling whether its value
  // follows from applied inputs. The block has no reset, so every flag starts false.
  typedef struct packed {
    logic [7:0] a;
    logic [7:0] b;
    logic [2:0] op;
    logic [7:0] r;
    logic       z;
    logic       operands_valid;
    logic       r_valid;
    logic       z_valid;
    logic [7:0] saved_a;
    logic [7:0] saved_b;
    logic [2:0] saved_op;
    logic [7:0] saved_r;
    logic       saved_operands_valid;
    logic       saved_r_valid;
  } state_t;

  function automatic logic [7:0] result(input logic [2:0] op, input logic [7:0] a,
                                        input logic [7:0] b);
    case (op)
      3'd0: result = a + b;
      3'd1: result = a - b;
      3'd2: result = ~a;
      3'd3: result = ~(a & b);
      3'd4: result = ~(a | b);
      3'd5: result = a & b;
      3'd6: result = a | b;
      default: result = a ^ b;
    endcase
  endfunction

  function automatic state_t unknown();
    state_t s;
    s = '0;
    return s;
  endfunction

  // RISING EDGE
  function automatic state_t clock(input state_t s, input logic [7:0] a, input logic [7:0] b,
                                   input logic [2:0] op);
    state_t n;
    n = s;
    n.z = (s.r == 8'd0);
    n.z_valid = s.r_valid;
    n.r = result(s.op, s.a, s.b);
    n.r_valid = s.operands_valid;
    n.a = a;
    n.b = b;
    n.op = op;
    n.operands_valid = 1'b1;
    return n;
  endfunction

  // SAVE PULSE
  function automatic state_t save(input state_t s);
    state_t n;
    n = s;
    n.saved_a = s.a;
    n.saved_b = s.b;
    n.saved_op = s.op;
    n.saved_r = s.r;
    n.saved_operands_valid = s.operands_valid;
    n.saved_r_valid = s.r_valid;
    return n;
  endfunction

  // RESTORE PULSE
  // Z is not retained. In the RTL it keeps its value, on silicon it returns from sleep at random,
  // so it is not judged until the first edge after restore.
  function automatic state_t restore(input state_t s);
    state_t n;
    n = s;
    n.a = s.saved_a;
    n.b = s.saved_b;
    n.op = s.saved_op;
    n.r = s.saved_r;
    n.operands_valid = s.saved_operands_valid;
    n.r_valid = s.saved_r_valid;
    n.z_valid = 1'b0;
    return n;
  endfunction

endpackage
