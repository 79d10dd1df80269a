// Pipelined 8-bit ALU with retention registers on its operands, operation and result.
module alu (
    input  wire       CLK,
    input  wire       SAVE,
    input  wire       NRESTORE,
    // read only by the headers that the flow places
    input  wire       SLEEP,
    input  wire [7:0] A,
    input  wire [7:0] B,
    input  wire [2:0] OP,
    output wire [7:0] R,
    output reg        Z,
    output wire [3:0] REV
);

  wire [7:0] a_q;
  wire [7:0] b_q;
  wire [2:0] op_q;
  reg  [7:0] result;

  // RETAINED REGISTERS
  // The pending operation and its result are the state kept through sleep, so A, B and OP are
  // retained as well as R: otherwise the first edge after restore loads R from lost operands.
  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : bit_slice
      rdff_1 a_reg (.D(A[i]), .CLK(CLK), .SAVE(SAVE), .NRESTORE(NRESTORE), .Q(a_q[i]));
      rdff_1 b_reg (.D(B[i]), .CLK(CLK), .SAVE(SAVE), .NRESTORE(NRESTORE), .Q(b_q[i]));
      rdff_1 r_reg (.D(result[i]), .CLK(CLK), .SAVE(SAVE), .NRESTORE(NRESTORE), .Q(R[i]));
    end
    for (i = 0; i < 3; i = i + 1) begin : op_slice
      rdff_1 op_reg (.D(OP[i]), .CLK(CLK), .SAVE(SAVE), .NRESTORE(NRESTORE), .Q(op_q[i]));
    end
  endgenerate

  // OPERATIONS
  always @(*) begin
    case (op_q)
      3'd0: result = a_q + b_q;
      3'd1: result = a_q - b_q;
      3'd2: result = ~a_q;
      3'd3: result = ~(a_q & b_q);
      3'd4: result = ~(a_q | b_q);
      3'd5: result = a_q & b_q;
      3'd6: result = a_q | b_q;
      default: result = a_q ^ b_q;
    endcase
  end

  // ZERO FLAG
  // Z is taken from R one edge later, so its path starts at R's flip-flops. It is not retained and
  // describes the restored R from the first edge after restore.
  always @(posedge CLK) Z <= (R == 8'd0);

  // REVISION
  assign REV = 4'b0001;

endmodule
