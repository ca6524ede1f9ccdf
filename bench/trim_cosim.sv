// arutrim_csa trim bench: the trim search as ngspice's d_cosim sees it (Icarus, simulation="ivlng").
// Not synthesised: it makes the bench clock and the reset, starts one search, and packs the ports into
// one input and one output vector (the d_cosim port rule). In the deck the output vector is listed
// MSB first: [t3 t2 t1 t0 inj done in_window error].
// Clocking: the 500 MHz bench clock (ARUTRIM_CLK_PS, rtl/tot_typical.svh) runs inside Icarus; it
// forces no analog time point (only hit's crossings and the outputs' changes do), so a ~130 us search
// costs about what its five pulses cost.
`timescale 1ns/1ps
`include "tot_typical.svh"
module trim_cosim #(
    parameter int START_NS = 2000       // first dead time starts after the channel's own settling
) (
    input  wire [0:0] din,              // hit
    output wire [7:0] dout
);
  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  always #(`ARUTRIM_CLK_PS / 2000.0) clk = ~clk;   // bench clock, 500 MHz: one count is 2 ns of ToT
  initial begin
    #20 rst_n = 1'b1;
    #(START_NS) start = 1'b1;
  end
  logic [3:0] code;
  logic inj, done, in_window, error;
  trim_search #(
      .CLK_PS(`ARUTRIM_CLK_PS), .TOT_TYP_NS(`ARUTRIM_TOT_TYP_NS), .WINDOW_PCT(`ARUTRIM_WINDOW_PCT),
      .N_SUM(1)
  ) u_search (
      .clk, .rst_n, .start, .hit(din[0]), .code, .inj, .done, .in_window, .error
  );
  assign dout = {code, inj, done, in_window, error};
endmodule
