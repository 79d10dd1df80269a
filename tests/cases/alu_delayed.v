// Behavioural ALU without cells whose outputs lag the clock by DELAY_NS.
module alu (
    input  wire       CLK,
    input  wire       SAVE,
    input  wire       NRESTORE,
    input  wire       SLEEP,
    input  wire [7:0] A,
    input  wire [7:0] B,
    input  wire [2:0] OP,
    output wire [7:0] R,
    output wire       Z,
    output wire [3:0] REV
);

  parameter real DELAY_NS = 100.0;

  reg [7:0] a_q;
  reg [7:0] b_q;
  reg [2:0] op_q;
  reg [7:0] r_q;
  reg       z_q;

  always @(posedge CLK) begin
    a_q  <= A;
    b_q  <= B;
    op_q <= OP;
    z_q  <= (r_q == 8'd0);
    case (op_q)
      3'd0: r_q <= a_q + b_q;
      3'd1: r_q <= a_q - b_q;
      3'd2: r_q <= ~a_q;
      3'd3: r_q <= ~(a_q & b_q);
      3'd4: r_q <= ~(a_q | b_q);
      3'd5: r_q <= a_q & b_q;
      3'd6: r_q <= a_q | b_q;
      default: r_q <= a_q ^ b_q;
    endcase
  end

  assign #(DELAY_NS) R = r_q;
  assign #(DELAY_NS) Z = z_q;
  assign REV = 4'b0001;

endmodule
