`timescale 1ns/1ps
module tb_reset;

  localparam int N = 6;     // {test_en, test_en_i, test_en_q, test_short, test_sel, tdo}

  logic tck = 0, tdi = 0, tld = 0;
  logic bias_ok1, trst_n2;  // unknown until driven, as at power-on
  wire  [N-1:0] q1, q2;

  // Case 1 is design review R2-9: trst_n is high throughout and only
  // bias_ok can reset the register. Case 2 pulses trst_n with bias_ok high.
  nl_testctl dut1 (.tck, .trst_n(1'b1), .tdi, .tld, .bias_ok(bias_ok1),
                   .test_en(q1[5]), .test_en_i(q1[4]), .test_en_q(q1[3]),
                   .test_short(q1[2]), .test_sel(q1[1]), .tdo(q1[0]));
  nl_testctl dut2 (.tck, .trst_n(trst_n2), .tdi, .tld, .bias_ok(1'b1),
                   .test_en(q2[5]), .test_en_i(q2[4]), .test_en_q(q2[3]),
                   .test_short(q2[2]), .test_sel(q2[1]), .tdo(q2[0]));

  string names[N] = '{"tdo", "test_sel", "test_short", "test_en_q", "test_en_i", "test_en"};

  integer unknown = 0, not_low = 0, looks = 0;

  task automatic look1(input string where, input logic [N-1:0] q);
    looks = looks + N;
    for (int k = 0; k < N; k++) begin
      if (q[k] === 1'bx || q[k] === 1'bz) begin
        unknown = unknown + 1;
        $display("UNKNOWN %0t ns %s: %s is %b", $time, where, names[k], q[k]);
      end else if (q[k] !== 1'b0) begin
        not_low = not_low + 1;
        $display("NOT LOW %0t ns %s: %s is %b", $time, where, names[k], q[k]);
      end
    end
  endtask

  task automatic look(input string where);
    look1({"case 1 (trst_n high, bias_ok rising), ", where}, q1);
    look1({"case 2 (bias_ok high, trst_n pulsed), ", where}, q2);
  endtask

  // With tdi and tld low, a register that left reset correctly stays low.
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
