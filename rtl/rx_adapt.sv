`timescale 1ns/1ps
// rx_adapt: level and threshold adaptation with the roaming slicer on phase 0.
// For each level k in turn the roaming code takes sign-sign steps and the level
// is the mean of its last 16 positions; the first round steps on all phase-0
// decisions towards the level's share ((2k+1)/8 of the symbols lie below it),
// the second on the majority of `votes` decisions qualified by decision = k.
// After each round the thresholds go to the midpoints, converted to each DAC's
// LSB and clamped with a status bit. A walk pinned beyond code 0 or 63 (12 of
// its last 16 steps outward) stops adaptation with `pinned` and the reset
// thresholds (DR-5).
module rx_adapt #(
  parameter int SETTLE = 4,       // words dropped after each roaming code change
  parameter int MIN_SPACING = 6   // roaming codes (60 mV), under half the least planned level spacing
) (
  input  logic        clk_w,
  input  logic        rst_n,
  input  logic        start,          // one-cycle pulse: two rounds from the reset thresholds
  input  logic [7:0]  steps,          // steps a level a round, 16..255
  input  logic [3:0]  votes,          // qualified decisions a step, majority; 1..15
  input  logic [1:0]  roam,           // roaming decisions of the word, [0] older
  input  logic [3:0]  roam_sym,       // their phase-0 symbols in Gray, [1:0] older
  output logic [5:0]  roam_code,
  output logic [4:0]  code_hi,
  output logic [4:0]  code_lo,
  output logic [4:0]  code_mid,
  output logic [23:0] levels,         // level k's mean roaming code at [6k+5:6k]
  output logic        clamped,        // a threshold in use was clamped at its conversion
  output logic        busy,
  output logic        done,           // one-cycle pulse after the second round
  output logic        pinned          // one-cycle pulse: walk pinned (LEVEL_RANGE)
);
  // Reset thresholds 160 / 0 / -160 mV; levels 240 / 80 / -80 / -240 mV
  localparam logic [4:0] HI_RESET  = 5'd20;   // 160 mV / 8 mV
  localparam logic [4:0] LO_RESET  = 5'd20;
  localparam logic [4:0] MID_RESET = 5'd16;   // +2 mV, nearest to 0
  localparam logic [23:0] START_RESET = {6'd56, 6'd40, 6'd23, 6'd8};
  localparam logic [4:0] ACQUIRE = 5'd16;    // first-round decisions a step; 8ths of it whole

  function automatic logic [1:0] gray_of(input logic [1:0] level);
    case (level)
      2'd0:    return 2'b00;
      2'd1:    return 2'b01;
      2'd2:    return 2'b11;
      default: return 2'b10;
    endcase
  endfunction

  logic        round;
  logic [4:0]  vote_count, vote_ones;
  logic        round_end;
  logic [1:0]  k;
  logic [7:0]  n;
  logic [7:0]  wait_words;
  logic [6:0]  place;        // walk position + 1: 0 and 65 one code beyond the DAC's ends
  logic [10:0] sum;          // places of the level's last 16 steps
  logic [10:0] level_sum [4];
  logic [14:0] pin_history;  // outward flags of the last 15 steps
  logic [23:0] start_pos;

  // Decisions of the step: all in the first round, so that no reset
  // threshold hides a level lying across it; in the second only the word's
  // phase-0 symbols decided as level k
  logic       q0, q1, hit, d, hold;
  logic [4:0] seen, ones;
  assign q0   = !round || (roam_sym[1:0] == gray_of(k));
  assign q1   = !round || (roam_sym[3:2] == gray_of(k));
  assign seen = vote_count + {4'd0, q0} + {4'd0, q1};
  assign ones = vote_ones + {4'd0, q0 && roam[0]} + {4'd0, q1 && roam[1]};
  assign hit  = (q0 || q1) && (seen >= (round ? {1'b0, votes} : ACQUIRE));

  // Step up when more decisions lie above than the level's share in eighths
  // (a majority when qualified); a first-round tie holds, a second-round tie
  // goes to the newest decision
  logic [2:0] share;
  logic [7:0] above_8, share_of_seen;
  assign share         = round ? 3'd4 : 3'd7 - {k, 1'b0};
  assign above_8       = {ones, 3'b000};
  assign share_of_seen = {5'd0, share} * {3'd0, seen};
  assign hold = !round && (above_8 == share_of_seen);
  assign d    = (above_8 > share_of_seen) ||
                ((above_8 == share_of_seen) && (q1 ? roam[1] : roam[0]));

  // Sign-sign step. Let the walk go one code beyond each end (the DAC stays
  // there), so that a level at an end is not averaged inside the range (DR-5).
  logic        at_top, at_bottom, outward;
  logic [6:0]  next_place;
  logic [15:0] next_history;
  logic [4:0]  pin_count;
  assign roam_code = (place == 7'd0) ? 6'd0 : (place == 7'd65) ? 6'd63 : 6'(place - 7'd1);
  assign at_top    = (place == 7'd65);
  assign at_bottom = (place == 7'd0);
  assign outward   = !hold && ((at_top && d) || (at_bottom && !d));
  always_comb begin
    if (outward || hold)
      next_place = place;
    else if (d)
      next_place = place + 7'd1;
    else
      next_place = place - 7'd1;
    next_history = {pin_history, outward};
    pin_count = 5'd0;
    for (int i = 0; i < 16; i++)
      pin_count = pin_count + {4'd0, next_history[i]};
  end

  // Midpoint of two levels in each DAC's code. S = s_a + s_b (32 x the
  // midpoint in roaming codes, + 32); midpoint mV = (S - 1040) * 10 / 32.
  function automatic logic signed [15:0] scaled(input logic [10:0] sa, input logic [10:0] sb);
    return 16'sd5 * ($signed({4'd0, {1'b0, sa} + {1'b0, sb}}) - 16'sd1040);
  endfunction
  function automatic logic [5:0] clamp31(input logic signed [15:0] v);
    // bit 5 flags a clamp
    if (v < 16'sd0)
      return {1'b1, 5'd0};
    else if (v > 16'sd31)
      return {1'b1, 5'd31};
    else
      return {1'b0, v[4:0]};
  endfunction

  logic signed [15:0] x_hi, x_mid, x_lo;
  logic [5:0] new_hi, new_mid, new_lo;
  always_comb begin
    x_hi    = scaled(level_sum[2], level_sum[3]);
    x_mid   = scaled(level_sum[1], level_sum[2]);
    x_lo    = scaled(level_sum[0], level_sum[1]);
    new_hi  = clamp31((x_hi + 16'sd64) >>> 7);              // / 8 mV
    new_mid = clamp31((x_mid + 16'sd1024) >>> 6);           // / 4 mV + 15.5
    new_lo  = clamp31((16'sd64 - x_lo) >>> 7);              // -(midpoint) / 8 mV
  end

  // Next round's start: each level's mean, rounded, inside the DAC
  logic [23:0] means;
  logic [6:0]  mean_counted;
  always_comb
    for (int i = 0; i < 4; i++) begin
      mean_counted = 7'((level_sum[i] + 11'd8) >> 4);
      if (mean_counted == 7'd0)
        means[6*i +: 6] = 6'd0;
      else if (mean_counted > 7'd64)
        means[6*i +: 6] = 6'd63;
      else
        means[6*i +: 6] = 6'(mean_counted - 7'd1);
    end
  assign levels = means;

  // A signal: each level at least MIN_SPACING above the one below. Else the
  // round measured noise (a far end gone quiet): start over, so that the
  // sequencer's time-out reports it
  logic spaced;
  always_comb begin
    spaced = 1'b1;
    for (int i = 0; i < 3; i++)
      if ({1'b0, means[6*(i+1) +: 6]} < {1'b0, means[6*i +: 6]} + 7'(MIN_SPACING))
        spaced = 1'b0;
  end

  always_ff @(posedge clk_w or negedge rst_n) begin
    if (!rst_n) begin
      busy        <= 1'b0;
      done        <= 1'b0;
      pinned      <= 1'b0;
      clamped     <= 1'b0;
      round       <= 1'b0;
      round_end   <= 1'b0;
      k           <= 2'd0;
      n           <= 8'd0;
      wait_words  <= 8'd0;
      vote_count  <= 5'd0;
      vote_ones   <= 5'd0;
      sum         <= 11'd0;
      pin_history <= 15'd0;
      start_pos   <= START_RESET;
      place       <= 7'd33;
      code_hi     <= HI_RESET;
      code_lo     <= LO_RESET;
      code_mid    <= MID_RESET;
      for (int i = 0; i < 4; i++)
        level_sum[i] <= 11'd0;
    end else begin
      done   <= 1'b0;
      pinned <= 1'b0;
      if (start || (round_end && !spaced)) begin
        busy        <= 1'b1;
        clamped     <= 1'b0;
        round       <= 1'b0;
        round_end   <= 1'b0;
        k           <= 2'd0;
        n           <= 8'd0;
        sum         <= 11'd0;
        pin_history <= 15'd0;
        wait_words  <= 8'(SETTLE);
        start_pos   <= START_RESET;
        place       <= {1'b0, START_RESET[5:0]} + 7'd1;
        code_hi     <= HI_RESET;
        code_lo     <= LO_RESET;
        code_mid    <= MID_RESET;
      end else if (round_end) begin
        // Thresholds at the midpoints; the next round starts at the levels
        round_end  <= 1'b0;
        code_hi    <= new_hi[4:0];
        code_mid   <= new_mid[4:0];
        code_lo    <= new_lo[4:0];
        clamped    <= new_hi[5] | new_mid[5] | new_lo[5];
        start_pos  <= means;
        place      <= {1'b0, means[5:0]} + 7'd1;
        wait_words <= 8'(SETTLE);
        round      <= 1'b1;
        if (round) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end else if (busy) begin
        if (wait_words != 8'd0) begin
          wait_words <= wait_words - 8'd1;
          vote_count <= 5'd0;
          vote_ones  <= 5'd0;
        end else if (!hit) begin
          vote_count <= seen;
          vote_ones  <= ones;
        end else begin
          vote_count  <= 5'd0;
          vote_ones   <= 5'd0;
          place       <= next_place;
          pin_history <= next_history[14:0];
          wait_words  <= 8'(SETTLE);
          n           <= n + 8'd1;
          if (n >= steps - 8'd16)
            sum <= sum + {4'd0, next_place};
          if (pin_count >= 5'd12) begin
            // DR-5: no level, no threshold; a pin in round 2 also takes
            // back round 1's thresholds
            busy     <= 1'b0;
            pinned   <= 1'b1;
            clamped  <= 1'b0;
            code_hi  <= HI_RESET;
            code_lo  <= LO_RESET;
            code_mid <= MID_RESET;
          end else if (n == steps - 8'd1) begin
            // Level k found: the next level, or the round's end
            level_sum[k] <= sum + {4'd0, next_place};
            n            <= 8'd0;
            sum          <= 11'd0;
            pin_history  <= 15'd0;
            k            <= k + 2'd1;
            if (k != 2'd3)
              place <= {1'b0, start_pos[6*(k + 2'd1) +: 6]} + 7'd1;
            else
              round_end <= 1'b1;
          end
        end
      end
    end
  end
endmodule
