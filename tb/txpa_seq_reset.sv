// Sequencer reset test on the gate netlist

`timescale 1ns / 1ps

module txpa_seq_reset;

  localparam int      SEEDS = 8;
  localparam int      TRIALS = 25;
  localparam realtime RESET_DELAY_NS = 40.0;

  logic       ref_clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       pd = 1'b0;
  logic [7:0] mode = '0;
  wire        awake, bleed, div_rst_n, ret_rst_n, drv_en, fc_en, ready;
  wire  [7:0] sel;

  int seed;
  int run;
  int trials = 0;
  int unknown = 0;
  int wrong = 0;
  int toggles = 0;
  bit quiet = 1'b0;

  txpa_seq dut (
    .ref_clk, .pd,
    .\mode[0] (mode[0]), .\mode[1] (mode[1]), .\mode[2] (mode[2]), .\mode[3] (mode[3]),
    .\mode[4] (mode[4]), .\mode[5] (mode[5]), .\mode[6] (mode[6]), .\mode[7] (mode[7]),
    .awake, .bleed, .div_rst_n, .ret_rst_n, .drv_en, .fc_en,
    .\sel[0] (sel[0]), .\sel[1] (sel[1]), .\sel[2] (sel[2]), .\sel[3] (sel[3]),
    .\sel[4] (sel[4]), .\sel[5] (sel[5]), .\sel[6] (sel[6]), .\sel[7] (sel[7]),
    .ready
  );

  always #10 if (clock_on) ref_clk = ~ref_clk;

  // Pick 0, 1 or unknown
  function automatic logic pick();
    case ($unsigned($random(seed)) % 3)
      0: return 1'b0;
      1: return 1'b1;
      default: return 1'bx;
    endcase
  endfunction

  // Force a pin to 0, 1 or unknown
  `define DEPOSIT(pin) \
    case (pick()) \
      1'b0: force pin = 1'b0; \
      1'b1: force pin = 1'b1; \
      default: force pin = 1'bx; \
    endcase

  `include "seq_deposit.svh"

  // Count toggles once power-down has settled
  always @(awake or bleed or div_rst_n or ret_rst_n or drv_en or fc_en or sel or ready)
    if (quiet) toggles++;

  // Check one output bit against its power-down value
  task automatic expect_low(input logic value, input string name);
    if (value === 1'bx || value === 1'bz) begin
      unknown++;
      $display("FAIL seed %0d trial %0d: %s is %b after the reset delay", run, trials, name, value);
    end else if (value !== 1'b0) begin
      wrong++;
      $display("FAIL seed %0d trial %0d: %s is 1 in power-down", run, trials, name);
    end
  endtask

  // Power up at random and assert pd
  task automatic trial();
    ref_clk = pick();
    clock_on = $random(seed) & 1;
    pd = pick();
    mode = {pick(), pick(), pick(), pick(), pick(), pick(), pick(), pick()};
    deposit();
    #($unsigned($random(seed)) % 50);
    pd = 1'b1;
    mode = $random(seed);
    #(RESET_DELAY_NS);

    expect_low(awake, "awake");
    expect_low(bleed, "bleed");
    expect_low(div_rst_n, "div_rst_n");
    expect_low(ret_rst_n, "ret_rst_n");
    expect_low(drv_en, "drv_en");
    expect_low(fc_en, "fc_en");
    expect_low(ready, "ready");
    for (int bit_index = 0; bit_index < 8; bit_index++)
      expect_low(sel[bit_index], $sformatf("sel[%0d]", bit_index));

    // Run the clock in power-down
    quiet = 1'b1;
    clock_on = 1'b1;
    #200;
    quiet = 1'b0;
    trials++;
  endtask

  initial begin
    $display("seq_reset: %0d sequential cells deposited at random or left unknown", SEQUENTIAL_CELLS);
    for (run = 1; run <= SEEDS; run++) begin
      seed = 7919 * run;
      repeat (TRIALS) trial();
      $display("seq_reset: seed %0d, %0d trials, %0d unknown, %0d wrong, %0d toggles so far",
               run, trials, unknown, wrong, toggles);
    end
    if (toggles > 0) $display("FAIL: %0d output toggles in power-down", toggles);
    $display("unknown_outputs = %0d", unknown + wrong + toggles);
    $finish;
  end

endmodule
