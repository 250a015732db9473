// Sequencer testbench around the model

`timescale 1ns / 1ps

`define AWAIT(condition, limit, what) \
  begin \
    realtime deadline; \
    deadline = $realtime + (limit); \
    while (!(condition) && $realtime < deadline) #0.1; \
    check(condition, what); \
  end

// One sequencer with its checks, and the model as its plant where PLANT is set

module txpa_seq_harness #(
  parameter bit    PLANT = 1'b1,
  parameter string NAME = "plant"
);

  localparam realtime PERIOD = 20.0;
  localparam realtime WAKE_LIMIT_NS = 250.0;
  localparam real     LEVEL_DB = 0.5;
  localparam real     PHASE_DEG = 5.0;
  localparam realtime SAMPLE_NS = 0.5;
  localparam int      LOG_SIZE = 1000;

  logic       ref_clk = 1'b0;
  logic       clock_on = 1'b1;
  logic       pd = 1'b1;
  logic [7:0] mode = '0;
  logic       awake, bleed, div_rst_n, ret_rst_n, drv_en, fc_en, ready;
  logic [7:0] sel;
  real        pout_dbm, phase_err_deg;
  logic       runt;

  int checks = 0;
  int failures = 0;

  txpa_seq dut (
    .ref_clk, .pd, .mode, .awake, .bleed, .div_rst_n, .ret_rst_n, .drv_en, .fc_en, .sel, .ready
  );

  if (PLANT) begin : g_plant
    txpa_model plant (
      .awake, .div_rst_n, .ret_rst_n, .fc_en, .drv_en, .sel, .pout_dbm, .phase_err_deg, .runt
    );
  end else begin : g_no_plant
    assign pout_dbm = -200.0;
    assign phase_err_deg = 0.0;
    assign runt = 1'b0;
  end

  always #(PERIOD / 2) if (clock_on) ref_clk = ~ref_clk;

  // Count checks and failures
  // A run stops at 10 failures, so that a broken sequencer does not keep the
  // model switching for minutes.
  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s %0.1f ns: %s", NAME, $realtime, what);
      if (failures >= 10) txpa_seq_tb.finish();
    end
  endtask

  function automatic logic [7:0] decode(input logic [7:0] value);
    for (int p = 0; p < 4; p++) begin
      decode[2*p]   = value[2*p] & ~value[2*p+1];
      decode[2*p+1] = value[2*p+1] & ~value[2*p];
    end
  endfunction

  // Record edges and output events
  int      edges = 0;
  realtime drv_edge_time = -1000, drv_rise_time = -1000, drv_fall_time = -1000;
  realtime sel_time = -1000, div_rise_time = -1000, ret_rise_time = -1000;
  realtime awake_fall_time = -1000, pd_rise_time = 0;

  always @(posedge ref_clk) edges++;
  always @(posedge div_rst_n) div_rise_time = $realtime;
  always @(posedge ret_rst_n) ret_rise_time = $realtime;
  always @(negedge awake) awake_fall_time = $realtime;
  always @(posedge pd) pd_rise_time = $realtime;

  // Keep sel away from every drv_en edge
  // sel may load only while drv_en is low and half a period or more from
  // either of its edges, so that no mux passes a runt of the new code.
  always @(sel or fc_en) begin
    sel_time = $realtime;
    if (pd === 1'b0 && $realtime > 0) begin
      check(drv_en !== 1'b1, $sformatf("sel changed to %b while drv_en was high", sel));
      check($realtime - drv_edge_time >= PERIOD / 2,
            $sformatf("sel changed %0.1f ns after a drv_en edge", $realtime - drv_edge_time));
    end
  end

  always @(drv_en) begin
    drv_edge_time = $realtime;
    if (drv_en === 1'b1) begin
      drv_rise_time = $realtime;
      check($realtime - sel_time >= PERIOD / 2,
            $sformatf("drv_en rose %0.1f ns after sel changed", $realtime - sel_time));
    end else if (drv_en === 1'b0) begin
      drv_fall_time = $realtime;
    end
  end

  // Check the output relations at every falling edge
  always @(negedge ref_clk) if ($realtime > 50) begin
    check((^{awake, bleed, div_rst_n, ret_rst_n, drv_en, fc_en, sel, ready}) !== 1'bx,
          "an output is unknown");
    check(bleed === (awake & ~div_rst_n & ~pd), "bleed outside the wait between pd's release and div_rst_n");
    check(ready === drv_en, "ready differs from drv_en");
    check(ret_rst_n === div_rst_n, "ret_rst_n differs from div_rst_n");
    check(drv_en !== 1'b1 || (div_rst_n === 1'b1 && awake === 1'b1),
          "drv_en high with the divider in reset or asleep");
    check((sel & (sel >> 1) & 8'h55) == 0, $sformatf("sel %b selects Fc and Fc/3 at once", sel));
    check(fc_en === |(sel & 8'h55), $sformatf("fc_en %b with sel %b", fc_en, sel));
  end

  // Catch runts from the plant
  // pd cuts the drivers off mid-pulse by design, so runts published within a
  // few carrier periods of pd do not count.
  always @(posedge runt)
    if (pd === 1'b0 && $realtime - pd_rise_time > 10.0)
      check(1'b0, "the plant saw a runt at a bottom plate");

  // Watch for toggles in power-down
  // A clock stopped high leaves the gated clock high until ref_clk falls, so
  // only its rising edges count.
  bit quiet = 1'b0;
  always @(awake or bleed or div_rst_n or ret_rst_n or drv_en or fc_en or sel or ready)
    if (quiet) check(1'b0, "an output toggled in power-down");
  always @(posedge dut.gclk)
    if (quiet) check(1'b0, "the gated clock ran in power-down");

  // Record the plant
  real pout_log [LOG_SIZE];
  real phase_log [LOG_SIZE];
  int  log_length = 0;
  bit  recording = 1'b0;

  always #(SAMPLE_NS) if (recording && log_length < LOG_SIZE) begin
    pout_log[log_length] = pout_dbm;
    phase_log[log_length] = phase_err_deg;
    log_length++;
  end

  task automatic record(input realtime length);
    log_length = 0;
    recording = 1'b1;
    #(length);
    recording = 1'b0;
  endtask

  // Find when the plant settles
  // The time of the last sample that is more than 0.5 dB from the given level
  // or more than 5 degrees from 120, from the start of the record.
  function automatic realtime settle_time(input real level);
    realtime last = 0;
    for (int i = 0; i < log_length; i++)
      if (pout_log[i] < level - LEVEL_DB || pout_log[i] > level + LEVEL_DB
          || phase_log[i] > PHASE_DEG)
        last = (i + 1) * SAMPLE_NS;
    return last;
  endfunction

  real level [256];
  bit  level_known [256];

  // Wake and check the order
  // div_rst_n and ret_rst_n must rise together on the third ref_clk edge after
  // pd's release, and drv_en on the next edge. Where a record length is given,
  // the plant must be within 0.5 dB of its final level and 5 degrees of 120
  // within 250 ns of the release.
  task automatic wake(input logic [7:0] value, input realtime offset, input realtime record_ns);
    int      release_edges, div_edges;
    real     final_level;
    realtime settled;

    mode = value;
    @(posedge ref_clk);
    #(offset);
    pd = 1'b0;
    release_edges = edges;
    if (record_ns > 0) fork record(record_ns); join_none

    `AWAIT(awake === 1'b1, 1.0, "awake rises at once on pd's release")
    check(div_rst_n === 1'b0 && drv_en === 1'b0, "the divider and the drivers wait for the synchroniser");
    check(bleed === 1'b1, "bleed rises with awake");

    `AWAIT(div_rst_n === 1'b1, 5 * PERIOD, "div_rst_n rises after pd's release")
    check(edges - release_edges == 3,
          $sformatf("div_rst_n rose on edge %0d after pd's release, not 3", edges - release_edges));
    `AWAIT(ret_rst_n === 1'b1, 2.0, "ret_rst_n rises with div_rst_n")
    check(ret_rise_time - div_rise_time <= 2.0 && ret_rise_time >= div_rise_time,
          "div_rst_n and ret_rst_n rise together");
    check(drv_en === 1'b0, "drv_en low while the divider starts");
    check(bleed === 1'b0, "bleed falls with div_rst_n's rise");
    check(sel === decode(value), $sformatf("sel %b loaded on the edge into DIV for mode %b", sel, value));
    div_edges = edges;

    `AWAIT(drv_en === 1'b1, 3 * PERIOD, "drv_en rises after div_rst_n")
    check(edges - div_edges == 1,
          $sformatf("drv_en rose %0d edges after div_rst_n, not 1", edges - div_edges));
    #2;
    check(sel === decode(value), $sformatf("sel %b for mode %b", sel, value));
    check(fc_en === |(decode(value) & 8'h55), "fc_en for the code");
    check(ready === 1'b1, "ready with the code applied");

    if (record_ns > 0) begin
      wait (recording == 1'b0);
      final_level = pout_dbm;
      settled = settle_time(final_level);
      check(final_level > -100, $sformatf("the plant gives %0.1f dBm after wake-up", final_level));
      check(settled <= WAKE_LIMIT_NS,
            $sformatf("plant settled %0.1f ns after pd's release, limit %0.0f", settled, WAKE_LIMIT_NS));
      level[value] = final_level;
      level_known[value] = 1'b1;
      $display("%s wake: mode %b released %0.1f ns into a cycle, settled in %0.1f ns at %0.2f dBm",
               NAME, value, offset, settled, final_level);
    end else begin
      $display("%s wake: mode %b released %0.1f ns into a cycle", NAME, value, offset);
    end
  endtask

  // Assert pd and check the power-down
  // drv_en must fall at once, and awake, the resets and sel after it. Nothing
  // may toggle while pd is high, with ref_clk running or not.
  task automatic power_down(input string state, input bit stop_clock, input logic level_stopped);
    logic was_awake;

    if (stop_clock) begin
      wait (ref_clk === level_stopped);
      clock_on = 1'b0;
      #3;
    end
    was_awake = awake;
    pd = 1'b1;
    #0.1;
    check(drv_en === 1'b0, {"drv_en clears at once on pd in ", state});
    `AWAIT(ready === 1'b0, 2.0, {"ready follows drv_en in ", state})
    #30;
    check({awake, bleed, div_rst_n, ret_rst_n, drv_en, fc_en, sel, ready} === '0,
          {"every output is low after the power-down delay in ", state});
    if (was_awake)
      check(awake_fall_time >= drv_fall_time, {"awake falls after drv_en in ", state});

    quiet = 1'b1;
    #(5 * PERIOD);
    clock_on = 1'b1;
    #(10 * PERIOD);
    quiet = 1'b0;
    if (stop_clock)
      $display("%s power-down: %s with ref_clk stopped at %b", NAME, state, level_stopped);
    else
      $display("%s power-down: %s with ref_clk running", NAME, state);
  endtask

  task automatic release_pd(input logic [7:0] value);
    mode = value;
    @(posedge ref_clk);
    #5 pd = 1'b0;
  endtask

  // Bring the sequencer to a state and assert pd there
  // RUN is left after one period, so the plant switches as little as it can.
  task automatic power_down_in(input string state, input bit stop_clock, input logic level_stopped,
                               input logic [7:0] value, input logic [7:0] other);
    release_pd(value);
    if (state == "OFF") begin
      @(posedge ref_clk);
      #5 check(awake === 1'b1 && div_rst_n === 1'b0, "OFF reached with awake high");
    end else if (state == "DIV") begin
      `AWAIT(div_rst_n === 1'b1, 5 * PERIOD, "div_rst_n rises")
      #5 check(drv_en === 1'b0 && sel === decode(value), "DIV reached with the code loaded");
    end else if (state == "RUN") begin
      `AWAIT(drv_en === 1'b1, 6 * PERIOD, "drv_en rises")
      #5;
    end else begin
      `AWAIT(drv_en === 1'b1, 6 * PERIOD, "drv_en rises")
      #5 mode = other;
      `AWAIT(drv_en === 1'b0, 2 * PERIOD, "drv_en falls on the mode change")
      #5;
      if (state == "HOLD2") begin
        @(posedge ref_clk);
        #5 check(sel === decode(other), "HOLD2 reached with the new code loaded");
      end
    end
    power_down(state, stop_clock, level_stopped);
  endtask

  // Change the mode while running
  // drv_en must fall on the next edge, sel load on the middle edge of HOLD and
  // drv_en rise two periods after it fell. Where a record length is given, the
  // plant must settle at the new code's wake-up level.
  task automatic change_mode(input logic [7:0] value, input realtime record_ns);
    realtime change_time, settled;
    int      change_edges, fall_edges;
    logic [7:0] old_sel;

    old_sel = sel;
    @(posedge ref_clk);
    #5 mode = value;
    change_time = $realtime;
    change_edges = edges;
    if (record_ns > 0) fork record(record_ns); join_none

    if (decode(value) == old_sel) begin
      #(3 * PERIOD);
      check(drv_en === 1'b1 && drv_rise_time < change_time,
            $sformatf("mode %b keeps the code, so drv_en stays high", value));
      $display("%s mode change: %b keeps the code", NAME, value);
    end else begin
      `AWAIT(drv_en === 1'b0, 2 * PERIOD, "drv_en falls after a mode change")
      check(edges - change_edges == 1, "drv_en falls on the next edge");
      fall_edges = edges;
      check(sel === old_sel, "sel holds while drv_en falls");
      @(posedge ref_clk);
      #5 check(ready === 1'b0 && drv_en === 1'b0, "ready low through HOLD");
      `AWAIT(drv_en === 1'b1, 3 * PERIOD, "drv_en rises after HOLD")
      check(edges - fall_edges == 2,
            $sformatf("HOLD lasted %0d edges, not 2", edges - fall_edges));
      check(sel_time - drv_fall_time > PERIOD / 2 && drv_rise_time - sel_time > PERIOD / 2,
            "sel loads on the middle edge of HOLD");
      #2;
      check(sel === decode(value), $sformatf("sel %b after the change to %b", sel, value));
      check(fc_en === |(decode(value) & 8'h55), "fc_en for the new code");
      $display("%s mode change: %b applied %0.1f ns after the change", NAME, value,
               drv_rise_time - change_time);
    end

    if (record_ns > 0) begin
      wait (recording == 1'b0);
      check(level_known[value], $sformatf("a wake-up level is known for mode %b", value));
      settled = settle_time(level[value]);
      check(settled <= WAKE_LIMIT_NS,
            $sformatf("plant within 0.5 dB of %0.2f dBm %0.1f ns after the change to %b",
                      level[value], settled, value));
      $display("%s mode change: plant at %0.2f dBm, within 0.5 dB of %0.2f dBm after %0.1f ns",
               NAME, pout_dbm, level[value], settled);
    end
  endtask

  // Turn every position off
  task automatic off_code(input logic [7:0] value, input realtime wait_ns);
    change_mode(value, 0);
    #(wait_ns);
    check(sel === 8'h00 && fc_en === 1'b0, $sformatf("mode %b turns every position off", value));
    if (PLANT)
      check(pout_dbm < -100, $sformatf("the plant gives %0.1f dBm with mode %b", pout_dbm, value));
    $display("%s off code: mode %b, plant at %0.1f dBm", NAME, value, pout_dbm);
  endtask

  // Step through every mode value
  // 00 and 11 leave a position off in every bank, and fc_en stays low when no
  // position selects Fc.
  task automatic every_mode();
    for (int value = 0; value < 256; value++) begin
      @(posedge ref_clk);
      #5 mode = value;
      repeat (3) @(posedge ref_clk);
      #5;
      check(drv_en === 1'b1, $sformatf("drv_en high again after mode %b", mode));
      check(sel === decode(mode), $sformatf("sel %b for mode %b", sel, mode));
      for (int p = 0; p < 4; p++)
        if (mode[2*p] == mode[2*p+1])
          check(sel[2*p+:2] === 2'b00, $sformatf("position %0d off for mode %b", p, mode));
      check(fc_en === |(decode(mode) & 8'h55), $sformatf("fc_en for mode %b", mode));
    end
    $display("%s modes: all 256 values applied", NAME);
  endtask

  // Change the mode twice within HOLD
  // A change before the middle edge is loaded there; one after it gets a HOLD
  // of its own.
  task automatic change_twice(input logic [7:0] first, input logic [7:0] second,
                              input logic [7:0] third, input logic [7:0] fourth);
    @(posedge ref_clk);
    #5 mode = first;
    @(posedge ref_clk);
    #5 mode = second;
    `AWAIT(drv_en === 1'b1, 3 * PERIOD, "drv_en rises after HOLD")
    #2 check(sel === decode(second), "the code at the middle edge is applied");
    @(posedge ref_clk);
    #5 mode = third;
    @(posedge ref_clk);
    @(posedge ref_clk);
    #5 mode = fourth;
    repeat (8) @(posedge ref_clk);
    #5 check(sel === decode(fourth) && drv_en === 1'b1,
             "a change after the middle edge gets a HOLD of its own");
    $display("%s mode change: twice within HOLD", NAME);
  endtask

endmodule

// Testbench

module txpa_seq_tb;

  localparam logic [7:0] ALL_FC  = 8'b01_01_01_01;
  localparam logic [7:0] ALL_FC3 = 8'b10_10_10_10;
  localparam logic [7:0] MIXED   = 8'b10_10_01_01;
  localparam logic [7:0] SPLIT   = 8'b01_10_01_10;
  localparam logic [7:0] FC3_OFF = 8'b11_10_00_10;

  // The model integrates the network in 10 ps steps whenever a plate moves,
  // about 90 CPU seconds per microsecond in Icarus, so only the checks that
  // need the plant run on it. The rest run on a second sequencer alone.
  txpa_seq_harness #(.PLANT(1'b1), .NAME("plant")) plant_run ();
  txpa_seq_harness #(.PLANT(1'b0), .NAME("logic")) logic_run ();

  task automatic finish();
    $display("seq_bench: %0d checks", plant_run.checks + logic_run.checks);
    $display("failures = %0d", plant_run.failures + logic_run.failures);
    $finish;
  endtask

  // Stop a run that hangs
  initial begin
    #100_000;
    plant_run.check(1'b0, "time-out");
    finish();
  end

  // Run the plant and the logic side by side
  // The model steps its carrier time base even while asleep, so the two
  // sequences run at once to keep the simulated time short.
  initial begin
    fork
      begin
        // Power up with pd high
        #70;
        plant_run.check({plant_run.awake, plant_run.div_rst_n, plant_run.drv_en, plant_run.sel} === '0,
                        "every output low after power-up");

        // Wake the plant with two codes and change between them
        plant_run.wake(ALL_FC, 9.0, 280);
        plant_run.power_down("RUN", 1'b0, 1'b0);
        plant_run.wake(MIXED, 0.5, 280);
        plant_run.change_mode(ALL_FC, 150);
        plant_run.change_mode(MIXED, 150);

        // Turn every position off on the plant
        plant_run.off_code(8'h00, 40);
        plant_run.off_code(8'hff, 0);
        plant_run.power_down("RUN", 1'b0, 1'b0);

        // Assert pd in OFF and RUN, with ref_clk running and stopped
        plant_run.power_down_in("OFF", 1'b0, 1'b0, MIXED, ALL_FC3);
        plant_run.power_down_in("OFF", 1'b1, 1'b1, MIXED, ALL_FC3);
        plant_run.power_down_in("RUN", 1'b0, 1'b0, MIXED, ALL_FC3);
        plant_run.power_down_in("RUN", 1'b1, 1'b1, MIXED, ALL_FC3);
      end
      begin
        // Wake the logic at every alignment and step through every code
        #70;
        logic_run.wake(SPLIT, 19.5, 0);
        logic_run.change_mode(8'b10_10_01_00, 0);
        logic_run.change_mode(8'b10_10_01_11, 0);
        logic_run.change_twice(ALL_FC, ALL_FC3, MIXED, SPLIT);
        logic_run.power_down("RUN", 1'b0, 1'b0);
        logic_run.wake(ALL_FC3, 14.5, 0);
        logic_run.off_code(8'b00_11_11_00, 0);
        logic_run.change_mode(FC3_OFF, 0);
        logic_run.check(logic_run.sel === 8'b00_10_00_10 && logic_run.fc_en === 1'b0,
                        "positions 1 and 3 off and fc_en low with no position at Fc");
        logic_run.every_mode();
        logic_run.power_down("RUN", 1'b1, 1'b0);

        // Assert pd in DIV, HOLD1 and HOLD2, with ref_clk running and stopped
        // The plant only switches in RUN, so these need no plant.
        logic_run.power_down_in("DIV", 1'b0, 1'b0, MIXED, ALL_FC3);
        logic_run.power_down_in("DIV", 1'b1, 1'b0, MIXED, ALL_FC3);
        logic_run.power_down_in("HOLD1", 1'b0, 1'b0, MIXED, ALL_FC3);
        logic_run.power_down_in("HOLD1", 1'b1, 1'b0, MIXED, ALL_FC3);
        logic_run.power_down_in("HOLD2", 1'b0, 1'b0, MIXED, ALL_FC3);
        logic_run.power_down_in("HOLD2", 1'b1, 1'b1, MIXED, ALL_FC3);
      end
    join
    finish();
  end

endmodule
