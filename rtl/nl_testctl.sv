// nl_testctl: the 3-bit serial test register that sets nl_top's test pins.
//
// Architecture, Model, logic and test procedure; design review DR-7 and the
// second review of the plan, case 1.
//
// On each rising tck: with tld low, tdi shifts into the shift register
// (sr[0] first, tdo = sr[2], the last stage); with tld high the shift
// register holds and the three outputs take its contents. A pattern is
// shifted in test_en first: after three tck edges sr[2] holds the first bit
// shifted (test_en), sr[1] the second (test_short), sr[0] the third
// (test_sel).
//
// Reset: while trst_n or bias_ok is low the register and the outputs are
// cleared at once, with no clock, so that the receiver powers up in normal
// mode (test_en low) whatever trst_n does. The release is synchronised to
// tck by two stages, so the register leaves reset on the second rising tck
// after both pins are high and acts on the third.
`timescale 1ns / 1ps
module nl_testctl (
    input  logic tck,
    input  logic trst_n,
    input  logic tdi,
    input  logic tld,
    input  logic bias_ok,
    output logic test_en,
    output logic test_short,
    output logic test_sel,
    output logic tdo
);

  logic       arst_n;    // low while either reset source is low
  logic [1:0] rst_sync;  // reset synchroniser, cleared asynchronously
  logic       rst_n;     // the synchronised reset: asserted at once, released on tck
  logic [2:0] sr;        // the shift register

  assign arst_n = trst_n & bias_ok;

  always_ff @(posedge tck or negedge arst_n)
    if (!arst_n) rst_sync <= 2'b00;
    else         rst_sync <= {rst_sync[0], 1'b1};

  assign rst_n = rst_sync[1];

  always_ff @(posedge tck or negedge rst_n)
    if (!rst_n)   sr <= 3'b000;
    else if (!tld) sr <= {sr[1:0], tdi};

  always_ff @(posedge tck or negedge rst_n)
    if (!rst_n)   {test_en, test_short, test_sel} <= 3'b000;
    else if (tld) {test_en, test_short, test_sel} <= sr;

  assign tdo = sr[2];

endmodule
