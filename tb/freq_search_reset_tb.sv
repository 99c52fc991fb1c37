// Reset test of freq_search: every flip-flop starts unknown (X), as on a
// rail that has just come up, and so do rst_n and the prescaler's lo_div.
// Three cases: (a) the ring runs before reset is released; (b) lo_div stays
// unknown through reset and starts 200 ns after its release; (c) the rail
// drops (rst_n low) in the middle of a search and comes back. From the
// first fall of rst_n on, CODE and CAL_DONE are sampled 1 ns after every
// REFCLK edge and after each change of rst_n; every sample with an unknown
// (X or Z) bit counts. Each case must end with CAL_DONE. It prints
// 'reset_unknowns = N'. Plusarg: +curves=PATH (the first curve is used).
`timescale 1ns / 1ps
module freq_search_reset_tb;
  `include "curves.svh"

  logic       clk = 1'b0, rst_n = 1'bx, enable = 1'b0, lo_div;
  logic [5:0] code;
  logic       done;
  int         unknowns = 0, samples = 0, unfinished = 0;
  bit         watching = 1'b0;
  string      path;

  freq_search dut (.clk(clk), .rst_n(rst_n), .lo_div(lo_div), .code(code), .done(done));
  ring_model ring (.enable(enable), .code(code), .lo_div(lo_div));

  always #15.625 clk = ~clk;

  task automatic sample(input string where);
    samples++;
    if ((^{code, done}) === 1'bx) begin
      unknowns++;
      if (unknowns <= 10)
        $display("unknown output at %.3f ns (%s): code %b, done %b", $realtime, where, code, done);
    end
  endtask

  always @(posedge clk) if (watching) #1 sample("REFCLK edge");
  always @(rst_n) if (watching) #1 sample("rst_n change");

  task automatic finish_search(input string name);
    fork : wait_done
      wait (done === 1'b1);
      #100000.0;
    join_any
    disable wait_done;
    if (done !== 1'b1) begin
      $display("case %s: no CAL_DONE within 100 us", name);
      unfinished++;
    end else $display("case %s: CAL_DONE, code %0d", name, code);
    #2000.0;
  endtask

  initial begin
    if (!$value$plusargs("curves=%s", path)) path = "tests/cases/ring_curves.txt";
    read_curves(path);
    for (int c = 0; c < 64; c++) ring.curve[c] = curve_mhz[c];
    ring.tau_ns = 8.0;
    $display("reset test: first curve %s of %s", curve_name[0], path);

    // (a) every state unknown, then reset; the ring starts before release
    #40.3;
    rst_n = 1'b0;
    watching = 1'b1;
    #1;
    sample("rst_n fall");
    #60.0 enable = 1'b1;
    #300.0 rst_n = 1'b1;
    finish_search("a");

    // (b) the rail goes down; lo_div unknown through reset, the ring late
    rst_n = 1'b0;
    enable = 1'b0;
    ring.lo_div = 1'bx;
    #500.0 rst_n = 1'b1;
    #200.0 enable = 1'b1;
    finish_search("b");

    // (c) the rail drops in the middle of a search and comes back
    rst_n = 1'b0;
    enable = 1'b0;
    #300.0 enable = 1'b1;
    rst_n = 1'b1;
    #20000.0 rst_n = 1'b0;
    enable = 1'b0;
    #1;
    if (code !== 6'd32 || done !== 1'b0) begin
      $display("case c: reset mid-search gave code %b, done %b", code, done);
      unknowns++;
    end
    #200.0 enable = 1'b1;
    #150.0 rst_n = 1'b1;
    finish_search("c");

    $display("samples = %0d", samples);
    $display("unfinished = %0d", unfinished);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end
endmodule
