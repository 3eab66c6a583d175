// Serial test register that sets the test pins of the receiver's channels.
`timescale 1ns / 1ps
module nl_testctl (
    input  logic tck,
    input  logic trst_n,
    input  logic tdi,
    input  logic tld,
    input  logic bias_ok,
    output logic test_en,
    output logic test_en_i,
    output logic test_en_q,
    output logic test_short,
    output logic test_sel,
    output logic tdo
);

  logic       arst_n;
  logic [1:0] rst_sync;
  logic       rst_n;
  logic [3:0] sr;        // {test_en, test_short, test_sel, test_q}

  // RESET
  assign arst_n = trst_n & bias_ok;

  always_ff @(posedge tck or negedge arst_n)
    if (!arst_n) rst_sync <= 2'b00;
    else         rst_sync <= {rst_sync[0], 1'b1};

  assign rst_n = rst_sync[1];

  // SHIFT
  always_ff @(posedge tck or negedge rst_n)
    if (!rst_n)    sr <= 4'b0000;
    else if (!tld) sr <= {sr[2:0], tdi};

  assign tdo = sr[3];

  // LOAD
  // The channel enables are decoded ahead of their own flops, not behind
  // them, so that neither can glitch high when test_en and test_q change on
  // the same load.
  always_ff @(posedge tck or negedge rst_n)
    if (!rst_n)
      {test_en, test_en_i, test_en_q, test_short, test_sel} <= 5'b00000;
    else if (tld)
      {test_en, test_en_i, test_en_q, test_short, test_sel} <=
          {sr[3], sr[3] & ~sr[0], sr[3] & sr[0], sr[2], sr[1]};

endmodule
