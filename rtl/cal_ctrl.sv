// Hill-climb that tunes the LNA bank code from detector comparisons.
`timescale 1ns/1ps

module cal_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_start,
    input  logic [3:0] start_code,
    input  logic       cmp,
    output logic [3:0] b,
    output logic       cal_en,
    output logic       trk_a,
    output logic       trk_b,
    output logic       az,
    output logic       latch,
    output logic       done
);

  typedef enum logic [1:0] {
    OFF,        // not calibrating
    SETTLE,     // first period after cal_en rises, both holds track, nothing measured
    REFERENCE,  // start code tracked on both holds
    TRIAL       // neighbour code tracked on the free hold, then compared
  } state_t;

  // RESET SYNCHRONIZER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // INPUT CLEANUP
  // A cmp or cal_start that is not a clean 1 (or 0) takes the else branch, so X or Z can only read as "falls".
  logic start_in, cmp_high, cmp_low;

  always_comb begin
    if (cal_start == 1'b1) start_in = 1'b1;
    else                   start_in = 1'b0;
    if (cmp == 1'b1) cmp_high = 1'b1;
    else             cmp_high = 1'b0;
    if (cmp == 1'b0) cmp_low = 1'b1;
    else             cmp_low = 1'b0;
  end

  // START SYNCHRONIZER
  // Both stages come out of reset high, so a request held through reset shows no rising edge and starts nothing.
  logic [1:0] start_sync;
  logic       start_now;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) start_sync <= 2'b11;
    else          start_sync <= {start_sync[0], start_in};

  assign start_now = start_sync[1];

  // STATE
  state_t     state, state_next;
  logic [1:0] phase, phase_next;             // cycle within a code period, 0 to 2
  logic [3:0] code, code_next;               // code under test
  logic [3:0] best, best_next;               // code whose level is held as reference
  logic       up, up_next;                   // climb direction
  logic       first, first_next;             // no trial has risen yet
  logic       reversed, reversed_next;
  logic       trial_on_b, trial_on_b_next;   // free hold that tracks the trial
  logic       start_seen;                    // cal_start as seen at the last edge
  logic       done_next, cal_en_next;
  logic       accept, improved, at_end, period_end;

  assign accept     = start_now && !start_seen && state == OFF;
  assign period_end = phase == 2'd2;
  assign improved   = trial_on_b ? cmp_low : cmp_high;

  // NEXT STATE
  always_comb begin
    state_next      = state;
    phase_next      = phase;
    code_next       = code;
    best_next       = best;
    up_next         = up;
    first_next      = first;
    reversed_next   = reversed;
    trial_on_b_next = trial_on_b;
    done_next       = done;
    cal_en_next     = cal_en;
    at_end          = 1'b0;

    if (accept) begin
      state_next      = SETTLE;
      phase_next      = 2'd0;
      code_next       = start_code;
      best_next       = start_code;
      up_next         = start_code != 4'd15;
      first_next      = 1'b1;
      reversed_next   = 1'b0;
      trial_on_b_next = 1'b0;
      done_next       = 1'b0;
      cal_en_next     = 1'b1;
    end else if (state != OFF) begin
      phase_next = period_end ? 2'd0 : phase + 2'd1;

      if (period_end) begin
        case (state)
          SETTLE: state_next = REFERENCE;

          REFERENCE: begin
            state_next      = TRIAL;
            trial_on_b_next = 1'b1;
            code_next       = up ? code + 4'd1 : code - 4'd1;
          end

          TRIAL: begin
            if (improved) begin
              best_next       = code;
              first_next      = 1'b0;
              trial_on_b_next = !trial_on_b;
              at_end          = up ? code == 4'd15 : code == 4'd0;
              if (!at_end) code_next = up ? code + 4'd1 : code - 4'd1;
            end else if (first && !reversed) begin
              up_next       = !up;
              reversed_next = 1'b1;
              at_end        = up ? best == 4'd0 : best == 4'd15;
              if (!at_end) code_next = up ? best - 4'd1 : best + 4'd1;
            end else begin
              at_end = 1'b1;
            end

            if (at_end) begin
              state_next  = OFF;
              code_next   = improved ? code : best;
              done_next   = 1'b1;
              cal_en_next = 1'b0;
            end
          end

          default: state_next = OFF;
        endcase
      end
    end
  end

  // REGISTERS
  // The reference period tracks hold B too. Left at its power-up level, hold B pulled the comparator's joined
  // inputs away from hold A in the first offset storage, and hold A then lost charge to them at the first decision.
  logic latch_window, latch_arm;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state        <= OFF;
      phase        <= 2'd0;
      code         <= 4'd0;
      best         <= 4'd0;
      up           <= 1'b1;
      first        <= 1'b1;
      reversed     <= 1'b0;
      trial_on_b   <= 1'b0;
      start_seen   <= 1'b1;
      done         <= 1'b0;
      cal_en       <= 1'b0;
      az           <= 1'b0;
      trk_a        <= 1'b0;
      trk_b        <= 1'b0;
      latch_window <= 1'b0;
    end else begin
      state        <= state_next;
      phase        <= phase_next;
      code         <= code_next;
      best         <= best_next;
      up           <= up_next;
      first        <= first_next;
      reversed     <= reversed_next;
      trial_on_b   <= trial_on_b_next;
      start_seen   <= start_now;
      done         <= done_next;
      cal_en       <= cal_en_next;
      az           <= (state_next == REFERENCE || state_next == TRIAL) && phase_next == 2'd0;
      trk_a        <= state_next == SETTLE
                      || (state_next == REFERENCE || state_next == TRIAL) && phase_next == 2'd1 && !trial_on_b_next;
      trk_b        <= state_next == SETTLE
                      || (state_next == REFERENCE || (state_next == TRIAL && trial_on_b_next)) && phase_next == 2'd1;
      latch_window <= state_next == TRIAL && phase_next == 2'd2;
    end

  // LATCH STROBE
  // The strobe rises on the falling edge in the middle of the third cycle, half a cycle after the hold,
  // and falls on the rising edge that reads the decision. Its two inputs never switch together.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) latch_arm <= 1'b0;
    else          latch_arm <= latch_window;

  assign latch = latch_window && latch_arm;

  // BANK CODE
  // Between calibrations the bank follows start_code until the first accepted start.
  logic calibrated;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)    calibrated <= 1'b0;
    else if (accept) calibrated <= 1'b1;

  assign b = calibrated ? code : start_code;

endmodule
