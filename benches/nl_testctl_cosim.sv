// nl_testctl with one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps
module nl_testctl_cosim (
    input  wire [4:0] pins,  // [tck trst_n tdi tld bias_ok]
    output wire [6:0] outs   // [test_en test_en_i test_en_q test_short test_sel tdo unknown]
);
  wire tck, trst_n, tdi, tld, bias_ok;
  wire test_en, test_en_i, test_en_q, test_short, test_sel, tdo;

  // d_cosim hands the instance's first node over as the most significant bit.
  assign {tck, trst_n, tdi, tld, bias_ok} = pins;

  nl_testctl u_testctl (.*);

  // d_cosim drives 0 V for an x, so an unknown output is flagged on a bit
  // of its own.
  assign outs = {test_en, test_en_i, test_en_q, test_short, test_sel, tdo,
                 $isunknown({test_en, test_en_i, test_en_q, test_short, test_sel, tdo})};
endmodule
