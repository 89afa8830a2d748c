`timescale 1ns/1ps
// rx_retime: the 13 slicer SR outputs into the ph0 domain.
//
// Capture plan (the architecture, section 3; DR-8). Phase p evaluates at the
// rising edge of ph_p (p*0.8 ns into the 3.2 ns quarter-rate cycle); its SR
// output is valid from about 0.35 ns after that edge to about 0.35 ns after
// the next one.
//   phase 0 (and the roaming slicer) -> ph2 flop (1.6 ns after evaluation) -> ph0 (transfer 1.6 ns)
//   phase 1                          -> ph0 (2.4 ns after evaluation)
//   phase 2                          -> ph0 (1.6 ns after evaluation)
//   phase 3                          -> ph1 flop (1.6 ns after evaluation) -> ph0 (transfer 2.4 ns)
//
// Latency: the quarter-rate cycle evaluated from ph0 edge j (phase 0 at edge j,
// phase 3 at j + 2.4 ns) is in grp from ph0 edge j+2 on: two ph0 cycles.
// grp_d is the value grp takes at the next ph0 edge (phases 0..2 from the ph0
// capture stage, phase 3 from its ph1 flop); it is timed to a ph0 edge only
// (the phase-3 part changes 0.8 ns after each ph0 edge) and lets rx_gray take
// the newer half of a word at the clk_w edge itself, one ph0 cycle sooner.
//
// A symbol is the thermometer {hi, mid, lo}; symbol p of a cycle sits at
// [3p+2:3p], phase 0 (the oldest) at [2:0]. No resets: the data path flushes
// in two ph0 cycles and rx_gray holds rx_valid low for longer than that.
module rx_retime (
  input  logic        ph0,
  input  logic        ph1,
  input  logic        ph2,
  input  logic [12:0] sr,        // {roam, hi[3:0], mid[3:0], lo[3:0]}, asynchronous levels
  output logic [11:0] grp,       // ph0 domain: the four symbols of one cycle, aligned
  output logic        grp_roam,  // ph0 domain: the roaming slicer, with grp's phase-0 symbol
  output logic [11:0] grp_d,     // D of grp (capture at a ph0 edge only)
  output logic        grp_roam_d // D of grp_roam
);
  logic [3:0] p0_ph2;  // {roam, hi0, mid0, lo0} at ph2
  logic [2:0] p3_ph1;  // {hi3, mid3, lo3} at ph1
  logic [3:0] p0_ph0;  // phase 0 and roam moved on to ph0
  logic [2:0] p1_ph0;  // {hi1, mid1, lo1} at ph0
  logic [2:0] p2_ph0;  // {hi2, mid2, lo2} at ph0

  always_ff @(posedge ph2) p0_ph2 <= {sr[12], sr[8], sr[4], sr[0]};

  always_ff @(posedge ph1) p3_ph1 <= {sr[11], sr[7], sr[3]};

  always_ff @(posedge ph0) begin
    p0_ph0 <= p0_ph2;
    p1_ph0 <= {sr[9], sr[5], sr[1]};
    p2_ph0 <= {sr[10], sr[6], sr[2]};
  end

  assign grp_d      = {p3_ph1, p2_ph0, p1_ph0, p0_ph0[2:0]};
  assign grp_roam_d = p0_ph0[3];

  always_ff @(posedge ph0) begin
    grp      <= grp_d;
    grp_roam <= grp_roam_d;
  end
endmodule
