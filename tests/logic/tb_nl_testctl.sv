// tb_nl_testctl: self-checking bench of nl_testctl against a reference model.
//
// The model below is written from the register's description (rtl header),
// not from its code: it counts rising tck edges since the last release of
// reset and keeps the pattern as three bits. After every rising tck and
// after every reset assertion (before any clock) the bench compares the four
// outputs with the model, with === so that an x or z is a failure too.
//
// Sequences: directed (load, shift-through on tdo, tld held, the two
// swallowed edges after a release, bias_ok and trst_n each alone, a reset in
// the middle of a shift), then seeded random ones (fixed seeds) with tdi,
// tld and resets on either pin at random points of the clock cycle. Each
// failure is printed; the last line is `failures = N`.
`timescale 1ns/1ps
module tb_nl_testctl;

  localparam real T = 100.0;  // tck period in this bench (the flow's clock is its own)

  // trst_n and bias_ok start unknown (no power yet) and are driven low first
  logic tck = 0, tdi = 0, tld = 0;
  logic trst_n, bias_ok;
  wire  test_en, test_short, test_sel, tdo;

  nl_testctl dut (.*);

  // ---- reference model ----
  logic [2:0] m_sr  = 3'b000;  // bits as shifted: m_sr[2] oldest
  logic [2:0] m_out = 3'b000;  // {test_en, test_short, test_sel}
  integer     m_edges = 0;     // rising tck edges since the release of reset
  wire        m_reset = !(trst_n && bias_ok);

  always @(posedge tck or posedge m_reset)
    if (m_reset) begin
      m_sr <= 3'b000; m_out <= 3'b000; m_edges <= 0;
    end else if (m_edges < 2) begin
      m_edges <= m_edges + 1;        // the synchroniser swallows two edges
    end else if (tld) begin
      m_out <= m_sr;
    end else begin
      m_sr <= {m_sr[1:0], tdi};
    end

  // ---- checking ----
  integer failures = 0, checks = 0;
  string  phase = "start";

  task automatic check(input string where);
    logic [3:0] got, want;
    got  = {test_en, test_short, test_sel, tdo};
    want = {m_out, m_sr[2]};
    checks = checks + 1;
    if (got !== want) begin
      failures = failures + 1;
      $display("FAIL %0t ns %s/%s: {test_en,test_short,test_sel,tdo} = %b, model %b",
               $time, phase, where, got, want);
    end
  endtask

  // compare 10 ns after every rising edge, and 1 ns after any reset assertion
  always @(posedge tck) begin #10; check("after tck"); end
  always @(posedge m_reset) begin #1; check("reset asserted, no clock"); end

  // ---- stimulus: inputs change at the falling edge ----
  task automatic cycle(input logic d, input logic l);
    tdi = d; tld = l;
    #(T/2) tck = 1;
    #(T/2) tck = 0;
  endtask

  task automatic shift3(input logic [2:0] pat);  // pat = {en, short, sel}, en first
    cycle(pat[2], 0); cycle(pat[1], 0); cycle(pat[0], 0);
  endtask

  task automatic release_reset();  // both pins high, then the two swallowed edges
    #(T/4) trst_n = 1; bias_ok = 1;
    #(T/4);
    cycle(1, 0); cycle(1, 1);        // neither may act: still in reset
  endtask

  integer seed, s, i, r;

  initial begin
    // directed
    phase = "power-on";
    #(T/4) trst_n = 0; bias_ok = 0;
    #(T);  check("both low, no clock");
    cycle(1, 0); cycle(1, 1);
    release_reset();
    phase = "load 100";      shift3(3'b100); cycle(0, 1);
    phase = "load 011";      shift3(3'b011); cycle(0, 1);
    phase = "tld held";      cycle(0, 1); cycle(1, 1); cycle(0, 1);
    phase = "shift-through"; for (i = 0; i < 8; i++) cycle(i[0] ^ i[1], 0);
    cycle(0, 1);
    phase = "load 111";      shift3(3'b111); cycle(0, 1);
    phase = "bias_ok alone"; #(T/4) bias_ok = 0; #(T/4); cycle(1, 0); cycle(0, 1);
    #(T/4) bias_ok = 1; #(T/4); cycle(1, 0); cycle(1, 0);
    shift3(3'b110); cycle(0, 1);
    phase = "trst_n alone";  #(T/4) trst_n = 0; #(T/2) trst_n = 1; #(T/4);
    cycle(1, 0); cycle(1, 0); shift3(3'b101); cycle(0, 1);
    phase = "reset mid-shift";
    cycle(1, 0); cycle(1, 0);                  // two of three bits in
    #(T/4) trst_n = 0; #(T/4) trst_n = 1;
    cycle(1, 0); cycle(1, 0);                  // swallowed
    cycle(0, 0); cycle(1, 0); cycle(0, 1);     // a whole pattern after the release
    phase = "bias_ok mid-shift";
    cycle(1, 0);
    #(T/8) bias_ok = 0; #(3*T/8);
    cycle(1, 0); cycle(1, 1);                  // held in reset
    release_reset(); shift3(3'b001); cycle(0, 1);

    // seeded random: tdi, tld one cycle in four, a reset on either pin about
    // one cycle in forty, asserted and released at random points of the cycle
    for (s = 0; s < 3; s++) begin
      seed = 1 + 1000 * s;
      $sformat(phase, "random seed %0d", seed);
      for (i = 0; i < 3000; i++) begin
        r = $random(seed);
        if ((r & 63) == 0) begin
          #(1 + ((r >> 6) & 31));              // 1..32 ns into the low phase
          if (r[12]) trst_n = 0; else bias_ok = 0;
          #(T/2 - 1 - ((r >> 6) & 31));
          cycle(r[13], r[14]);
          #(T/4) trst_n = 1; bias_ok = 1; #(T/4);
        end
        cycle(r[16], (r[18:17] == 2'b00));
      end
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
