// A plain register under rdff_1's name, for the synthesis on the kit's cells.
module rdff_1 (
    input  wire D,
    input  wire CLK,
    input  wire SAVE,
    input  wire NRESTORE,
    output reg  Q
);

  always @(posedge CLK) Q <= D;

endmodule
