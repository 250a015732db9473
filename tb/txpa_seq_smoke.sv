// Sequencer smoke run

`timescale 1ns / 1ps

module txpa_seq_smoke;

  logic       ref_clk = 1'b0;
  logic       pd = 1'b1;
  logic [7:0] mode = 8'b1010_0101;
  logic       awake, bleed, div_rst_n, ret_rst_n, drv_en, fc_en, ready;
  logic [7:0] sel;
  int         errors = 0;
  realtime    release_time;

  txpa_seq dut (.*);

  always #10 ref_clk = ~ref_clk;

  task automatic expect_true(input logic condition, input string what);
    if (condition !== 1'b1) begin
      errors++;
      $display("FAIL at %t: %s", $realtime, what);
    end else begin
      $display("ok   at %t: %s", $realtime, what);
    end
  endtask

  // Watch sel against drv_en
  always @(sel)
    if (drv_en === 1'b1 && $time > 0) begin
      errors++;
      $display("FAIL at %t: sel changed while drv_en was high", $realtime);
    end

  initial begin
    $timeformat(-9, 1, " ns", 10);

    // Release pd and wait for the wake-up order
    #95 pd = 1'b0;
    release_time = $realtime;
    wait (awake === 1'b1);
    expect_true(div_rst_n === 1'b0 && drv_en === 1'b0 && bleed === 1'b1, "awake and bleed first");
    wait (div_rst_n === 1'b1);
    #2 expect_true(ret_rst_n === 1'b1 && drv_en === 1'b0 && bleed === 1'b0, "div_rst_n and ret_rst_n together, before drv_en, bleed off");
    #13 expect_true(drv_en === 1'b0, "drv_en a reference cycle later");
    wait (drv_en === 1'b1);
    expect_true($realtime - release_time <= 180, $sformatf("drv_en %0.0f ns after release", $realtime - release_time));
    #2 expect_true(sel === 8'b1010_0101 && fc_en === 1'b1 && ready === 1'b1, "code applied, fc_en, ready");

    // Change the mode while running
    #33 mode = 8'b1010_1010;
    wait (drv_en === 1'b0);
    wait (drv_en === 1'b1);
    expect_true(sel === 8'b1010_1010 && fc_en === 1'b0, "new code after HOLD, fc gated");

    // Assert pd with ref_clk running
    #47 pd = 1'b1;
    #0.1 expect_true(drv_en === 1'b0, "drv_en cleared at once by pd");
    #30 expect_true(awake === 1'b0 && bleed === 1'b0 && div_rst_n === 1'b0 && sel === 8'h00, "pd clears the rest");

    // Release pd, wake, then assert pd with ref_clk stopped
    pd = 1'b0;
    wait (drv_en === 1'b1);
    force ref_clk = 1'b0;
    #5 pd = 1'b1;
    #30 expect_true(awake === 1'b0 && drv_en === 1'b0, "pd with ref_clk stopped");
    release ref_clk;

    $display("%0d passed, %0d failed", 9 - errors, errors);
    $finish;
  end

endmodule
