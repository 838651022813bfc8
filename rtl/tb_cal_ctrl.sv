// Self-checking testbench of cal_ctrl against tables of detector levels.
`timescale 1ns/1ps

module tb_cal_ctrl;

  localparam int MAX_CYCLES = 54;
  localparam int START_LATENCY = 3;  // synchronizer and accept, rising edges from the pulse to cal_en

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_start = 1'b0;
  logic [3:0] start_code = 4'd0;
  logic       cmp = 1'b0;
  logic [3:0] b;
  logic       cal_en, trk_a, trk_b, az, latch, done;

  cal_ctrl dut (.*);

  always #25 clk = !clk;

  // DETECTOR AND COMPARATOR MODEL
  int level [16];
  int held_a, held_b;
  int code_on_a, code_on_b;
  bit cmp_unknown;                 // drive X on cmp after every strobe

  always @(negedge trk_a) begin
    held_a    = level[b];
    code_on_a = b;
  end

  always @(negedge trk_b) begin
    held_b    = level[b];
    code_on_b = b;
  end

  always @(posedge latch) begin
    #2;
    if (cmp_unknown) cmp = 1'bx;
    else             cmp = held_a > held_b;
  end

  // MONITORS
  int failures = 0;
  int checks = 0;
  int last_code = -1;
  bit busy_watch = 1'b0;
  int tracks = 0;                  // track pulses since cal_en rose
  bit fresh_a, fresh_b;            // hold tracked since cal_en rose

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0d ns: %s", $time, message);
  endtask

  always @(posedge clk) begin
    if ((^{b, cal_en, trk_a, trk_b, az, latch, done}) === 1'bx && rst_n === 1'b1)
      fail($sformatf("unknown output %b %b%b%b%b%b%b", b, cal_en, trk_a, trk_b, az, latch, done));
    if (trk_a && trk_b && tracks > 2) fail("both holds track outside the settling and reference periods");
    if (az && (trk_a || trk_b)) fail("offset storage during track");
    if (busy_watch && last_code >= 0 && (b > last_code + 2 || b + 2 < last_code))
      fail($sformatf("code jumped from %0d to %0d", last_code, b));
    last_code = b;
  end

  always @(posedge latch)
    if (trk_a || trk_b || az) fail("strobe during track or offset storage");

  // Every offset storage ahead of a decision joins two levels held in this climb, the first one included.
  // A hold left at an older level pulls the comparator's joined inputs away from the reference.
  always @(posedge cal_en) begin
    tracks  = 0;
    fresh_a = 1'b0;
    fresh_b = 1'b0;
  end

  wire tracking = trk_a || trk_b;

  always @(posedge tracking) begin
    tracks++;
    if (trk_a) fresh_a = 1'b1;
    if (trk_b) fresh_b = 1'b1;
  end

  always @(posedge az)
    if (tracks > 0 && (!fresh_a || !fresh_b)) fail("offset storage with a hold not tracked in this climb");

  // The first period after cal_en rises stores no offset and decides nothing, while both holds track.
  always @(posedge cal_en) begin
    #1;
    repeat (3) begin
      if (az || latch) fail("offset storage or strobe in the settling period");
      if (!trk_a || !trk_b) fail("a hold not tracking in the settling period");
      @(posedge clk);
      #1;
    end
  end

  // TABLES
  task automatic peaked(input int peak);
    for (int i = 0; i < 16; i++) level[i] = 100000 - 700 * (i - peak) * (i - peak);
  endtask

  task automatic tied(input int low);
    peaked(low);
    level[low + 1] = level[low];
    for (int i = low + 2; i < 16; i++) level[i] = level[low] - 900 * (i - low - 1) * (i - low - 1);
  endtask

  function automatic int best_code();
    int top = 0;
    for (int i = 1; i < 16; i++) if (level[i] > level[top]) top = i;
    return top;
  endfunction

  // CLIMB
  task automatic pulse_start();
    @(negedge clk) cal_start = 1'b1;
    @(negedge clk) cal_start = 1'b0;
  endtask

  task automatic climb(input int start, input int expect_low, input int expect_high, input string name);
    int cycles = 0;
    int latency = 1;
    start_code = start[3:0];
    @(negedge clk) cal_start = 1'b1;
    @(negedge clk) cal_start = 1'b0;
    while (cal_en !== 1'b1 && latency <= START_LATENCY) begin
      @(posedge clk);
      #1;
      latency++;
    end
    if (latency != START_LATENCY) fail($sformatf("%s: start took %0d edges", name, latency));
    last_code = b;
    busy_watch = 1'b1;
    while (done !== 1'b1 && cycles <= MAX_CYCLES + 4) begin
      @(posedge clk);
      #1;
      cycles++;
    end
    busy_watch = 1'b0;
    checks++;
    if (cycles > MAX_CYCLES) fail($sformatf("%s: %0d cycles", name, cycles));
    if (cal_en !== 1'b0) fail($sformatf("%s: cal_en high after done", name));
    if (b < expect_low || b > expect_high)
      fail($sformatf("%s: code %0d, expected %0d to %0d", name, b, expect_low, expect_high));
    $display("%-28s start %2d  code %2d  expected %2d..%2d  cycles %0d", name, start, b, expect_low,
             expect_high, cycles);
  endtask

  task automatic peak_case(input int start, input int peak, input string name);
    int top;
    peaked(peak);
    top = best_code();
    climb(start, top, top, name);
  endtask

  // SEQUENCE
  initial begin
    cmp_unknown = 1'b0;
    peaked(8);

    // a request held high through reset starts nothing
    cal_start = 1'b1;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (10) begin
      @(negedge clk);
      if (cal_en !== 1'b0) fail("request held through reset started a climb");
    end
    checks++;
    cal_start = 1'b0;
    repeat (3) @(negedge clk);

    // start codes 0, 15 and mid, peaks at the ends, beyond them and mid-range
    for (int s = 0; s < 3; s++) begin
      int start;
      start = s == 0 ? 0 : s == 1 ? 15 : 7;
      peak_case(start, 0, "peak at 0");
      peak_case(start, 15, "peak at 15");
      peak_case(start, -4, "peak beyond 0");
      peak_case(start, 19, "peak beyond 15");
      peak_case(start, 5, "peak at 5");
      peak_case(start, 11, "peak at 11");
      peak_case(start, start, "peak at the start");
    end
    peak_case(8, 9, "peak next to start 8");
    peak_case(8, 7, "peak below start 8");
    peak_case(14, 15, "peak at 15 from 14");
    peak_case(14, 0, "peak at 0 from 14");
    peak_case(1, 0, "peak at 0 from 1");

    // tie between two codes
    tied(8);
    climb(0, 8, 9, "tie 8 and 9 from 0");
    climb(15, 8, 9, "tie 8 and 9 from 15");
    climb(8, 8, 9, "tie 8 and 9 from 8");

    // unknown decision can only stop the climb
    peaked(12);
    cmp_unknown = 1'b1;
    climb(7, 7, 7, "X on cmp from 7");
    climb(15, 15, 15, "X on cmp from 15");
    climb(0, 0, 0, "X on cmp from 0");
    cmp_unknown = 1'b0;
    cmp = 1'b0;

    // done stays high and cal_start held high starts no second climb
    peaked(3);
    start_code = 4'd10;
    @(negedge clk) cal_start = 1'b1;
    wait (done === 1'b0);
    wait (done === 1'b1);
    repeat (120) begin
      @(posedge clk);
      #1;
      if (cal_en !== 1'b0 || done !== 1'b1) begin
        fail("cal_start held high restarted the climb or dropped done");
        break;
      end
    end
    checks++;
    if (b !== 4'd3) fail($sformatf("held start: code %0d, expected 3", b));
    @(negedge clk) cal_start = 1'b0;
    repeat (10) @(negedge clk);
    if (done !== 1'b1) fail("done fell without a new start");
    checks++;

    // cal_start while busy is ignored
    peaked(13);
    start_code = 4'd2;
    pulse_start();
    repeat (20) @(negedge clk);
    if (done !== 1'b0) fail("new start did not clear done");
    pulse_start();
    repeat (10) @(negedge clk);
    pulse_start();
    wait (done === 1'b1);
    checks++;
    if (b !== 4'd13) fail($sformatf("start while busy: code %0d, expected 13", b));
    repeat (12) @(negedge clk);
    if (cal_en !== 1'b0) fail("start while busy started a second climb");

    // reset mid-calibration aborts and returns to start_code
    peaked(14);
    start_code = 4'd4;
    pulse_start();
    repeat (25) @(negedge clk);
    rst_n = 1'b0;
    #3;
    checks++;
    if (b !== 4'd4 || cal_en !== 1'b0 || done !== 1'b0 || az || trk_a || trk_b || latch)
      fail("reset did not abort to start_code");
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    if (b !== 4'd4) fail("code left start_code after reset");
    climb(4, 14, 14, "after reset from 4");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #200000;
    $display("FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
