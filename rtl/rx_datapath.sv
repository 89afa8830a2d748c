`timescale 1ns/1ps
// rx_datapath: the logic's data path for the lane bench: rx_retime, rx_gray
// and rx_prbs joined (the architecture, section 3).
//
// Clocks: ph[3:0] at 312.5 MHz, ph[p] rising p*0.8 ns into the cycle; clk_w at
// 156.25 MHz rising with every other ph[0] edge; one related group. ph[3]
// clocks only the phase-3 slicers: the capture plan has no ph3 flop (DR-8).
//
// Latency (from the slicer outputs, ph0 cycles of 3.2 ns): the eight new
// symbols registered in rx_word at a clk_w edge were evaluated from the ph0
// edges 3 and 2 cycles before it; slip s takes the word s symbols earlier.
// From the SR output of a word's oldest symbol (0.35 ns after its evaluation)
// to the clk_w edge that registers the word: 9.25 + 0.8*s ns.
// symbols_checked and symbol_errors follow rx_word by one clk_w edge.
module rx_datapath (
  input  logic [3:0]  ph,
  input  logic        clk_w,
  input  logic        rst_n,
  input  logic [12:0] sr,               // {roam, hi[3:0], mid[3:0], lo[3:0]}
  input  logic        run,
  input  logic [2:0]  slip,
  input  logic        reseed,
  output logic [15:0] rx_word,
  output logic        rx_valid,
  output logic [31:0] symbols_checked,
  output logic [31:0] symbol_errors,
  output logic        prbs_seeded,
  output logic [1:0]  rx_roam,          // retimed roaming bit, two a word, [0] older
  output logic [3:0]  rx_roam_sym,      // its phase-0 symbol in Gray, [1:0] older
  output logic [12:0] rx_slicers        // one decision of each slicer a word, sr order (calibration)
);
  logic [11:0] grp, grp_d;
  logic        grp_roam, grp_roam_d;
  logic        realign;

  /* verilator lint_off UNUSEDSIGNAL */
  logic unused_ph3;
  assign unused_ph3 = ph[3];
  /* verilator lint_on UNUSEDSIGNAL */

  rx_retime u_retime (
    .ph0        (ph[0]),
    .ph1        (ph[1]),
    .ph2        (ph[2]),
    .sr         (sr),
    .grp        (grp),
    .grp_roam   (grp_roam),
    .grp_d      (grp_d),
    .grp_roam_d (grp_roam_d)
  );

  rx_gray u_gray (
    .clk_w       (clk_w),
    .rst_n       (rst_n),
    .grp         (grp),
    .grp_roam    (grp_roam),
    .grp_d       (grp_d),
    .grp_roam_d  (grp_roam_d),
    .run         (run),
    .slip        (slip),
    .rx_word     (rx_word),
    .rx_valid    (rx_valid),
    .rx_roam     (rx_roam),
    .rx_roam_sym (rx_roam_sym),
    .realign     (realign)
  );

  // Raw decisions of the word's older half for calibration: grp holds
  // {hi, mid, lo} of phase p at [3p+2:3p]; the ph0 to clk_w path is 3.2 ns.
  always_ff @(posedge clk_w) begin
    for (int p = 0; p < 4; p++) begin
      rx_slicers[p]     <= grp[3*p];
      rx_slicers[4 + p] <= grp[3*p + 1];
      rx_slicers[8 + p] <= grp[3*p + 2];
    end
    rx_slicers[12] <= grp_roam;
  end

  rx_prbs u_prbs (
    .clk_w           (clk_w),
    .rst_n           (rst_n),
    .rx_word         (rx_word),
    .rx_valid        (rx_valid),
    .reseed          (reseed || realign),
    .seeded          (prbs_seeded),
    .symbols_checked (symbols_checked),
    .symbol_errors   (symbol_errors)
  );
endmodule
