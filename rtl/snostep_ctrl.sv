module snostep_ctrl (
  input  logic [5:0] att,
  input  logic       dir,
  input  logic       en,
  output logic       a0,
  output logic       a1,
  output logic       a2,
  output logic       a3,
  output logic       a3b,
  output logic       a4,
  output logic       a4b,
  output logic       a5,
  output logic       a5b,
  output logic       ai,
  output logic       aib,
  output logic       bo,
  output logic       bob,
  output logic       bi,
  output logic       bib,
  output logic       ao,
  output logic       aob
);

  logic [5:0] pad;
  logic       forward;
  logic       reverse;

  // disabled: every pad attenuates and every arm is open
  assign pad     = att | {6{~en}};
  assign forward = en & ~dir;
  assign reverse = en & dir;

  // t pads, shunt switches only
  assign a0 = pad[0];
  assign a1 = pad[1];
  assign a2 = pad[2];

  // pi pads, shunt legs and bypass
  assign a3  = pad[3];
  assign a3b = ~pad[3];
  assign a4  = pad[4];
  assign a4b = ~pad[4];
  assign a5  = pad[5];
  assign a5b = ~pad[5];

  // bridge arms, series and shunt
  assign ai  = forward;
  assign aib = ~forward;
  assign bo  = forward;
  assign bob = ~forward;
  assign bi  = reverse;
  assign bib = ~reverse;
  assign ao  = reverse;
  assign aob = ~reverse;

endmodule
