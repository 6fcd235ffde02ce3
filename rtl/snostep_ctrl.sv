module snostep_ctrl (
  input  logic [5:0] att,
  input  logic       dir,
  input  logic       en,
  output logic       a0_n,
  output logic       a1_n,
  output logic       a2_n,
  output logic       a3_n,
  output logic       a3b_n,
  output logic       a4_n,
  output logic       a4b_n,
  output logic       a5_n,
  output logic       a5b_n,
  output logic       fwd_n,
  output logic       fwdb_n,
  output logic       rev_n,
  output logic       revb_n
);

  logic [5:0] pad;
  logic       forward;
  logic       reverse;

  // disabled: every pad attenuates and every arm is open
  assign pad     = att | {6{~en}};
  assign forward = en & ~dir;
  assign reverse = en & dir;

  // Every output is the complement of its gate line, because the driver onto vsw inverts it.

  // t pads, shunt switches only
  assign a0_n = ~pad[0];
  assign a1_n = ~pad[1];
  assign a2_n = ~pad[2];

  // pi pads, shunt legs and bypass
  assign a3_n  = ~pad[3];
  assign a3b_n = pad[3];
  assign a4_n  = ~pad[4];
  assign a4b_n = pad[4];
  assign a5_n  = ~pad[5];
  assign a5b_n = pad[5];

  // bridge arms, series and shunt: fwd for ai and bo, rev for bi and ao
  assign fwd_n  = ~forward;
  assign fwdb_n = forward;
  assign rev_n  = ~reverse;
  assign revb_n = reverse;

endmodule
