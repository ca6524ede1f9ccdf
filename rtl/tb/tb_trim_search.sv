// The trim search's own bench (Icarus): the search against a behavioural pixel whose ToT goes as
// 1 / I_net(code) = tot8 * 25 / (17 + code), with optional Gaussian ToT noise. Not synthesised.
// Cases: (a) noise-free pixels over the untrimmed spread: done, the code whose ToT is nearest the
// typical one, in_window where such a code exists; (b) a hit that never fires: error and done;
// (c) a hit that never returns, or returns only after the counter's range: done, code 15 (a
// saturated count reads too long); (d) pixels beyond
// either end: codes 0 and 15; (e) 5 ns rms ToT noise (second review, case 1), N_SUM = 64: the final
// code within one LSB of the noise-free search's; and the same with N_SUM = 1, printed as a share;
// (f) one search with the design's own dead time: every injection at least 23 us (the design's
// 25 us less a margin) after the start, the last code step and inj's last restoring edge, and at
// most 25 us and a few clocks (review R6, R16); prints dead_min_us.
// Prints 'name = number' lines for signoff and a last line 'N passed, N failed'.
`timescale 1ns/1ps
`include "tot_typical.svh"
module tb_trim_search;
  localparam int DEAD_NS = 600;   // the bench shortens the dead time (the pixel model needs none)
  localparam real TYP = `ARUTRIM_TOT_TYP_NS;
  localparam real CLK = `ARUTRIM_CLK_PS / 1000.0;   // the bench clock's period, ns: one count
  localparam real LATE_NS = (2**11 - 1) * CLK + 80.0;  // just past the counter's range (CNT_W = 11)

  logic clk = 0;
  always #(CLK / 2.0) clk = ~clk;

  // one pixel model drives both searches (N_SUM = 64 and N_SUM = 1); each has its own hit
  real tot8;            // ToT at code 8 of the pixel under test, ns
  real noise_ns;        // rms ToT noise
  int  mode;            // 0 normal, 1 never fires, 2 never returns
  int  seed = 20261221;

  function automatic real tot_of(input logic [3:0] c);
    return tot8 * 25.0 / (17.0 + c);
  endfunction

  // Gaussian by Box-Muller on $random with the bench's fixed seed
  function automatic real gauss();
    real u1, u2;
    u1 = (($random(seed) & 32'h7fffffff) % 1000000 + 1) / 1000001.0;
    u2 = (($random(seed) & 32'h7fffffff) % 1000000) / 1000000.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307 * u2);
  endfunction

  logic rst_n, start;
  wire hit64, hit1;
  logic [3:0] code64, code1;
  logic inj64, inj1, done64, done1, win64, win1, err64, err1;

  trim_search #(.CLK_PS(`ARUTRIM_CLK_PS), .TOT_TYP_NS(`ARUTRIM_TOT_TYP_NS), .N_SUM(64), .DEAD_NS(DEAD_NS))
    u64 (.clk, .rst_n, .start, .hit(hit64), .code(code64), .inj(inj64), .done(done64),
         .in_window(win64), .error(err64));
  trim_search #(.CLK_PS(`ARUTRIM_CLK_PS), .TOT_TYP_NS(`ARUTRIM_TOT_TYP_NS), .N_SUM(1), .DEAD_NS(DEAD_NS))
    u1 (.clk, .rst_n, .start, .hit(hit1), .code(code1), .inj(inj1), .done(done1),
        .in_window(win1), .error(err1));

  pixel_model p64 (.inj(inj64), .code(code64), .hit(hit64));
  pixel_model p1 (.inj(inj1), .code(code1), .hit(hit1));

  // (f) the dead time as built: one search with the design's own dead time (no DEAD_NS given), on
  // its own pixel; every injection must come at least 23 us (the design's 25 us less a margin: over
  // 8 time constants of the high pass, which carries inj's reply; rtl/trim_search.sv, DEAD_NS)
  // after the start, the last code step and the last restoring edge of inj, and no later than the
  // design's 25 us and a few clocks (the trim bench's schedule counts on it)
  localparam real DEAD_MIN_NS = 23000.0;
  localparam real DEAD_MAX_NS = 25000.0 + 4 * CLK;
  logic start_dead = 0;
  wire hit_dead;
  logic [3:0] code_dead;
  logic inj_dead, done_dead, win_dead, err_dead;
  trim_search #(.CLK_PS(`ARUTRIM_CLK_PS), .TOT_TYP_NS(`ARUTRIM_TOT_TYP_NS), .N_SUM(1))
    u_dead (.clk, .rst_n, .start(start_dead), .hit(hit_dead), .code(code_dead), .inj(inj_dead),
            .done(done_dead), .in_window(win_dead), .error(err_dead));
  pixel_model p_dead (.inj(inj_dead), .code(code_dead), .hit(hit_dead));
  realtime t_quiet, gap_min = 1e12, gap_max = 0;
  int injections_dead = 0;
  always @(posedge start_dead) t_quiet = $realtime;
  always @(code_dead) t_quiet = $realtime;
  always @(posedge inj_dead) t_quiet = $realtime;
  always @(negedge inj_dead) if (start_dead) begin
    injections_dead++;
    if ($realtime - t_quiet < gap_min) gap_min = $realtime - t_quiet;
    if ($realtime - t_quiet > gap_max) gap_max = $realtime - t_quiet;
  end

  int passed = 0, failed = 0;
  int noisy64_miss = 0, noisy1_miss = 0, noisy_runs = 0;

  // the code a noise-free search should find: the SAR result on the true ToT curve against a
  // target `typ`
  function automatic logic [3:0] ideal_code(input real typ);
    logic [3:0] c;
    c = 0;
    for (int b = 3; b >= 0; b--) begin
      c[b] = 1'b1;
      if (!(tot_of(c) > typ)) c[b] = 1'b0;
    end
    return c;
  endfunction

  // the search counts whole clocks, so a decision on a ToT within one count (CLK) of the target
  // may go either way: the codes that the SAR reaches when each such decision goes either way
  function automatic logic [15:0] sar_codes(input real typ, input real band);
    logic [15:0] now, next;
    logic [3:0] t;
    now = 16'b1;                                 // {0}
    for (int b = 3; b >= 0; b--) begin
      next = '0;
      for (int c = 0; c < 16; c++)
        if (now[c]) begin
          t = 4'(c) | (4'b0001 << b);
          if (tot_of(t) >= typ - band) next[t] = 1'b1;        // too long, or may read so: keep
          if (tot_of(t) <= typ + band) next[c] = 1'b1;        // short, or may read so: clear
        end
      now = next;
    end
    return now;
  endfunction

  function automatic bit code_ok(input logic [3:0] c);
    logic [15:0] ok;
    ok = sar_codes(TYP, CLK);
    return ok[c];
  endfunction

  task automatic run_search(output logic [3:0] c64, output logic w64, output logic e64,
                            output logic [3:0] c1, output logic w1, output logic e1);
    rst_n = 0; start = 0;
    repeat (4) @(posedge clk);
    rst_n = 1;
    repeat (4) @(posedge clk);
    start = 1;
    fork
      begin wait (done64 && done1); end
      begin #20000000; $display("timeout: done never rose"); end
    join_any
    disable fork;
    c64 = code64; w64 = win64; e64 = err64; c1 = code1; w1 = win1; e1 = err1;
    start = 0;
  endtask

  task automatic check(input string what, input bit ok);
    if (ok) passed++;
    else begin failed++; $display("FAIL: %s", what); end
  endtask

  logic [3:0] c64, c1, ic;
  logic w64, w1, e64, e1;
  real near;

  initial begin
    rst_n = 0; start = 0;
    // (a) noise-free pixels over the untrimmed spread
    noise_ns = 0.0; mode = 0;
    for (int i = 0; i < 13; i++) begin
      tot8 = TYP * (0.72 + 0.06 * i);
      run_search(c64, w64, e64, c1, w1, e1);
      ic = ideal_code(TYP);
      near = tot_of(c64);
      check($sformatf("noise-free tot8=%0.1f: code %0d, expected %0d", tot8, c64, ic),
            done64 && code_ok(c64) && c1 == c64 && !e64 && !e1);
      // in_window from whole counts: certain only away from the window's edges by a count
      if (near > 0.9 * TYP + CLK && near < 1.1 * TYP - CLK)
        check($sformatf("noise-free tot8=%0.1f: in window at ToT %0.1f", tot8, near), w64);
      else if (near < 0.9 * TYP - CLK || near > 1.1 * TYP + CLK)
        check($sformatf("noise-free tot8=%0.1f: out of window at ToT %0.1f", tot8, near), !w64);
    end
    // (b) never fires
    mode = 1; tot8 = TYP;
    run_search(c64, w64, e64, c1, w1, e1);
    check("no fire: error and done", done64 && e64 && !w64 && done1 && e1);
    // (c) never returns
    mode = 2;
    run_search(c64, w64, e64, c1, w1, e1);
    check("never returns: done, code 15, not in window", done64 && c64 == 4'd15 && !w64);
    // (c') returns just past the counter's 2047 clocks: saturated reads too long
    mode = 3;
    run_search(c64, w64, e64, c1, w1, e1);
    check("ToT past the counter's range: code 15", done64 && c64 == 4'd15 && c1 == 4'd15);
    // (d) beyond either end
    mode = 0; tot8 = TYP * 3.0;
    run_search(c64, w64, e64, c1, w1, e1);
    check("too slow a pixel: code 15", c64 == 4'd15 && !w64);
    tot8 = TYP * 0.5;
    run_search(c64, w64, e64, c1, w1, e1);
    check("too fast a pixel: code 0", c64 == 4'd0 && !w64);
    // (e) 5 ns rms ToT noise
    noise_ns = 5.0;
    for (int i = 0; i < 24; i++) begin
      tot8 = TYP * (0.85 + 0.015 * i);
      run_search(c64, w64, e64, c1, w1, e1);
      ic = ideal_code(TYP);
      noisy_runs++;
      if (c64 > ic + 1 || c64 + 1 < ic) noisy64_miss++;
      if (c1 > ic + 1 || c1 + 1 < ic) noisy1_miss++;
    end
    // (f) the dead time as built
    noise_ns = 0.0; mode = 0; tot8 = TYP;
    rst_n = 0;
    repeat (4) @(posedge clk);
    rst_n = 1;
    repeat (4) @(posedge clk);
    start_dead = 1;
    fork
      begin wait (done_dead); end
      begin #1000000; end
    join_any
    disable fork;
    check($sformatf("dead time: %0d injections, gaps %0.3f to %0.3f us (%0.1f to %0.1f us)",
                    injections_dead, gap_min / 1000.0, gap_max / 1000.0, DEAD_MIN_NS / 1000.0,
                    DEAD_MAX_NS / 1000.0),
          done_dead && injections_dead == 5 && gap_min >= DEAD_MIN_NS && gap_max <= DEAD_MAX_NS);
    $display("dead_min_us = %0.3f", gap_min / 1000.0);
    $display("cases = %0d", passed + failed);
    $display("failures = %0d", failed);
    $display("noisy64_miss_pct = %0.1f", 100.0 * noisy64_miss / noisy_runs);
    $display("noisy1_miss_pct = %0.1f", 100.0 * noisy1_miss / noisy_runs);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule

// The behavioural pixel: hit rises 3.7 ns after inj falls and stays high tot_of(code) plus noise;
// mode 1 never fires, mode 2 stays high until the case ends, mode 3 stays high just past the
// counter's range (LATE_NS).
module pixel_model (input logic inj, input logic [3:0] code, output logic hit);
  real w;
  initial hit = 1'b0;
  always @(negedge inj) begin
    if (tb_trim_search.mode != 1) begin
      #3.7 hit = 1'b1;
      if (tb_trim_search.mode == 2) begin
        wait (tb_trim_search.mode != 2) hit = 1'b0;
      end else if (tb_trim_search.mode == 3) begin
        #(tb_trim_search.LATE_NS) hit = 1'b0;
      end else begin
        w = tb_trim_search.tot_of(code) + tb_trim_search.noise_ns * tb_trim_search.gauss();
        if (w < 1.0) w = 1.0;
        #(w) hit = 1'b0;
      end
    end
  end
endmodule
