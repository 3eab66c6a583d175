// tb_reset: reset test of nl_testctl in Icarus. Counts every output (test_en,
// test_short, test_sel, tdo) left x or z after reset.
//
// Two instances, each from its own power-on (every register unknown):
// Case 1 (design review R2-9: the power-on path itself): trst_n high
// throughout; bias_ok unknown at power-on, then low with tck idle, then
// rising. Case 2 (the usual one): bias_ok high; trst_n unknown at power-on,
// pulsed low with tck idle, then high.
// The outputs are looked at while the reset pin is low with no clock, just
// after it rises, and after each of six tck edges (tdi and tld low, so a
// register that leaves reset correctly stays all low).
// The last line is `reset_unknown = N`; `not_low = N` counts known outputs
// that are high where the reset must have left them low.
`timescale 1ns/1ps
module tb_reset;

  logic tck = 0, tdi = 0, tld = 0;
  logic bias_ok1, trst_n2;  // unknown until driven: the pins at power-on
  wire  [3:0] q1, q2;       // {test_en, test_short, test_sel, tdo}

  nl_testctl dut1 (.tck, .trst_n(1'b1), .tdi, .tld, .bias_ok(bias_ok1),
                   .test_en(q1[3]), .test_short(q1[2]), .test_sel(q1[1]), .tdo(q1[0]));
  nl_testctl dut2 (.tck, .trst_n(trst_n2), .tdi, .tld, .bias_ok(1'b1),
                   .test_en(q2[3]), .test_short(q2[2]), .test_sel(q2[1]), .tdo(q2[0]));

  integer unknown = 0, not_low = 0, looks = 0;

  task automatic look1(input string where, input logic [3:0] q);
    looks = looks + 4;
    for (int k = 0; k < 4; k++) begin
      if (q[k] === 1'bx || q[k] === 1'bz) begin
        unknown = unknown + 1;
        $display("UNKNOWN %0t ns %s: output %0d of {test_en,test_short,test_sel,tdo} is %b", $time, where, 3 - k, q[k]);
      end else if (q[k] !== 1'b0) begin
        not_low = not_low + 1;
        $display("NOT LOW %0t ns %s: output %0d of {test_en,test_short,test_sel,tdo} is %b", $time, where, 3 - k, q[k]);
      end
    end
  endtask

  task automatic look(input string where);
    look1({"case 1 (trst_n high, bias_ok rising), ", where}, q1);
    look1({"case 2 (bias_ok high, trst_n pulsed), ", where}, q2);
  endtask

  initial begin
    #20  bias_ok1 = 0; trst_n2 = 0;
    #500 look("reset pin low, tck idle");
    #500 bias_ok1 = 1; trst_n2 = 1;
    #100 look("reset pin just high, tck idle");
    repeat (6) begin
      #50 tck = 1; #10 look("after a tck edge"); #40 tck = 0;
    end
    $display("looks = %0d", looks);
    $display("not_low = %0d", not_low);
    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule
