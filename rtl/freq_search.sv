// freq_search: start-up search of the LO trim code against REFCLK.
//
// The block sits on the switched rail behind the header that EN and CAL
// open, so it searches once after each reset and then holds CODE and
// CAL_DONE until the rail goes down.
//
// Frequency count: lo_div (LO / 8, up to 189 MHz at code 63, ff, -40 C) is
// too fast to sample in the 32 MHz clk domain, so a free-running 12-bit
// counter runs in the lo_div domain and its Gray copy crosses into clk
// through two flip-flops a bit (and a third register for the conversion
// back to binary). A Gray word changes one bit an edge, so a sample taken
// during a change reads the old or the new count, never a mixture. The
// count over a window is the difference of two samples taken WINDOW clk
// cycles apart; both samples see the same three-cycle delay, so the window
// is exactly WINDOW REFCLK periods.
//
// Window: WINDOW = 256 REFCLK cycles = 8 us holds 256 / 32 MHz * f_LO / 8
// = f_LO / 1 MHz lo_div edges, so the count reads the LO in MHz and 915 MHz
// is the count 915. Each count is within one count (1 MHz) of f_LO * 1 us.
// The nearest-code decision compares two such counts, so it can pick the
// wrong one of two adjacent codes only when their distances from 915 MHz
// differ by less than 2 MHz, and then it costs less than 2 MHz. Near the
// band the steps are 5.5 to 19.1 MHz (20 MHz at most, row lo_step), so the
// reported LO lies within half a step plus 2 MHz of 915 MHz: 12 MHz for a
// 20 MHz step, inside the 902 to 928 MHz row. A window of 128 cycles (2 MHz
// a count, 4 MHz cost) would leave 14 MHz and miss the row at a 20 MHz step.
// Steps larger than 2 MHz also keep the bisection consistent: at most one
// code lies within one count of 915 MHz, so the best code is always the
// bisection's last code or the next one up.
//
// Search: bisection from code 32 down to bit 0, keeping a bit when the
// trial code counts at most 915 (higher code is higher frequency); then
// the last kept code r and r + 1 are counted and the nearer to 915 MHz is
// reported, a tie to the lower code. With no bit kept, r = 0 has not been
// counted yet and is counted first. Each count takes WAIT + WINDOW + 1
// cycles, 9.28 us; six to eight counts end the search 56 to 74 us after
// reset, 65 us in most cases (seven counts).
//
// Settling: every count starts WAIT REFCLK cycles after the code changes
// (and after reset, which follows enable). WAIT = 40 cycles = 1.25 us, at
// least 1 us; the simulated ring settles to 0.1% (under one count) within
// 25 ns of a trim step at ss, tt and ff, with a time constant of 4 to 7 ns
// (doc/design-notes.md, make lo-settle), and within 70 ns of enable (wake).
//
// Reset: rst_n comes from the rail detector, low until the switched rail
// is up. It clears every flip-flop at once (asynchronously) and is released
// into each clock domain through its own synchroniser: four clk edges, two
// lo_div edges.
module freq_search #(
  parameter int WINDOW = 256,  // REFCLK cycles a count: one count a MHz of LO
  parameter int WAIT = 40,     // REFCLK cycles from a code change to the count
  parameter int TARGET = 915,  // count of 915 MHz
  parameter int CW = 12        // counter bits, a multiple of 3: counts up to 4095, LO up to 4 GHz
) (
  input  logic       clk,     // REFCLK, 32 MHz
  input  logic       rst_n,   // asynchronous, low until the switched rail is up
  input  logic       lo_div,  // LO / 8, asynchronous to clk
  output logic [5:0] code,    // trim code to the DAC, and the result on CODE
  output logic       done     // CAL_DONE
);

  // ---- reset release, one synchroniser a domain
  logic [3:0] rst_clk_q;      // four REFCLK edges after rst_n rises
  logic       rst_clk_n;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_clk_q <= '0;
    else        rst_clk_q <= {rst_clk_q[2:0], 1'b1};
  assign rst_clk_n = rst_clk_q[3];

  logic [1:0] rst_lo_q;
  logic       rst_lo_n;
  always_ff @(posedge lo_div or negedge rst_n)
    if (!rst_n) rst_lo_q <= '0;
    else        rst_lo_q <= {rst_lo_q[0], 1'b1};
  assign rst_lo_n = rst_lo_q[1];

  // ---- lo_div domain: free-running binary count and its registered Gray copy
  // lo_div runs up to 189 MHz, and at the slow Liberty corner a flip-flop
  // alone takes 1.5 ns of clock to Q and 0.76 ns of setup out of 5 ns,
  // leaving about two gates. A 12-bit incrementer cannot sit in one cycle
  // (its carry ripple took 10 ns in the first flow run), so each bit's flip
  // is registered a cycle early and the count only XORs it in:
  //   toggle[i] == (bits i-1..0 all ones now): bit i flips at this edge;
  //   ones[k]   == (3-bit group k == 7 now), for k >= 1.
  // Bits i-1..0 are all ones after this edge when group 0 is 6 now, the
  // groups between are 7 and bit i's own lower bits are ones; with group 0
  // at 6 nothing above it moves at this edge, so each prediction is one
  // AND of at most five flags and bits (six_now is itself registered):
  //   six_now      == (group 0 == 6 now),
  //   toggle[3k+j] <= six_now & ones[1..k-1] & (bits j-1..0 of group k),
  //   ones[k]      <= (group k == 7 after this edge).
  localparam int NG = CW / 3;
  logic [CW-1:0] lo_bin, lo_gray, flip;
  logic [CW-1:2] toggle;
  logic [NG-1:1] ones;
  logic [NG-1:0] ones_to;     // ones_to[k] == &ones[k:1]
  logic          six_now;
  assign flip       = {toggle, lo_bin[0], 1'b1};
  assign ones_to[0] = 1'b1;
  for (genvar k = 1; k < NG; k++) begin : g_ones_to
    assign ones_to[k] = ones_to[k-1] & ones[k];
  end
  always_ff @(posedge lo_div or negedge rst_lo_n)
    if (!rst_lo_n) begin
      lo_bin  <= '0;
      toggle  <= '0;
      ones    <= '0;
      six_now <= 1'b0;
      lo_gray <= '0;
    end else begin
      lo_bin    <= lo_bin ^ flip;
      toggle[2] <= lo_bin[1:0] == 2'b10;
      six_now   <= lo_bin[2:0] == 3'd5;
      for (int k = 1; k < NG; k++) begin
        toggle[3*k]     <= six_now & ones_to[k-1];
        toggle[3*k + 1] <= six_now & ones_to[k-1] & lo_bin[3*k];
        toggle[3*k + 2] <= six_now & ones_to[k-1] & lo_bin[3*k] & lo_bin[3*k + 1];
        ones[k]         <= lo_bin[3*k + 2] & lo_bin[3*k + 1] & (lo_bin[3*k] ^ toggle[3*k]);
      end
      lo_gray <= lo_bin ^ (lo_bin >> 1);  // Gray of the count one edge late
    end

  // ---- into clk: two flip-flops a bit, then back to binary in a third
  // register (the 12-deep XOR chain gets a cycle of its own)
  logic [CW-1:0] gray_q1, gray_q2, gray_bin, count_now;
  always_comb
    for (int i = 0; i < CW; i++) gray_bin[i] = ^(gray_q2 >> i);
  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      gray_q1   <= '0;
      gray_q2   <= '0;
      count_now <= '0;
    end else begin
      gray_q1   <= lo_gray;
      gray_q2   <= gray_q1;
      count_now <= gray_bin;
    end

  // ---- search
  typedef enum logic [1:0] {SETTLE, COUNT, DECIDE, FINISHED} state_t;
  typedef enum logic [1:0] {BISECT, LOWER, UPPER} phase_t;
  localparam int TW = $clog2(WINDOW > WAIT ? WINDOW : WAIT);
  localparam logic [CW-1:0] T915 = CW'(TARGET);

  state_t        state;
  phase_t        phase;
  logic [TW-1:0] timer;
  logic [CW-1:0] start;       // count at the start of the window
  logic [5:0]    trial_bit;   // the bit under trial in the bisection
  logic [5:0]    kept;        // r: the bits kept so far
  logic          kept_counted;
  logic [CW-1:0] count_kept;  // count at code r, once kept_counted
  logic [CW-1:0] count;       // count of the last window
  logic [CW-1:0] dist_kept, dist_up;

  logic          keep;        // the trial counts at most 915 MHz: keep its bit
  logic [5:0]    kept_next;

  assign keep      = count <= T915;
  assign kept_next = keep ? code : kept;
  assign dist_kept = count_kept > T915 ? count_kept - T915 : T915 - count_kept;
  assign dist_up   = count > T915 ? count - T915 : T915 - count;

  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      state        <= SETTLE;
      phase        <= BISECT;
      timer        <= '0;
      start        <= '0;
      trial_bit    <= 6'b100000;
      kept         <= '0;
      kept_counted <= 1'b0;
      count_kept   <= '0;
      count        <= '0;
      code         <= 6'd32;  // the first trial, so that the ring settles on it from enable
      done         <= 1'b0;
    end else begin
      case (state)
        SETTLE:
          if (timer == TW'(WAIT - 1)) begin
            state <= COUNT;
            timer <= '0;
            start <= count_now;
          end else timer <= timer + 1'b1;

        COUNT:
          if (timer == TW'(WINDOW - 1)) begin
            // the window closes: WINDOW REFCLK periods after start
            timer <= '0;
            state <= DECIDE;
            count <= count_now - start;
          end else timer <= timer + 1'b1;

        DECIDE: begin
          // a cycle for the comparisons; the code changes here and the
          // settling wait counts from here
          state <= SETTLE;
          case (phase)
            BISECT: begin
              if (keep) begin
                kept_counted <= 1'b1;
                count_kept   <= count;
              end
              kept      <= kept_next;
              trial_bit <= trial_bit >> 1;
              if (trial_bit != 6'b000001)
                code <= kept_next | (trial_bit >> 1);
              else if (kept_next == 6'd63) begin
                // every trial at most 915 MHz: no code above to compare
                state <= FINISHED;
                code  <= kept_next;
                done  <= 1'b1;
              end else if (keep || kept_counted) begin
                // r is counted: count the next code up
                phase <= UPPER;
                code  <= kept_next + 1'b1;
              end else begin
                // nothing kept: code 0 is not counted yet
                phase <= LOWER;
                code  <= kept_next;
              end
            end
            LOWER: begin
              kept_counted <= 1'b1;
              count_kept   <= count;
              phase        <= UPPER;
              code         <= kept + 1'b1;
            end
            default: begin  // UPPER: the nearer of r and r + 1, a tie to r
              state <= FINISHED;
              done  <= 1'b1;
              code  <= dist_up < dist_kept ? kept + 1'b1 : kept;
            end
          endcase
        end

        default: ;  // FINISHED: hold code and done until the rail goes down
      endcase
    end

endmodule
