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
  output logic       ai_n,
  output logic       aib_n,
  output logic       bo_n,
  output logic       bob_n,
  output logic       bi_n,
  output logic       bib_n,
  output logic       ao_n,
  output logic       aob_n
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

  // bridge arms, series and shunt
  assign ai_n  = ~forward;
  assign aib_n = forward;
  assign bo_n  = ~forward;
  assign bob_n = forward;
  assign bi_n  = ~reverse;
  assign bib_n = reverse;
  assign ao_n  = ~reverse;
  assign aob_n = reverse;

endmodule
