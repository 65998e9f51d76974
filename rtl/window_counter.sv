// Window counter of one ostium channel, clocked on the falling edge of CLK.
module window_counter #(
    parameter int CYCLES = 2048,  // least window length
    parameter int LIMIT  = 4095   // cycles without a closing edge before over-range
) (
    input  logic               clk,
    input  logic               rstn,
    input  logic               d,
    output logic               done,       // one cycle, with a new result below
    output logic               over_range,
    output logic               over_high,  // D's level at over-range
    output logic signed [12:0] sum_d,
    output logic        [11:0] cycles
);

  // RESET SYNCHRONISER
  // RSTN clears the counter only; the decision flip-flop and the loop keep running.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(negedge clk or negedge rstn) begin
    if (!rstn) reset_sync <= 2'b00;
    else       reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // CAPTURE
  // D is launched by the decision flip-flop on the rising edge, so it is sampled half a period
  // later, before any other use. The previous D resets high so that no window opens on the first
  // cycle after reset.
  logic bit_now, bit_previous, sampled;

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      sampled      <= 1'b0;
      bit_now      <= 1'b1;
      bit_previous <= 1'b1;
    end else begin
      sampled      <= 1'b1;
      bit_now      <= d;
      bit_previous <= bit_now;
    end
  end

  // WINDOW
  logic               rising, closing, opening, open_window;
  logic        [11:0] count, count_next;
  logic signed [12:0] sum, sum_next;

  assign rising     = bit_now & ~bit_previous;
  assign closing    = rising & open_window & (count >= 12'(CYCLES));
  assign opening    = rising & (~open_window | closing);
  assign count_next = (opening ? 12'd0 : count) + 12'd1;
  assign sum_next   = opening     ? (bit_now ? 13'sd1 : -13'sd1)
                    : open_window ? sum + (bit_now ? 13'sd1 : -13'sd1)
                    : 13'sd0;

  // The first falling edge after reset only loads the capture register, so the window waits for
  // it. Counting the reset value as a cycle of D would raise over-range one cycle early.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      open_window <= 1'b0;
      count       <= 12'd0;
      sum         <= 13'sd0;
    end else if (sampled && count_next == 12'(LIMIT)) begin
      open_window <= 1'b0;
      count       <= 12'd0;
      sum         <= 13'sd0;
    end else if (sampled) begin
      open_window <= open_window | opening;
      count       <= count_next;
      sum         <= sum_next;
    end
  end

  // RESULT
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      done       <= 1'b0;
      over_range <= 1'b0;
      over_high  <= 1'b0;
      sum_d      <= 13'sd0;
      cycles     <= 12'd0;
    end else begin
      done <= closing | (count_next == 12'(LIMIT));
      if (closing) begin
        over_range <= 1'b0;
        over_high  <= 1'b0;
        sum_d      <= sum;
        cycles     <= count;
      end else if (count_next == 12'(LIMIT)) begin
        over_range <= 1'b1;
        over_high  <= bit_now;
        sum_d      <= 13'sd0;
        cycles     <= 12'(LIMIT);
      end
    end
  end

endmodule
