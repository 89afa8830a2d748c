`timescale 1ns/1ps
// rx_gray: thermometer to Gray, eight symbols a word, word alignment slip,
// rx_valid (the architecture, section 3; DR-7).
//
// Gray code {msb, lsb}: L0 00, L1 01, L2 11, L3 10. Thermometer {hi, mid, lo}.
// Bubble rule: an illegal thermometer code goes to the nearest legal code,
// and where two are equally near, to the one that keeps the middle slicer's
// decision; so msb = mid and lsb = mid ? ~hi : lo
// (010 -> L2, 100 -> L0, 101 -> L1, 110 -> L3).
//
// 2:1 transfer from ph0 to clk_w. clk_w rises with every other ph0 edge; call
// the ph0 edge of a clk_w edge k, the ph0 edges before it k-1, k-2, ...
// (k-2 is the previous clk_w edge). The eight new symbols taken at clk_w
// edge k are the quarter-rate cycles evaluated from ph0 edges k-3 and k-2:
//   older half (from k-3): grp,   which holds it from ph0 edge k-1 to k;
//   newer half (from k-2): grp_d, which holds it from ph0 edge k-1 to k
//                          (its phase-3 part from k-1 + 0.8 ns, the ph1 flop).
// So the ph0 cycle from k-1 to k holds the whole new half-word pair; the ph0
// cycle from k-2 to k-1 is not sampled. Paths: ph0 -> clk_w 3.2 ns,
// ph1 -> clk_w 2.4 ns, clk_w -> clk_w 6.4 ns.
//
// Window, oldest first: w[0..7] the eight new symbols of the previous clk_w
// edge (prev; w[0] is never selected and not kept), w[8..11] grp,
// w[12..15] grp_d. Slip s (0..7) takes the word w[8-s .. 15-s]: each slip
// step starts the word one symbol earlier in the stream and adds one UI
// (0.8 ns) of latency; slip 0 is the shortest.
// rx_word[2k+1:2k] = symbol k, k = 0 the oldest.
//
// rx_valid = run and aligned. Not aligned: for two words after reset, and
// when the slip input differs from the slip register (realign) at a clk_w
// edge the word of that edge and the next are dropped (two words, DR-7).
// The words before, of the old slip, and after, of the new, are whole.
module rx_gray (
  input  logic        clk_w,
  input  logic        rst_n,        // asynchronous assert, clk_w domain
  input  logic [11:0] grp,          // from rx_retime, ph0 domain
  input  logic        grp_roam,
  input  logic [11:0] grp_d,
  input  logic        grp_roam_d,
  input  logic        run,
  input  logic [2:0]  slip,
  output logic [15:0] rx_word,
  output logic        rx_valid,
  output logic [1:0]  rx_roam,      // roaming slicer of the two new phase-0 symbols, [0] older
  output logic [3:0]  rx_roam_sym,  // their phase-0 symbols in Gray, [1:0] older
  output logic        realign       // slip input differs from the register: the checker re-seeds
);
  function automatic logic [1:0] therm2gray(input logic [2:0] t);  // t = {hi, mid, lo}
    return {t[1], t[1] ? ~t[2] : t[0]};
  endfunction

  logic [7:0]  old_gray;   // grp in Gray, symbol p at [2p+1:2p]
  logic [7:0]  new_gray;   // grp_d in Gray
  logic [15:0] fresh;      // w[8..15]: {new_gray, old_gray}
  logic [15:2] prev;       // w[1..7], clk_w (w[0] is never selected)
  logic [31:2] win;        // w[1..15], symbol i at [2i+1:2i]
  logic [15:0] word_sel;
  logic [2:0]  slip_q;
  logic [1:0]  drop;       // words still to drop after reset or realign

  always_comb begin
    for (int p = 0; p < 4; p++) begin
      old_gray[2*p +: 2] = therm2gray(grp[3*p +: 3]);
      new_gray[2*p +: 2] = therm2gray(grp_d[3*p +: 3]);
    end
  end

  assign fresh = {new_gray, old_gray};
  assign win   = {fresh, prev};

  always_comb begin
    unique case (slip_q)
      3'd0: word_sel = win[31:16];
      3'd1: word_sel = win[29:14];
      3'd2: word_sel = win[27:12];
      3'd3: word_sel = win[25:10];
      3'd4: word_sel = win[23:8];
      3'd5: word_sel = win[21:6];
      3'd6: word_sel = win[19:4];
      3'd7: word_sel = win[17:2];
    endcase
  end

  assign realign = (slip != slip_q);

  // Data registers: no reset, their contents count only under rx_valid.
  always_ff @(posedge clk_w) begin
    prev        <= fresh[15:2];
    rx_word     <= word_sel;
    rx_roam     <= {grp_roam_d, grp_roam};
    rx_roam_sym <= {new_gray[1:0], old_gray[1:0]};
  end

  always_ff @(posedge clk_w or negedge rst_n) begin
    if (!rst_n) begin
      slip_q   <= 3'd0;
      drop     <= 2'd2;
      rx_valid <= 1'b0;
    end else begin
      slip_q   <= slip;
      rx_valid <= run && !realign && (drop == 2'd0);
      if (realign)
        drop <= 2'd1;
      else if (drop != 2'd0)
        drop <= drop - 2'd1;
    end
  end
endmodule
