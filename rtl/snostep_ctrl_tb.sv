`timescale 1ns / 1ps

module snostep_ctrl_tb;

  logic [5:0] att;
  logic       dir;
  logic       en;
  logic a0_n, a1_n, a2_n, a3_n, a3b_n, a4_n, a4b_n, a5_n, a5b_n;
  logic fwd_n, fwdb_n, rev_n, revb_n;
  logic [12:0] observed;

  int checks = 0;
  int failures = 0;

  snostep_ctrl dut (.*);

  // gate lines, each the complement of its output
  assign observed = ~{a0_n, a1_n, a2_n, a3_n, a3b_n, a4_n, a4b_n, a5_n, a5b_n, fwd_n, fwdb_n, rev_n, revb_n};

  // reference model, in the order of observed
  function automatic logic [12:0] model(logic [5:0] code, logic direction, logic enable);
    logic [5:0] attenuating;
    logic forward;
    logic reverse;
    if (enable) begin
      attenuating = code;
      forward = (direction == 1'b0);
      reverse = (direction == 1'b1);
    end else begin
      attenuating = 6'b111111;
      forward = 1'b0;
      reverse = 1'b0;
    end
    return {attenuating[0], attenuating[1], attenuating[2],
            attenuating[3], !attenuating[3], attenuating[4], !attenuating[4], attenuating[5], !attenuating[5],
            forward, !forward, reverse, !reverse};
  endfunction

  task automatic check(input string step, input logic [12:0] expected);
    #1;
    checks++;
    if ($isunknown(observed) || observed !== expected) begin
      failures++;
      $display("%s: att=%b dir=%b en=%b gives %b, expected %b", step, att, dir, en, observed, expected);
    end
  endtask

  initial begin
    // every input combination
    for (int vector = 0; vector < 256; vector++) begin
      {en, dir, att} = vector[7:0];
      check("table", model(att, dir, en));
    end

    // reset: en low with every other input unknown, then known inputs, then en released
    for (int release_case = 0; release_case < 4; release_case++) begin
      en = 1'b0;
      att = 'x;
      dir = 1'bx;
      check("reset", model(6'b000000, 1'b0, 1'b0));
      att = release_case[0] ? 6'b111111 : 6'b000000;
      dir = release_case[1];
      check("reset, inputs known", model(att, dir, 1'b0));
      en = 1'b1;
      check("released", model(att, dir, 1'b1));
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
