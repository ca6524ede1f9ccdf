// arutrim_csa trim search: successive approximation of the 4-bit feedback code from t3 down to t0,
// so that the ToT of a reference injection lands in a window around the typical ToT.
// Synthesisable SystemVerilog; one clock, the bench clock: 500 MHz (CLK_PS = 2000), one count is
// 2 ns of ToT. Placed and routed with the kit's cells by flow/ (OpenROAD); 1 GHz does not close at
// the kit's slow corner (doc/failures.md, 'Trim search flow (helper)').
//
// Sequence (architecture, 'Trim search'; design review R3, R4, R6):
//   for bit = 3 .. 0: code = kept bits | this bit; wait the dead time; measure; keep the bit if the
//   ToT is too long (more feedback current, shorter ToT);
//   final: wait the dead time, measure at the found code, in_window = sum within +-WINDOW_PCT.
// A measurement is N_SUM injections, each: inj falls (a falling step through Cinj injects electron-like
//   charge), count the clocks at which hit is high, from its first rise until it has stayed low
//   LOW_CYCLES clocks (a shorter low gap neither ends nor adds to the count), inj rises again,
//   wait the dead time (the rising step's own reply and the channel settle). The counts are summed:
//   one count carries ~5 ns rms of noise at ~100 e rms (second review, case 1), so a system decides
//   on 64 or more; the transistor bench uses N_SUM = 1 (it has no noise).
// Times are given in ns (the clock in ps) and turned into clocks here; the ToT decisions compare
//   sum * CLK_PS with N_SUM * TOT_TYP_NS * 1000 exactly, in whole counts (TOO_LONG, WIN_LO, WIN_HI).
// Bounds: the counter saturates (saturated = too long, and the measurement ends there even if hit
//   never falls); a hit that does not rise within START_TIMEOUT_NS sets error and counts as 0 (too
//   short); every wait is bounded, so done always rises.
// Timing: the sum counts up with hit, one step a clock, so only incrementers lie between two
//   registers (an adder of sum and count missed 500 MHz, and so did a sum that gave back the low
//   tail); each timer's last clock is a flag registered one clock ahead.
module trim_search #(
    parameter int CLK_PS           = 2000,    // the bench clock's period, ps: one count
    parameter int TOT_TYP_NS       = 35,      // typical ToT (rtl/tot_typical.svh)
    parameter int WINDOW_PCT       = 10,      // in_window: |sum*CLK - N_SUM*TOT_TYP| <= N_SUM*TOT_TYP*WINDOW_PCT/100
    parameter int N_SUM            = 1,       // injections summed for each decision
    // dead time before each injection, a design constant: 25 us is over 8 time constants of the high
    // pass (tau <= 2.9 us), which carries the injection step's reply, and ifb settles to 2% within
    // 3.9 us of a code step (codes bench, tt); the servo's slowest time constant is 7.9 us (slow_hot,
    // code 15, 20.1 kHz; servo bench), and a 1600 e hit leaves the baseline within 1.2% of its
    // amplitude 2 us later (row baseline_2us), so its tail after 25 us is far under one count
    parameter int DEAD_NS          = 25000,
    parameter int LOW_CYCLES       = 8,       // hit must stay low this many clocks to end a count (deglitch)
    parameter int START_TIMEOUT_NS = 2000,    // from the injection to hit's first rise
    parameter int CNT_W            = 11       // one count saturates at 2**CNT_W - 1 clocks (4.09 us)
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,       // pulse or level: a search starts on its rising edge
    input  logic       hit,         // the discriminator output, asynchronous to clk
    output logic [3:0] code,        // t3..t0
    output logic       inj,         // high at rest; falls to inject
    output logic       done,
    output logic       in_window,
    output logic       error
);
  localparam int DEAD_CYCLES   = DEAD_NS * 1000 / CLK_PS;
  localparam int START_TIMEOUT = START_TIMEOUT_NS * 1000 / CLK_PS;
  localparam int SUM_W  = $clog2(N_SUM * (2**CNT_W - 1) + 1);   // holds N_SUM saturated counts
  localparam int DEAD_W = $clog2(DEAD_CYCLES + 1);
  localparam int TO_W   = $clog2(START_TIMEOUT + 1);
  localparam int LOW_W  = $clog2(LOW_CYCLES + 1);
  localparam int REP_W  = $clog2(N_SUM + 1);
  // the decisions in whole counts: sum * CLK_PS > T  <=>  sum > floor(T / CLK_PS), and the window
  // [T (100 - W) / 100, T (100 + W) / 100] rounded inwards to counts (T = N_SUM * TOT_TYP_NS in ps)
  localparam int T_PS = N_SUM * TOT_TYP_NS * 1000;   // 32 bits hold N_SUM up to 500
  localparam logic [SUM_W-1:0] TOO_LONG = SUM_W'(T_PS / CLK_PS);
  localparam logic [SUM_W-1:0] WIN_LO = SUM_W'((T_PS * (100 - WINDOW_PCT) + 100 * CLK_PS - 1) / (100 * CLK_PS));
  localparam logic [SUM_W-1:0] WIN_HI = SUM_W'((T_PS * (100 + WINDOW_PCT)) / (100 * CLK_PS));
  localparam logic [CNT_W-1:0] CNT_MAX = '1;

  typedef enum logic [2:0] {IDLE, DEAD, ARM, COUNT, DECIDE, FINISH} state_t;
  state_t state;

  // two-flop synchroniser for hit
  logic hit_m, hit_s;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {hit_s, hit_m} <= 2'b00;
    else        {hit_s, hit_m} <= {hit_m, hit};

  logic start_d;
  logic [1:0] bit_idx;       // bit under test
  logic       final_meas;    // measuring at the found code
  logic [DEAD_W-1:0] dead_cnt;
  logic [TO_W-1:0]   to_cnt;
  logic [LOW_W-1:0]  low_cnt;
  logic [CNT_W-1:0]  cnt;    // clocks since hit's first rise, for saturation
  logic [SUM_W-1:0]  sum;    // the measurement's sum of counts: clocks at which hit is high
  logic [REP_W-1:0]  rep;
  // each timer's last clock, flagged one clock ahead from its registered value, so no wide
  // comparison lies in front of the state and the counters (500 MHz at the slow corner)
  logic dead_last, to_last, sat;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {dead_last, to_last, sat} <= 3'b000;
    else begin
      dead_last <= state == DEAD  && !dead_last && dead_cnt == DEAD_W'(DEAD_CYCLES - 2);
      to_last   <= state == ARM   && !to_last   && to_cnt == TO_W'(START_TIMEOUT - 2);
      sat       <= state == COUNT && !sat       && cnt == CNT_MAX - 1'b1;
    end

  // the code after deciding bit_idx: keep the bit under test if ToT is still too long
  logic       too_long;
  logic [3:0] decided;
  assign too_long = sum > TOO_LONG;
  assign decided  = too_long ? code : (code & ~(4'b0001 << bit_idx));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE; start_d <= 1'b0; bit_idx <= 2'd3; final_meas <= 1'b0;
      code <= 4'd8; inj <= 1'b1; done <= 1'b0; in_window <= 1'b0; error <= 1'b0;
      dead_cnt <= '0; to_cnt <= '0; low_cnt <= '0; cnt <= '0; sum <= '0; rep <= '0;
    end else begin
      start_d <= start;
      case (state)
        IDLE: if (start && !start_d) begin
          bit_idx <= 2'd3; final_meas <= 1'b0;
          code <= 4'b1000; done <= 1'b0; in_window <= 1'b0; error <= 1'b0;
          sum <= '0; rep <= '0; dead_cnt <= '0; state <= DEAD;
        end
        DEAD: begin                              // wait for the channel, ifb and the high pass
          if (dead_last) begin                   // dead_cnt == DEAD_CYCLES - 1
            dead_cnt <= '0; inj <= 1'b0;         // falling step: inject
            to_cnt <= '0; cnt <= '0; low_cnt <= '0;
            state <= ARM;
          end else dead_cnt <= dead_cnt + 1'b1;
        end
        ARM: begin                               // wait for hit's first rise, bounded
          if (hit_s) begin
            cnt <= CNT_W'(1); sum <= sum + 1'b1; state <= COUNT;
          end else if (to_last) begin            // to_cnt == START_TIMEOUT - 1
            error <= 1'b1; state <= DECIDE;      // no fire: counts as 0, too short
          end else to_cnt <= to_cnt + 1'b1;
        end
        COUNT: begin                             // count until low LOW_CYCLES clocks, saturating
          if (sat) state <= DECIDE;              // cnt == CNT_MAX, saturated: too long, stop waiting
          else begin
            cnt <= cnt + 1'b1;
            if (hit_s) begin
              sum <= sum + 1'b1; low_cnt <= '0;
            end else if (low_cnt == LOW_W'(LOW_CYCLES - 1)) state <= DECIDE;
            else low_cnt <= low_cnt + 1'b1;
          end
        end
        DECIDE: begin
          inj <= 1'b1;                           // restore; its reply settles in the next dead time
          if (rep != REP_W'(N_SUM - 1)) begin
            rep <= rep + 1'b1; state <= DEAD;    // next injection of this measurement
          end else state <= FINISH;
        end
        FINISH: begin
          rep <= '0; sum <= '0;
          if (final_meas) begin
            in_window <= (sum >= WIN_LO) && (sum <= WIN_HI);
            done <= 1'b1; state <= IDLE;
          end else begin
            if (bit_idx == 2'd0) begin
              code <= decided; final_meas <= 1'b1;
            end else begin
              code <= decided | (4'b0001 << (bit_idx - 2'd1));
              bit_idx <= bit_idx - 2'd1;
            end
            state <= DEAD;
          end
        end
        default: state <= IDLE;
      endcase
    end
  end
endmodule
