`timescale 1ns/1ps
module tb_nl_testctl;

  localparam real T = 100.0;  // tck period here; the flow times its own clock

  // trst_n and bias_ok stay unknown until the first reset drives them low
  logic tck = 0, tdi = 0, tld = 0;
  logic trst_n, bias_ok;
  wire  test_en, test_en_i, test_en_q, test_short, test_sel, tdo;

  nl_testctl dut (.*);

  // REFERENCE MODEL
  // Patterns are shifted test_en first and test_q last. The model counts
  // rising tck edges since the release, because the synchroniser swallows
  // the first two.
  logic [3:0] m_sr  = 4'b0000;  // m_sr[3] shifted first
  logic [3:0] m_out = 4'b0000;  // {test_en, test_short, test_sel, test_q}
  integer     m_edges = 0;
  wire        m_reset = !(trst_n && bias_ok);

  always @(posedge tck or posedge m_reset)
    if (m_reset) begin
      m_sr <= 4'b0000; m_out <= 4'b0000; m_edges <= 0;
    end else if (m_edges < 2) begin
      m_edges <= m_edges + 1;
    end else if (tld) begin
      m_out <= m_sr;
    end else begin
      m_sr <= {m_sr[2:0], tdi};
    end

  function automatic logic [5:0] m_pins();
    logic en, short_, sel, q;
    {en, short_, sel, q} = m_out;
    return {en, en && !q, en && q, short_, sel, m_sr[3]};
  endfunction

  // CHECKING
  integer failures = 0, checks = 0;
  string  phase = "start";

  task automatic check(input string where);
    logic [5:0] got, want;
    got  = {test_en, test_en_i, test_en_q, test_short, test_sel, tdo};
    want = m_pins();
    checks = checks + 1;
    if (got !== want) begin
      failures = failures + 1;
      $display("FAIL %0t ns %s/%s: {test_en,test_en_i,test_en_q,test_short,test_sel,tdo} = %b, model %b",
               $time, phase, where, got, want);
    end
  endtask

  always @(posedge tck) begin #10; check("after tck"); end
  always @(posedge m_reset) begin #1; check("reset asserted, no clock"); end

  // The two channels' followers share one pad pair, so both enables high
  // at once is a failure whenever it happens, not only at a check.
  always @(test_en_i or test_en_q)
    if (test_en_i === 1'b1 && test_en_q === 1'b1) begin
      failures = failures + 1;
      $display("FAIL %0t ns %s: test_en_i and test_en_q both high", $time, phase);
    end

  // STIMULUS
  // Inputs change on the falling edge of tck.
  task automatic cycle(input logic d, input logic l);
    tdi = d; tld = l;
    #(T/2) tck = 1;
    #(T/2) tck = 0;
  endtask

  task automatic shift4(input logic [3:0] pat);  // {en, short, sel, q}
    for (int k = 3; k >= 0; k--) cycle(pat[k], 0);
  endtask

  task automatic load(input logic [3:0] pat);
    shift4(pat); cycle(0, 1);
  endtask

  task automatic release_reset();
    #(T/4) trst_n = 1; bias_ok = 1;
    #(T/4);
    cycle(1, 0); cycle(1, 1);
  endtask

  integer seed, s, i, r;

  initial begin
    // POWER-ON
    phase = "power-on";
    #(T/4) trst_n = 0; bias_ok = 0;
    #(T);  check("both low, no clock");
    cycle(1, 0); cycle(1, 1);
    release_reset();

    // DIRECTED
    phase = "load 1000";     load(4'b1000);
    phase = "load 0111";     load(4'b0111);
    phase = "tld held";      cycle(0, 1); cycle(1, 1); cycle(0, 1);
    phase = "shift-through"; for (i = 0; i < 10; i++) cycle(i[0] ^ i[1], 0);
    cycle(0, 1);

    // every pattern once, so test_en_i and test_en_q are seen in every state
    for (i = 0; i < 16; i++) begin
      $sformat(phase, "load %04b", i[3:0]);
      load(i[3:0]);
    end

    // every change of {test_en, test_q} from one load to the next
    for (i = 0; i < 16; i++) begin
      $sformat(phase, "en,q %02b to %02b", i[3:2], i[1:0]);
      load({i[3], 2'b10, i[2]});
      load({i[1], 2'b01, i[0]});
    end

    phase = "bias_ok alone"; load(4'b1111);
    #(T/4) bias_ok = 0; #(T/4); cycle(1, 0); cycle(0, 1);
    #(T/4) bias_ok = 1; #(T/4); cycle(1, 0); cycle(1, 0);
    load(4'b1101);
    phase = "trst_n alone";  #(T/4) trst_n = 0; #(T/2) trst_n = 1; #(T/4);
    cycle(1, 0); cycle(1, 0); load(4'b1011);

    phase = "reset mid-shift";
    load(4'b1001);
    cycle(1, 0); cycle(1, 0); cycle(1, 0);     // three of four bits in
    #(T/4) trst_n = 0; #(T/4) trst_n = 1;
    cycle(1, 0); cycle(1, 0);                  // swallowed
    load(4'b1010);

    phase = "bias_ok mid-shift";
    cycle(1, 0); cycle(0, 0);
    #(T/8) bias_ok = 0; #(3*T/8);
    cycle(1, 0); cycle(1, 1);                  // held in reset
    release_reset(); load(4'b0011);

    // SEEDED RANDOM
    // tld high one cycle in four, and a reset on either pin about one cycle
    // in sixty-four, asserted and released at random points of the cycle.
    for (s = 0; s < 3; s++) begin
      seed = 1 + 1000 * s;
      $sformat(phase, "random seed %0d", seed);
      for (i = 0; i < 3000; i++) begin
        r = $random(seed);
        if ((r & 63) == 0) begin
          #(1 + ((r >> 6) & 31));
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
