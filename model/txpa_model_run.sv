// Steady-state run of the real-number model

`timescale 1ns/1ps

module txpa_model_run;

  localparam int SETTLE_WINDOWS = 6;
  localparam int AVERAGE_WINDOWS = 2;
  localparam int LIMIT_WINDOWS = 200;

  logic       awake, div_rst_n, ret_rst_n, fc_en, drv_en;
  logic [7:0] sel;
  real        pout_dbm, phase_err_deg;
  logic       runt;

  txpa_model dut (
    .awake(awake), .div_rst_n(div_rst_n), .ret_rst_n(ret_rst_n), .fc_en(fc_en), .drv_en(drv_en),
    .sel(sel), .pout_dbm(pout_dbm), .phase_err_deg(phase_err_deg), .runt(runt)
  );

  string code;
  int    runts;

  always @(posedge runt) runts++;

  function automatic real power_db(input real re, input real im, input real ref_re, input real ref_im);
    real num, den;
    num = re * re + im * im;
    den = ref_re * ref_re + ref_im * ref_im;
    if (den <= 0.0 || num <= 1e-30 * den) return -300.0;
    return 10.0 * $log10(num / den);
  endfunction

  function automatic string tone_name(input int m);
    case (m)
      0: tone_name = "fc3";
      1: tone_name = "fc23";
      2: tone_name = "fc";
      3: tone_name = "fc43";
      default: tone_name = "fc53";
    endcase
  endfunction

  function automatic real worst(input real a, input real b);
    return (a > b) ? a : b;
  endfunction

  // Read a parameter file of "name = value" lines
  task automatic read_params(input string path);
    int    fd, count, line_number;
    string line, name, rest;
    real   value;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "txpa_model_run: cannot open parameter file %s", path);
    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      count = $sscanf(line, "%s", name);
      if (count < 1 || name.substr(0, 0) == "#") continue;
      count = $sscanf(line, "%s = %f %s", name, value, rest);
      if (count != 2) $fatal(1, "txpa_model_run: %s line %0d is not \"name = value\": %s", path, line_number, line);
      if (!dut.set_param(name, value)) $fatal(1, "txpa_model_run: %s line %0d names no model parameter: %s", path, line_number, name);
    end
    $fclose(fd);
    $display("txpa_model_run: %0d lines read from %s", line_number, path);
  endtask

  // Apply a plusarg that sets a bank's mismatch
  task automatic mismatch(input string plusarg, input string name, input real scale);
    string text;
    real   value;
    int    count;
    if ($value$plusargs({plusarg, "=%s"}, text)) begin
      count = $sscanf(text, "%f", value);
      if (count != 1 || text.len() == 0) $fatal(1, "txpa_model_run: +%s=%s is not a number", plusarg, text);
      void'(dut.set_param(name, value * scale));
      $display("txpa_model_run: %s = %g", plusarg, value);
    end
  endtask

  initial begin
    string path;
    int    fc_cells, fc3_cells, gated_cells, windows, seen;
    real   load_re[4], load_im[4], bank_re[3], bank_im[3], source_re[3], source_im[3];
    real   primary_re[3][5], primary_im[3][5], primary_square[3], top_high[3], top_low[3];
    real   energy, length, carrier_w, pout, pdc, eff;
    real   fc3_dbc, fc23_dbc, bank_fc3_dbc, bank_fc23_dbc, src_fc3_dbc, src_fc23_dbc, harm3_dbc;

    // Read the arguments
    if (!$value$plusargs("code=%s", code)) $fatal(1, "txpa_model_run: +code=CCCC is required");
    if (code.len() != 4) $fatal(1, "txpa_model_run: code %s must be four of F, T, G, 0", code);
    sel = 8'b0;
    fc_cells = 0;
    fc3_cells = 0;
    gated_cells = 0;
    for (int p = 0; p < 4; p++) begin
      if (code[p] == "F" || code[p] == "f") begin
        sel[2 * p] = 1'b1;
        fc_cells++;
      end else if (code[p] == "T" || code[p] == "t") begin
        sel[2 * p + 1] = 1'b1;
        fc3_cells++;
      end else if (code[p] == "G" || code[p] == "g") begin
        sel[2 * p +: 2] = 2'b11;
        gated_cells++;
      end else if (code[p] != "0") begin
        $fatal(1, "txpa_model_run: code %s must be four of F, T, G, 0", code);
      end
    end
    if ($value$plusargs("params=%s", path)) read_params(path);
    if ($value$plusargs("trace=%s", path)) begin
      dut.trace_fd = $fopen(path, "w");
      if (dut.trace_fd == 0) $fatal(1, "txpa_model_run: cannot write trace %s", path);
      $fdisplay(dut.trace_fd, "time plate0 plate4 plate8 top0 vload up0 down0 vdd vss");
    end
    mismatch("amp0", "amp0", 1.0);
    mismatch("amp1", "amp1", 1.0);
    mismatch("amp2", "amp2", 1.0);
    mismatch("skew0_ps", "skew0_s", 1e-12);
    mismatch("skew1_ps", "skew1_s", 1e-12);
    mismatch("skew2_ps", "skew2_s", 1e-12);

    // Wake the plant with every control released at once
    awake = 1'b1;
    div_rst_n = 1'b1;
    ret_rst_n = 1'b1;
    drv_en = 1'b1;
    // The gated carrier is taken from fc, so fc runs for it too
    fc_en = fc_cells + gated_cells > 0;
    $display("txpa_model_run: code %s, sel %b", code, sel);

    // Wait for every bank to start, then let the network settle
    seen = dut.win_count;
    windows = 0;
    if (fc_cells + fc3_cells + gated_cells > 0) begin
      while (!dut.win_banks_on) begin
        @(dut.win_count);
        if (++windows > LIMIT_WINDOWS) $fatal(1, "txpa_model_run: the banks never started");
      end
    end else begin
      repeat (4) @(dut.win_count);
    end
    repeat (SETTLE_WINDOWS) @(dut.win_count);
    dut.record = 1'b1;

    // Average whole Fc/3 windows
    for (int n = 0; n < 4; n++) begin
      load_re[n] = 0.0;
      load_im[n] = 0.0;
    end
    for (int m = 0; m < 3; m++) begin
      bank_re[m] = 0.0;
      bank_im[m] = 0.0;
      source_re[m] = 0.0;
      source_im[m] = 0.0;
    end
    for (int k = 0; k < 3; k++) begin
      for (int m = 0; m < 5; m++) begin
        primary_re[k][m] = 0.0;
        primary_im[k][m] = 0.0;
      end
      primary_square[k] = 0.0;
      top_high[k] = -1e30;
      top_low[k] = 1e30;
    end
    energy = 0.0;
    length = 0.0;
    for (int w = 0; w < AVERAGE_WINDOWS; w++) begin
      @(dut.win_count);
      for (int n = 0; n < 4; n++) begin
        load_re[n] += dut.win_load_re[n] / AVERAGE_WINDOWS;
        load_im[n] += dut.win_load_im[n] / AVERAGE_WINDOWS;
      end
      for (int k = 0; k < 3; k++)
        for (int m = 0; m < 3; m++) begin
          bank_re[m] += dut.win_bank_re[k][m] / AVERAGE_WINDOWS;
          bank_im[m] += dut.win_bank_im[k][m] / AVERAGE_WINDOWS;
          source_re[m] += dut.win_source_re[k][m] / AVERAGE_WINDOWS;
          source_im[m] += dut.win_source_im[k][m] / AVERAGE_WINDOWS;
        end
      for (int k = 0; k < 3; k++) begin
        for (int m = 0; m < 5; m++) begin
          primary_re[k][m] += dut.win_primary_re[k][m] / AVERAGE_WINDOWS;
          primary_im[k][m] += dut.win_primary_im[k][m] / AVERAGE_WINDOWS;
        end
        primary_square[k] += dut.win_primary_square[k] / AVERAGE_WINDOWS;
        if (dut.win_top_high[k] > top_high[k]) top_high[k] = dut.win_top_high[k];
        if (dut.win_top_low[k] < top_low[k]) top_low[k] = dut.win_top_low[k];
      end
      energy += dut.win_energy;
      length += dut.win_time;
    end

    // Figures at the load and on the bank sources
    carrier_w = (load_re[2] * load_re[2] + load_im[2] * load_im[2]) / (2.0 * dut.r_load_ohm);
    pout = (carrier_w > 1e-27) ? 10.0 * $log10(carrier_w / 1e-3) : -200.0;
    pdc = energy / length;
    eff = (pdc > 0.0) ? 100.0 * carrier_w / pdc : 0.0;
    fc3_dbc = power_db(load_re[0], load_im[0], load_re[2], load_im[2]);
    fc23_dbc = power_db(load_re[1], load_im[1], load_re[2], load_im[2]);
    harm3_dbc = power_db(load_re[3], load_im[3], load_re[2], load_im[2]);
    bank_fc3_dbc = power_db(bank_re[0], bank_im[0], bank_re[2], bank_im[2]);
    bank_fc23_dbc = power_db(bank_re[1], bank_im[1], bank_re[2], bank_im[2]);
    src_fc3_dbc = power_db(source_re[0], source_im[0], source_re[2], source_im[2]);
    src_fc23_dbc = power_db(source_re[1], source_im[1], source_re[2], source_im[2]);

    if (pout != pout || pdc != pdc || eff != eff) $fatal(1, "txpa_model_run: the run gave NaN");
    if (pdc <= 0.0) $fatal(1, "txpa_model_run: supply power is %g W", pdc);

    $display("pout_dbm = %.4f", pout);
    $display("pdc_mw = %.4f", pdc * 1e3);
    $display("eff_pct = %.4f", eff);
    $display("spur_dbc = %.4f", worst(fc3_dbc, fc23_dbc));
    $display("fc3_dbc = %.4f", fc3_dbc);
    $display("fc23_dbc = %.4f", fc23_dbc);
    $display("harm3_dbc = %.4f", harm3_dbc);
    $display("bank_fc3_dbc = %.4f", bank_fc3_dbc);
    $display("bank_fc23_dbc = %.4f", bank_fc23_dbc);
    $display("src_fc3_dbc = %.4f", src_fc3_dbc);
    $display("src_fc23_dbc = %.4f", src_fc23_dbc);
    $display("phase_err_deg = %.4f", phase_err_deg);
    $display("runts = %0d", runts);

    // Primary currents, rms over the window and at each multiple of Fc/3,
    // and the top plates' extremes against the board
    for (int k = 0; k < 3; k++) begin
      $display("primary%0d_rms_ma = %.4f", k, 1e3 * $sqrt(primary_square[k]));
      for (int m = 0; m < 5; m++)
        $display("primary%0d_%s_ma = %.4f", k, tone_name(m),
                 1e3 * $sqrt(0.5 * (primary_re[k][m] * primary_re[k][m] + primary_im[k][m] * primary_im[k][m])));
    end
    for (int k = 0; k < 3; k++) begin
      $display("txo%0d_max_v = %.4f", k, top_high[k]);
      $display("txo%0d_min_v = %.4f", k, top_low[k]);
    end
    $display("txo_max_v = %.4f", worst(worst(top_high[0], top_high[1]), top_high[2]));
    $display("txo_min_v = %.4f", -worst(worst(-top_low[0], -top_low[1]), -top_low[2]));
    $display("end_ns = %.3f", $realtime);
    $finish;
  end

endmodule
