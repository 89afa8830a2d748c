`timescale 1ns/1ps
// train_tb: rx_top with ideal bench clocks and the lane model's decisions
// (tests/rtl/lane_loop.py writes `next_word` once a word, at the falling clk_w edge).
//
// A word is eight 0.8 ns slots; slot s starts with the rising edge of ph[s%4]
// (clk_w rises with slot 0). The slot's decisions {roam, hi, mid, lo}, at
// next_word[4s+3:4s] as taken at the word's clk_w edge, reach the SR outputs
// of phase s%4 0.35 ns after that edge (the roaming slicer on phase 0 only).
// The clocks stay put on a PHASE change: the model moves its sampling
// instants by the PHASE port instead.
module train_tb;
  logic [3:0]  ph = 4'b0000;
  logic        clk_w = 1'b0;
  logic        rst_n;                 // driven by the loop
  logic [12:0] sr = 13'd0;
  logic        bias_ok;
  logic        psel, penable, pwrite;
  logic [7:0]  paddr;
  logic [31:0] pwdata, prdata;
  logic        pready, pslverr;
  logic [4:0]  phase;
  logic [77:0] trim;
  logic [4:0]  code_hi, code_lo, code_mid;
  logic [5:0]  code_roam;
  logic [3:0]  zero;
  logic [15:0] rx_word;
  logic        rx_valid;
  logic [31:0] next_word;             // driven by the loop
  logic [31:0] word = 32'd0;

  rx_top u_top (.*);

  initial begin
    forever begin
      for (int s = 0; s < 8; s++) begin
        ph[s % 4]       = 1'b1;
        ph[(s + 2) % 4] = 1'b0;
        if (s == 0) begin
          clk_w = 1'b1;
          word  = next_word;
        end
        if (s == 4)
          clk_w = 1'b0;
        #0.35;
        sr[s % 4]     = word[4*s];
        sr[4 + s % 4] = word[4*s + 1];
        sr[8 + s % 4] = word[4*s + 2];
        if (s % 4 == 0)
          sr[12] = word[4*s + 3];
        #0.45;
      end
    end
  end
endmodule
