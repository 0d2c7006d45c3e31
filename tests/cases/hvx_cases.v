// Models of the generator cases (tests/cases/hvx_case_*.cdl), written as the library's
// lib/hvx.v models will be once the cells join the library: function, path delays (unit
// placeholders) and the timing checks the Liberty will carry. tests/test_detours.py runs them
// in Icarus beside ngspice on each case's extracted netlist.
`timescale 1ns/1ps
`celldefine

module hvx_case_einvp (Z, A, TE); output Z; input A, TE;
  notif1 (Z, A, TE);
  specify
    (A => Z) = (0.1, 0.1);
    (TE => Z) = (0.1, 0.1);
  endspecify
endmodule

// Transparent-high latch.
module hvx_case_dlhq (Q, D, GATE); output Q; input D, GATE;
  reg q, notifier;
  always @* if (GATE === 1'b1) q = D; else if (GATE !== 1'b0 && q !== D) q = 1'bx;
  always @(notifier) q = 1'bx;
  buf (Q, q);
  specify
    (D => Q) = (0.1, 0.1);
    (posedge GATE => (Q +: D)) = (0.1, 0.1);
    $setup(D, negedge GATE, 0, notifier);
    $hold(negedge GATE, D, 0, notifier);
    $width(posedge GATE, 0, 0, notifier);
  endspecify
endmodule

// Clock gate: GCLK = CLK & en, en = GATE latched while CLK = 0.
module hvx_case_icg (GCLK, CLK, GATE); output GCLK; input CLK, GATE;
  reg en, notifier;
  always @* if (CLK === 1'b0) en = GATE; else if (CLK !== 1'b1 && en !== GATE) en = 1'bx;
  always @(notifier) en = 1'bx;
  and (GCLK, CLK, en);
  specify
    (CLK => GCLK) = (0.1, 0.1);
    $setup(GATE, posedge CLK, 0, notifier);
    $hold(posedge CLK, GATE, 0, notifier);
  endspecify
endmodule

// Rising-edge D flip-flop, active-low asynchronous reset.
module hvx_case_dfrbp (Q, Q_N, CLK, D, RESET_B); output Q, Q_N; input CLK, D, RESET_B;
  reg q, notifier;
  always @(posedge CLK or negedge RESET_B)
    if (RESET_B === 1'b0) q <= 1'b0; else if (RESET_B === 1'b1) q <= D; else q <= 1'bx;
  always @(notifier) q <= 1'bx;
  buf (Q, q);
  not (Q_N, q);
  specify
    (posedge CLK => (Q +: D)) = (0.1, 0.1);
    (posedge CLK => (Q_N -: D)) = (0.1, 0.1);
    (RESET_B => Q) = (0.1, 0.1);
    (RESET_B => Q_N) = (0.1, 0.1);
    $setup(D, posedge CLK &&& RESET_B, 0, notifier);
    $hold(posedge CLK, D &&& RESET_B, 0, notifier);
    $recovery(posedge RESET_B, posedge CLK, 0, notifier);
    $removal(posedge RESET_B, posedge CLK, 0, notifier);
    $width(posedge CLK, 0, 0, notifier);
    $width(negedge CLK, 0, 0, notifier);
    $width(negedge RESET_B, 0, 0, notifier);
  endspecify
endmodule

`endcelldefine
