// Behavioural model of the LO ring and its divide-by-8 prescaler, for the
// freq_search benches only (not product logic).
//
// Frequency against code is a curve that the bench loads (tests/cases/
// ring_curves.txt, from the lo_trim runs). After a code change, or from
// enable, the frequency moves from where it is towards the new code's
// value as a first-order exponential with time constant tau_ns: the
// slowest corner's figure from the lo_settle sweep (doc/design-notes.md).
// From enable it starts at half the code's frequency. lo_div is LO / 8:
// a half period of 4000 / f_MHz ns. Edge times accumulate in real numbers
// and each wait is taken to the next absolute edge, so the simulator's
// 1 ps rounding does not build up into a frequency error.
`timescale 1ns / 1ps
module ring_model (
  input  logic       enable,
  input  logic [5:0] code,
  output logic       lo_div
);
  real curve [0:63];
  real tau_ns = 8.0;   // the bench sets it
  real f_from, f_to, t_change, next_edge;

  initial lo_div = 1'bx;  // the prescaler's state is unknown until its rail is up

  function automatic real f_now();
    return f_to + (f_from - f_to) * $exp(-($realtime - t_change) / tau_ns);
  endfunction

  // a code change inside a running ring: settle from the present frequency
  always @(code)
    if (enable === 1'b1 && !$isunknown(code)) begin
      f_from   = f_now();
      f_to     = curve[code];
      t_change = $realtime;
    end

  always begin
    lo_div = 1'b0;
    wait (enable === 1'b1 && !$isunknown(code));
    f_to      = curve[code];
    f_from    = 0.5 * f_to;
    t_change  = $realtime;
    next_edge = $realtime;
    while (enable === 1'b1) begin
      next_edge = next_edge + 4000.0 / f_now();
      #(next_edge - $realtime);
      if (enable === 1'b1) lo_div = ~lo_div;  // no zero-width pulse as enable falls
    end
  end
endmodule
