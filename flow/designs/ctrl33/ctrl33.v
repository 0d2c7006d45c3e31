// ctrl33: a combinational 3.3 V control block for the hvx library.
// Opcode decoder (one-hot selects with enable), 8-bit magnitude comparator,
// parity tree over a 16-bit word, and a constant block id (needs tie cells).
module ctrl33 (
  input  [3:0]  op,
  input         en,
  input  [7:0]  a,
  input  [7:0]  b,
  input  [15:0] d,
  output [15:0] sel,
  output        gt,
  output        eq,
  output        lt,
  output        par,
  output        err,
  output [3:0]  id
);
  // Decoder: one select per opcode, only when enabled.
  assign sel = en ? (16'h0001 << op) : 16'h0000;

  // Comparator.
  assign gt = a > b;
  assign eq = a == b;
  assign lt = a < b;

  // Parity tree, and a check that flags odd parity on a selected opcode.
  assign par = ^d;
  assign err = par & en & (op[3] | (a[0] ^ b[0]));

  // Block id: constants driven by tie cells.
  assign id = 4'b1010;
endmodule
