`timescale 1ns/1ps
// slicer_cal_loop: rx_offset_cal around one transistor slicer, for the
// slicer_cal bench (ngspice d_cosim running Icarus). The bench bridges the
// slicer's clock and output in and the trim bits out.
module slicer_cal_loop (
  input  logic ph0,          // the slicer's clock
  input  logic outp,         // the slicer's decision
  output logic t5, output logic t4, output logic t3,
  output logic t2, output logic t1, output logic t0,
  output logic finished,     // the search has ended
  output logic full_scale    // it ended at full scale
);
  logic       clk_w = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       dec_q = 1'b0;
  logic [3:0] count = 4'd0;
  logic [5:0] trim;
  logic [0:0] at_full;
  logic       busy, done;

  // clk_w rises with every other ph0
  always @(posedge ph0) clk_w <= ~clk_w;

  // Capture the decision in the reset half, where the SR latch holds it
  always @(negedge ph0) dec_q <= outp;

  // Reset at the first clk_w edge, then one start pulse
  always @(posedge clk_w) begin
    if (count != 4'd15) count <= count + 4'd1;
    rst_n <= 1'b1;
    start <= (count == 4'd1);
  end

  // Vote count 1: the transient has no noise, so more votes repeat one
  // decision. One sample dropped after a trim change (SETTLE 1): here the
  // decision reaches the logic without the retimer's pipeline. Keep it: the
  // read decision comes 9.6 ns after the trim change; read 3.2 ns after it,
  // a threshold moved 2.6 mV (tt, bit 4 switched off: its line still rising).
  rx_offset_cal #(.N(1), .SETTLE(1)) cal (
    .clk_w(clk_w), .rst_n(rst_n), .start(start), .votes(8'd1), .sample(1'b1),
    .dec(dec_q), .trim(trim), .busy(busy), .done(done), .full_scale(at_full));

  // Finished from the edge that sets the last trim bit, with done
  logic ended = 1'b0;
  always @(posedge clk_w) if (done) ended <= 1'b1;
  assign finished = ended | done;

  assign {t5, t4, t3, t2, t1, t0} = trim;
  assign full_scale = at_full[0];
endmodule
