// arutrim_csa trim search: successive approximation of the 4-bit feedback code from t3 down to t0,
// so that the ToT of a reference injection lands in a window around the typical ToT.
// Synthesisable SystemVerilog; one clock (the bench clock, 1 GHz: one count is 1 ns of ToT).
//
// Sequence (architecture, 'Trim search'; design review R3, R4, R6):
//   for bit = 3 .. 0: code = kept bits | this bit; wait DEAD_CYCLES; measure; keep the bit if the
//   ToT is too long (more feedback current, shorter ToT);
//   final: wait DEAD_CYCLES, measure at the found code, in_window = sum within +-WINDOW_PCT.
// A measurement is N_SUM injections, each: inj falls (a falling step through Cinj injects electron-like
//   charge), count from hit's first rise until hit has stayed low LOW_CYCLES clocks, inj rises again,
//   wait DEAD_CYCLES (the rising step's own reply and the channel settle). The counts are summed:
//   one count carries ~5 ns rms of noise at ~100 e rms (second review, case 1), so a system decides
//   on 64 or more; the transistor bench uses N_SUM = 1 (it has no noise).
// Bounds: the counter saturates (saturated = too long, and the measurement ends there even if hit
//   never falls); a hit that does not rise within START_TIMEOUT clocks sets error and counts as 0 (too
//   short); every wait is bounded, so done always rises.
module trim_search #(
    parameter int TOT_TYP_CYCLES = 35,      // typical ToT in clocks (rtl/tot_typical.svh)
    parameter int WINDOW_PCT     = 10,      // in_window: |sum - N_SUM*TOT_TYP| <= N_SUM*TOT_TYP*WINDOW_PCT/100
    parameter int N_SUM          = 1,       // injections summed for each decision
    // dead time before each injection, a design constant: 25 us at 1 GHz is at least 5 time constants
    // of the slowest settling, the servo at slow, code 15 (34 kHz crossover, tau 4.6 us; servo bench);
    // the high pass (tau <= 2.9 us) and ifb after a code step (2% in 4.2 us, fbdc bench) settle sooner
    parameter int DEAD_CYCLES    = 25000,
    parameter int LOW_CYCLES     = 8,       // hit must stay low this long to end a count (deglitch)
    parameter int START_TIMEOUT  = 2000,    // clocks from the injection to hit's first rise
    parameter int CNT_W          = 12       // one count saturates at 2**CNT_W - 1 clocks (4.1 us)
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
  localparam int SUM_W  = CNT_W + $clog2(N_SUM + 1);
  localparam int DEAD_W = $clog2(DEAD_CYCLES + 1);
  localparam int TO_W   = $clog2(START_TIMEOUT + 1);
  localparam int LOW_W  = $clog2(LOW_CYCLES + 1);
  localparam int REP_W  = $clog2(N_SUM + 1);
  localparam logic [SUM_W-1:0] TARGET = SUM_W'(N_SUM * TOT_TYP_CYCLES);
  localparam logic [SUM_W-1:0] TOL    = SUM_W'((N_SUM * TOT_TYP_CYCLES * WINDOW_PCT) / 100);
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
  logic [CNT_W-1:0]  cnt;
  logic [SUM_W-1:0]  sum;
  logic [REP_W-1:0]  rep;

  // the code after deciding bit_idx: keep the bit under test if ToT is still too long
  logic       too_long;
  logic [3:0] decided;
  assign too_long = sum > TARGET;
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
          if (dead_cnt == DEAD_W'(DEAD_CYCLES - 1)) begin
            dead_cnt <= '0; inj <= 1'b0;         // falling step: inject
            to_cnt <= '0; cnt <= '0; low_cnt <= '0;
            state <= ARM;
          end else dead_cnt <= dead_cnt + 1'b1;
        end
        ARM: begin                               // wait for hit's first rise, bounded
          if (hit_s) begin
            cnt <= CNT_W'(1); state <= COUNT;
          end else if (to_cnt == TO_W'(START_TIMEOUT - 1)) begin
            error <= 1'b1; cnt <= '0; state <= DECIDE;   // no fire: counts as 0, too short
          end else to_cnt <= to_cnt + 1'b1;
        end
        COUNT: begin                             // count until low LOW_CYCLES clocks, saturating
          if (cnt == CNT_MAX) state <= DECIDE;   // saturated: too long, stop waiting
          else begin
            cnt <= cnt + 1'b1;
            if (hit_s) low_cnt <= '0;
            else if (low_cnt == LOW_W'(LOW_CYCLES - 1)) begin
              cnt <= cnt + 1'b1 - CNT_W'(LOW_CYCLES);    // the low tail is not ToT
              state <= DECIDE;
            end else low_cnt <= low_cnt + 1'b1;
          end
        end
        DECIDE: begin
          inj <= 1'b1;                           // restore; its reply settles in the next dead time
          sum <= sum + SUM_W'(cnt);
          if (rep != REP_W'(N_SUM - 1)) begin
            rep <= rep + 1'b1; state <= DEAD;    // next injection of this measurement
          end else state <= FINISH;
        end
        FINISH: begin
          rep <= '0; sum <= '0;
          if (final_meas) begin
            in_window <= (sum >= TARGET - TOL) && (sum <= TARGET + TOL);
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
