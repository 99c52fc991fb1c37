// Self-checking bench of freq_search around the ring model.
//
// For every curve of ring_curves.txt (the six corner and temperature
// pairs that lo_trim measured, then seeded scaled and shifted copies) it
// resets the search at a random REFCLK phase, lets it run against the ring
// model and checks:
//  - the search ends (CAL_DONE) within 100 us;
//  - the reported code is the code nearest 915 MHz by an exhaustive search
//    over the curve, a tie to the lower code, within the count's
//    quantisation: each count is within one count (1 MHz) of f_LO * 1 us,
//    so a decision between two codes can only go the wrong way when their
//    distances from 915 MHz differ by less than 2 MHz; a result no more than
//    2 MHz farther from 915 MHz than the best code passes (and is listed);
//  - CODE and CAL_DONE hold for 50 us after CAL_DONE;
//  - every count starts at least 1 us after reset release and after the
//    last code change (review S4), seen on the design's own state;
//  - the LO-domain counter steps by exactly one on every lo_div edge (its
//    carries are predicted a cycle early), seen on the design's counter.
// It prints 'failures = N'. Plusargs: +curves=PATH +tau_ns=T +seed=S.
`timescale 1ns / 1ps
module freq_search_tb;
  `include "curves.svh"

  localparam real TARGET = 915.0;
  localparam real TOLERANCE = 2.0;  // MHz: two counts, see above
  localparam real REF_HALF = 15.625;  // ns: 32 MHz

  logic       clk = 1'b0, rst_n = 1'b0, enable = 1'b0, lo_div;
  logic [5:0] code;
  logic       done;
  int         failures = 0, near = 0, checked = 0, count_errors = 0;
  int         seed = 1;
  real        tau_ns;
  real        t_release = 0.0, t_code = 0.0;
  string      path;
  int         k_now = 0;

  freq_search dut (.clk(clk), .rst_n(rst_n), .lo_div(lo_div), .code(code), .done(done));
  ring_model ring (.enable(enable), .code(code), .lo_div(lo_div));

  always #(REF_HALF) clk = ~clk;

  // S4: a count starts only 1 us after reset release and the last code change
  always @(code) t_code = $realtime;
  always @(posedge rst_n) t_release = $realtime;
  always @(posedge clk)
    if (rst_n && dut.state == dut.SETTLE && dut.timer == dut.WAIT - 1) begin
      // at this edge the window opens
      if ($realtime - t_code < 1000.0 || $realtime - t_release < 1000.0) begin
        $display("FAIL %s: a count starts %.1f ns after a code change, %.1f ns after reset",
                 curve_name[k_now], $realtime - t_code, $realtime - t_release);
        failures++;
      end
    end

  // the LO-domain count, between lo_div edges: one more than last time
  bit        tracking = 1'b0;
  logic [11:0] last_count;
  always @(negedge lo_div)
    if (dut.rst_lo_n !== 1'b1) tracking = 1'b0;
    else begin
      if (tracking && dut.lo_bin !== last_count + 12'd1) begin
        count_errors++;
        if (count_errors <= 10)
          $display("FAIL %s: LO count %0d after %0d at %.4f ns", curve_name[k_now], dut.lo_bin, last_count, $realtime);
      end
      last_count = dut.lo_bin;
      tracking = 1'b1;
    end

  task automatic run_curve(input int k);
    int best, held_code;
    real best_d, d, start;
    k_now = k;
    for (int c = 0; c < 64; c++) ring.curve[c] = curve_mhz[k * 64 + c];
    best = 0;
    best_d = 1e9;
    for (int c = 0; c < 64; c++) begin
      d = curve_mhz[k * 64 + c] - TARGET;
      if (d < 0) d = -d;
      if (d < best_d) begin  // strict: a tie stays with the lower code
        best_d = d;
        best = c;
      end
    end
    // rail down, then up: the ring starts with enable, reset is released
    // 100 to 400 ns later at a random REFCLK phase
    rst_n = 1'b0;
    enable = 1'b0;
    #(100.0 + ($urandom(seed) % 1000) / 10.0);
    enable = 1'b1;
    #(100.0 + ($urandom(seed) % 3000) / 10.0);
    rst_n = 1'b1;
    start = $realtime;
    fork : wait_done
      wait (done === 1'b1);
      #100000.0;
    join_any
    disable wait_done;
    checked++;
    if (done !== 1'b1) begin
      $display("FAIL %s: no CAL_DONE within 100 us", curve_name[k]);
      failures++;
      return;
    end
    d = curve_mhz[k * 64 + code] - TARGET;
    if (d < 0) d = -d;
    if (d > best_d + TOLERANCE) begin
      $display("FAIL %s: code %0d at %.2f MHz, nearest is %0d at %.2f MHz",
               curve_name[k], code, curve_mhz[k * 64 + code], best, curve_mhz[k * 64 + best]);
      failures++;
    end else if (code != best) begin
      $display("near %s: code %0d at %.2f MHz against %0d at %.2f MHz (within %.1f MHz)",
               curve_name[k], code, curve_mhz[k * 64 + code], best, curve_mhz[k * 64 + best],
               TOLERANCE);
      near++;
    end else
      $display("pass %s: code %0d at %.2f MHz in %.1f us", curve_name[k], code,
               curve_mhz[k * 64 + code], ($realtime - start) / 1000.0);
    held_code = code;
    fork : hold
      begin
        @(code or done);
        $display("FAIL %s: CODE or CAL_DONE moved after CAL_DONE", curve_name[k]);
        failures++;
      end
      #50000.0;
    join_any
    disable hold;
    if (code !== held_code || done !== 1'b1) begin
      $display("FAIL %s: CODE or CAL_DONE not held", curve_name[k]);
      failures++;
    end
  endtask

  initial begin
    if (!$value$plusargs("curves=%s", path)) path = "tests/cases/ring_curves.txt";
    if (!$value$plusargs("tau_ns=%f", tau_ns)) begin
      $display("bench: +tau_ns=T, the ring model's settling time constant, is required");
      $fatal(1);
    end
    ring.tau_ns = tau_ns;
    void'($value$plusargs("seed=%d", seed));
    read_curves(path);
    $display("bench: %0d curves from %s, ring settling tau %.1f ns, seed %0d",
             n_curves, path, ring.tau_ns, seed);
    for (int k = 0; k < n_curves; k++) run_curve(k);
    if (checked != n_curves) failures++;
    failures += count_errors;
    $display("count_errors = %0d", count_errors);
    $display("curves = %0d", checked);
    $display("near_codes = %0d", near);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
