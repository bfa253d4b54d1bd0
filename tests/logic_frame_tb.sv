// ---------------------------------------------------------------------------
// logic_frame_tb.sv   frame and code check of the logic, ideal stages
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_frame_tb;

  logic clk = 1'b0, rst_n = 1'b0, cmp1 = 1'b0, cmp2 = 1'b0;
  logic s1_top, s1_track, s1_half, cmp1_en, amp_hold, amp_preset, amp_run;
  logic s2_top, s2_track, cmp2_en, dvalid;
  logic [3:0] s1_b;
  logic [6:0] s2_b;
  logic [9:0] dout;

  beazc_logic dut (.*);

  always #25 clk = !clk;

  // Ideal stages: each comparator decides 10 ns after its trial is set
  real vin, vin_held, vout, vout_held;
  int  k1_final;

  always @(s1_b or cmp1_en) #10 cmp1 = (vin_held > (s1_b + 0.5) / 16.0);
  always @(s2_b or cmp2_en) #10 cmp2 = (vout_held > 0.3 + s2_b / 128.0);

  always @(posedge amp_run) vout = 0.3 + 8.0 * (vin_held - s1_b / 16.0);
  always @(negedge s2_top) vout_held = vout;

  int failures = 0, checks = 0, frames = 0, expected[$];
  int want;

  // New input each frame, sampled when the stage-1 top plate opens
  always @(negedge s1_top) begin
    vin_held = vin;
    want = int'($floor(vin * 1024.0));
    expected.push_back(want > 1023 ? 1023 : want);
    frames++;
    vin = (frames % 2) ? frames * 0.00093 + 0.00017 : 1.0 - frames * 0.00089 - 0.00031;
    if (vin < 0.0) vin = 0.0;
  end

  // Frame m's code is read at h7 of frame m + 1
  always @(posedge dvalid)
    if (expected.size() >= 2) begin
      want = expected.pop_front();
      checks++;
      if (dout !== want) begin
        failures++;
        if (failures < 10) $display("miss at %0t: dout %0d expected %0d", $time, dout, want);
      end
    end

  initial begin
    vin = 0.5003;
    #130 rst_n = 1'b1;
    wait (frames == 1100);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
