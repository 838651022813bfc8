// Reset test of cal_ctrl that counts unknown output bits.
`timescale 1ns/1ps

module tb_cal_ctrl_reset;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_start = 1'b0;
  logic [3:0] start_code = 4'd9;
  logic       cmp = 1'bx;
  logic [3:0] b;
  logic       cal_en, trk_a, trk_b, az, latch, done;

  cal_ctrl dut (.*);

  always #25 clk = !clk;

  function automatic int unknown_bits(input logic [9:0] outputs);
    int count = 0;
    foreach (outputs[i]) if ($isunknown(outputs[i])) count++;
    return count;
  endfunction

  // Count in reset with cmp unknown, then again after release, and take the larger.
  initial begin
    int in_reset, after_release;
    repeat (4) @(negedge clk);
    in_reset = unknown_bits({b, cal_en, trk_a, trk_b, az, latch, done});
    rst_n = 1'b1;
    repeat (6) @(negedge clk);
    after_release = unknown_bits({b, cal_en, trk_a, trk_b, az, latch, done});
    if (b !== 4'd9) $display("code after reset %b, expected start_code 1001", b);
    $display("unknown_outputs = %0d", in_reset > after_release ? in_reset : after_release);
    $finish;
  end

endmodule
