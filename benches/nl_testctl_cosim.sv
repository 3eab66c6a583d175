// nl_testctl_cosim: nl_testctl for ngspice's d_cosim (Icarus), one input
// vector and one output vector.
//
// d_cosim hands the instance's digital nodes to the vectors first node
// first, as the most significant bit (seen in a probe run, ngspice 45):
//   in  [tck trst_n tdi tld bias_ok]
//   out [test_en test_short test_sel tdo unknown]
// unknown is $isunknown of the register's four outputs: d_cosim drives 0 V
// for an x (design review R2-9), so the bench reads this flag instead.
`timescale 1ns / 1ps
module nl_testctl_cosim (
    input  wire [4:0] pins,
    output wire [4:0] outs
);
  wire tck, trst_n, tdi, tld, bias_ok, test_en, test_short, test_sel, tdo;
  assign {tck, trst_n, tdi, tld, bias_ok} = pins;
  nl_testctl u_testctl (.*);
  assign outs = {test_en, test_short, test_sel, tdo, $isunknown({test_en, test_short, test_sel, tdo})};
endmodule
