`timescale 1ns / 1ps

module window_counter_tb #(
    parameter int CYCLES = 2048  // least window length of the counter
);

  localparam realtime PERIOD = 4000ns;  // 250 kHz
  localparam realtime LAUNCH = 1ns;     // decision flip-flop, clock to D
  localparam realtime SETTLE = 1ns;

  logic               clk, rstn, d;
  logic               done, over_range, over_high;
  logic signed [12:0] sum_d;
  logic        [11:0] cycles;

  window_counter #(.CYCLES(CYCLES)) dut (.*);

  string  stimulus;
  integer file, matched, level, reset_level, cycle, unknown;

  // UNKNOWN OUTPUTS
  task automatic sample_outputs();
    unknown += $isunknown(done) + $isunknown(over_range) + $isunknown(over_high)
             + $isunknown(sum_d) + $isunknown(cycles);
  endtask

  always @(posedge clk or negedge clk) if (rstn !== 1'bx) sample_outputs();

  // REPORTS
  // done is set on a falling edge, so it is read half a period later.
  always @(posedge clk)
    if (done === 1'b1) $display("report %0d %0d %0d %0d", sum_d, cycles, over_range, over_high);

  // STIMULUS
  // One line a cycle: D launched after this cycle's rising edge, and RSTN from a quarter period
  // after it. Every input stays unknown until the first assertion, so a missing reset shows.
  initial begin
    clk     = 1'bx;
    rstn    = 1'bx;
    d       = 1'bx;
    unknown = 0;
    cycle   = 0;

    if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "no +stimulus file given");
    file = $fopen(stimulus, "r");
    if (file == 0) $fatal(1, "cannot open %s", stimulus);

    #(PERIOD / 4);
    rstn = 1'b0;
    $display("reset 0");
    #SETTLE sample_outputs();
    #(PERIOD / 4 - SETTLE) clk = 1'b0;
    #(PERIOD / 2);

    matched = $fscanf(file, " %d %d", level, reset_level);
    while (matched == 2) begin
      if (level < 0 || level > 1 || reset_level < 0 || reset_level > 1)
        $fatal(1, "%s: cycle %0d: levels must be 0 or 1", stimulus, cycle);

      clk = 1'b1;
      #LAUNCH d = level[0];
      #(PERIOD / 4 - LAUNCH);
      if (rstn === 1'b1 && reset_level == 0) begin
        rstn = 1'b0;
        $display("reset %0d", cycle);
        #SETTLE sample_outputs();
        #(PERIOD / 4 - SETTLE) clk = 1'b0;
      end else begin
        rstn = reset_level[0];
        #(PERIOD / 4) clk = 1'b0;
      end
      #(PERIOD / 2);
      cycle++;
      matched = $fscanf(file, " %d %d", level, reset_level);
    end

    if (!$feof(file)) $fatal(1, "%s: cycle %0d: not two levels", stimulus, cycle);
    $fclose(file);

    // The report of the last bit is read on one more rising edge.
    clk = 1'b1;
    #(PERIOD / 4);
    $display("unknown %0d", unknown);
    $display("end %0d", cycle);
    $finish(0);
  end

endmodule
