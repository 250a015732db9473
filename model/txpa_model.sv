// daybreak_txpa real-number model

`timescale 1ns/1ps

module txpa_model #(
  // Typical values, from the block runs of bench model at tt
  // Supply and cells
  parameter real VDD_V         = 1.8,
  parameter real R_UP_OHM      = 11.39,
  parameter real R_DOWN_OHM    = 10.66,
  parameter real C_UNIT_F      = 2.092e-12,
  parameter real C_PLATE_F     = 0.280e-12,
  parameter real C_TOP_F       = 59.6e-15,

  // Mux and driver, from its input edge to the middle of the closing gate's
  // edge
  parameter real MUX_RISE_S    = 549.5e-12,
  parameter real MUX_FALL_S    = 531.5e-12,
  parameter real DEAD_RISE_S   = 62.7e-12,
  parameter real DEAD_FALL_S   = 52.6e-12,

  // Final devices' gate-to-drain share of their gate capacitance
  parameter real MILLER_UP     = 0.25,
  parameter real MILLER_DOWN   = 0.25,

  // Lengthening of each gate edge's delay from fc per fraction of supply lost
  parameter real STRETCH_DOWN_OFF = 1.33,
  parameter real STRETCH_DOWN_ON  = 1.72,
  parameter real STRETCH_UP_OFF   = 1.65,
  parameter real STRETCH_UP_ON    = 1.47,

  // Divider, rising edges from clk and falling edges from clkb
  parameter real FC_RISE_S     = 313.1e-12,
  parameter real FC_FALL_S     = 299.1e-12,
  parameter real PH_RISE0_S    = 299.3e-12,
  parameter real PH_RISE1_S    = 300.0e-12,
  parameter real PH_RISE2_S    = 300.4e-12,
  parameter real PH_FALL0_S    = 297.8e-12,
  parameter real PH_FALL1_S    = 298.2e-12,
  parameter real PH_FALL2_S    = 297.9e-12,
  parameter real ENABLE_S      = 150e-12,
  parameter real CLKB_LAG_S    = 545.5e-12,

  // Wake-up
  parameter real BUFFER_SETTLE_S = 12.0e-9,

  // Combiner, as bench/combiner.spice
  parameter real F_CARRIER_HZ  = 915e6,
  parameter real L_PRIMARY_H   = 3.8e-9,
  parameter real L_SECONDARY_H = 6.2e-9,
  parameter real K_COUPLING    = 0.8,
  parameter real Q_COIL        = 12.0,
  parameter real C_TUNE_F      = 1.64e-12,
  parameter real R_LOAD_OHM    = 50.0,

  // Return strap of each primary to the macro's vss, as txpa_core
  parameter real R_RETURN_OHM  = 0.057,

  // Supply, as bench/package.spice and the core's decoupling
  parameter real R_SOURCE_OHM  = 0.05,
  parameter real L_LEAD_H      = 0.5e-9,
  parameter real R_LEAD_OHM    = 0.05,
  parameter real C_DECAP_F     = 0.90e-9,
  parameter real R_DECAP_OHM   = 0.4,
  parameter real C_RAIL_F      = 9.5e-12,

  // Fixed blocks and the drivers' own switching
  parameter real P_BUFFER_W    = 1.05e-3,
  parameter real P_DIVIDER_W   = 1.30e-3,
  parameter real E_MUX_J       = 0.422e-12,
  parameter real E_DRIVER_J    = 1.88e-12,

  // Integration
  parameter real STEP_S        = 20e-12
) (
  input  logic       awake,
  input  logic       div_rst_n,
  input  logic       ret_rst_n,
  input  logic       fc_en,
  input  logic       drv_en,
  input  logic [7:0] sel,
  output real        pout_dbm,
  output real        phase_err_deg,
  output logic       runt
);

  localparam int BANKS = 3;
  localparam int CELLS = 4;
  localparam int PLATES = BANKS * CELLS;
  localparam int QUEUE = 16;
  localparam int TONES = 4;
  localparam int HARMONICS = 5;
  localparam int LEVELS = 11;
  localparam real PI = 3.14159265358979;

  // Sides of a final stage, and the state of its switched source
  localparam int DOWN = 0;
  localparam int UP = 1;
  localparam int FLOAT = 2;

  // Switch events: a gate edge of one side, or the source's new level
  localparam int DOWN_OFF = 0;
  localparam int DOWN_ON = 1;
  localparam int UP_OFF = 2;
  localparam int UP_ON = 3;
  localparam int SOURCE_DOWN = 4;
  localparam int SOURCE_UP = 5;

  // Parameter values in force
  // They start at the module parameters; set_param changes them at time 0,
  // before the plant's first cycle.
  real vdd_v = VDD_V;
  real r_up_ohm = R_UP_OHM;
  real r_down_ohm = R_DOWN_OHM;
  // Final-stage devices against their gate drive, 0 to 100% in tenths: the
  // conductance at a small drain voltage and the current at half and at the
  // whole supply (typical corner). The conductance is scaled to the switch
  // resistance above.
  real g_up_table[11] = '{2.73e-9, 2.53e-7, 7.03e-6, 9.58e-5, 1.267e-3, 1.0185e-2, 2.7141e-2, 4.4198e-2, 5.8989e-2,
                          7.0980e-2, 8.0143e-2};
  real i_up_table[11] = '{2.86e-8, 6.52e-7, 8.66e-6, 1.254e-4, 1.345e-3, 5.322e-3, 1.2052e-2, 2.0966e-2, 3.1433e-2,
                          4.2813e-2, 5.4517e-2};
  real g_down_table[11] = '{4.46e-11, 5.52e-9, 6.91e-7, 7.267e-5, 3.239e-3, 2.0152e-2, 3.9558e-2, 5.5427e-2, 6.7745e-2,
                            7.6953e-2, 8.3559e-2};
  real i_down_table[11] = '{4.53e-11, 4.09e-9, 3.78e-7, 2.941e-5, 8.843e-4, 4.980e-3, 1.1082e-2, 1.7640e-2, 2.4277e-2,
                            3.0839e-2, 3.7238e-2};
  real i_up_half_table[11] = '{2.407e-9, 1.187e-7, 1.933e-6, 2.562e-5, 3.810e-4, 2.681e-3, 7.847e-3, 1.525e-2, 2.408e-2,
                              3.358e-2, 4.295e-2};
  real i_down_half_table[11] = '{1.575e-11, 1.625e-9, 1.746e-7, 1.574e-5, 5.474e-4, 3.656e-3, 8.925e-3, 1.491e-2,
                                2.108e-2, 2.723e-2, 3.321e-2};
  // Gate edges of a cell whose output is held at mid-rail: the time at which
  // each edge has gone 2, 10, 20 ... 90 and 98% of its way, from its 50% point
  // (typical corner), edge k at k * LEVELS. Past 98% the gate settles
  // exponentially with the time constant of its last tenth.
  real edge_level[LEVELS] = '{0.02, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.98};
  real edge_at[4 * LEVELS] = '{
    -82.3e-12, -61.5e-12, -43.3e-12, -27.8e-12, -13.5e-12, 0.0, 12.9e-12, 25.0e-12, 36.6e-12, 51.3e-12, 80.4e-12,
    -74.1e-12, -54.5e-12, -39.5e-12, -26.6e-12, -13.5e-12, 0.0, 14.1e-12, 29.5e-12, 48.7e-12, 78.5e-12, 141.9e-12,
    -73.1e-12, -54.0e-12, -38.6e-12, -25.4e-12, -12.7e-12, 0.0, 12.8e-12, 25.6e-12, 39.8e-12, 60.6e-12, 104.9e-12,
    -60.5e-12, -46.8e-12, -34.6e-12, -23.6e-12, -12.1e-12, 0.0, 12.3e-12, 24.9e-12, 38.5e-12, 56.9e-12, 93.5e-12};
  real miller[2] = '{MILLER_DOWN, MILLER_UP};
  real stretch[4] = '{STRETCH_DOWN_OFF, STRETCH_DOWN_ON, STRETCH_UP_OFF, STRETCH_UP_ON};
  real c_unit_f = C_UNIT_F;
  real c_plate_f = C_PLATE_F;
  real c_top_f = C_TOP_F;
  real mux_rise_s = MUX_RISE_S;
  real mux_fall_s = MUX_FALL_S;
  real dead_rise_s = DEAD_RISE_S;
  real dead_fall_s = DEAD_FALL_S;
  real fc_rise_s = FC_RISE_S;
  real fc_fall_s = FC_FALL_S;
  real ph_rise_s[BANKS] = '{PH_RISE0_S, PH_RISE1_S, PH_RISE2_S};
  real ph_fall_s[BANKS] = '{PH_FALL0_S, PH_FALL1_S, PH_FALL2_S};
  real enable_s = ENABLE_S;
  real clkb_lag_s = CLKB_LAG_S;
  real buffer_settle_s = BUFFER_SETTLE_S;
  real f_carrier_hz = F_CARRIER_HZ;
  real l_primary_h = L_PRIMARY_H;
  real l_secondary_h = L_SECONDARY_H;
  real k_coupling = K_COUPLING;
  real q_coil = Q_COIL;
  real c_tune_f = C_TUNE_F;
  real r_load_ohm = R_LOAD_OHM;
  real r_return_ohm = R_RETURN_OHM;
  real r_source_ohm = R_SOURCE_OHM;
  real l_lead_h = L_LEAD_H;
  real r_lead_ohm = R_LEAD_OHM;
  real c_decap_f = C_DECAP_F;
  real r_decap_ohm = R_DECAP_OHM;
  real c_rail_f = C_RAIL_F;
  real p_buffer_w = P_BUFFER_W;
  real p_divider_w = P_DIVIDER_W;
  real e_mux_j = E_MUX_J;
  real e_driver_j = E_DRIVER_J;
  real step_s = STEP_S;
  real amp[BANKS] = '{0.0, 0.0, 0.0};
  real skew_s[BANKS] = '{0.0, 0.0, 0.0};

  // Set one parameter by its name in a parameter file, SI units
  // Returns 0 for a name that the model does not know.
  function automatic int set_param(input string name, input real value);
    set_param = 1;
    if (name == "vdd_v") vdd_v = value;
    else if (name == "r_up_ohm") r_up_ohm = value;
    else if (name == "r_down_ohm") r_down_ohm = value;
    else if (name == "miller_up") miller[UP] = value;
    else if (name == "miller_down") miller[DOWN] = value;
    else if (name == "c_unit_f") c_unit_f = value;
    else if (name == "c_plate_f") c_plate_f = value;
    else if (name == "c_top_f") c_top_f = value;
    else if (name == "mux_rise_s") mux_rise_s = value;
    else if (name == "mux_fall_s") mux_fall_s = value;
    else if (name == "dead_rise_s") dead_rise_s = value;
    else if (name == "dead_fall_s") dead_fall_s = value;
    else if (name == "fc_rise_s") fc_rise_s = value;
    else if (name == "fc_fall_s") fc_fall_s = value;
    else if (name == "ph_rise0_s") ph_rise_s[0] = value;
    else if (name == "ph_rise1_s") ph_rise_s[1] = value;
    else if (name == "ph_rise2_s") ph_rise_s[2] = value;
    else if (name == "ph_fall0_s") ph_fall_s[0] = value;
    else if (name == "ph_fall1_s") ph_fall_s[1] = value;
    else if (name == "ph_fall2_s") ph_fall_s[2] = value;
    else if (name == "enable_s") enable_s = value;
    else if (name == "clkb_lag_s") clkb_lag_s = value;
    else if (name == "buffer_settle_s") buffer_settle_s = value;
    else if (name == "f_carrier_hz") f_carrier_hz = value;
    else if (name == "l_primary_h") l_primary_h = value;
    else if (name == "l_secondary_h") l_secondary_h = value;
    else if (name == "k_coupling") k_coupling = value;
    else if (name == "q_coil") q_coil = value;
    else if (name == "c_tune_f") c_tune_f = value;
    else if (name == "r_load_ohm") r_load_ohm = value;
    else if (name == "r_return_ohm") r_return_ohm = value;
    else if (name == "r_source_ohm") r_source_ohm = value;
    else if (name == "l_lead_h") l_lead_h = value;
    else if (name == "r_lead_ohm") r_lead_ohm = value;
    else if (name == "c_decap_f") c_decap_f = value;
    else if (name == "r_decap_ohm") r_decap_ohm = value;
    else if (name == "c_rail_f") c_rail_f = value;
    else if (name == "p_buffer_w") p_buffer_w = value;
    else if (name == "p_divider_w") p_divider_w = value;
    else if (name == "e_mux_j") e_mux_j = value;
    else if (name == "e_driver_j") e_driver_j = value;
    else if (name == "step_s") step_s = value;
    else if (name == "amp0") amp[0] = value;
    else if (name == "amp1") amp[1] = value;
    else if (name == "amp2") amp[2] = value;
    else if (name == "skew0_s") skew_s[0] = value;
    else if (name == "skew1_s") skew_s[1] = value;
    else if (name == "skew2_s") skew_s[2] = value;
    else begin
      set_param = 0;
      for (int n = 0; n <= 10; n++)
        if (name == $sformatf("g_up_%0d", 10 * n)) begin
          g_up_table[n] = value;
          set_param = 1;
        end else if (name == $sformatf("i_up_%0d", 10 * n)) begin
          i_up_table[n] = value;
          set_param = 1;
        end else if (name == $sformatf("g_down_%0d", 10 * n)) begin
          g_down_table[n] = value;
          set_param = 1;
        end else if (name == $sformatf("i_down_%0d", 10 * n)) begin
          i_down_table[n] = value;
          set_param = 1;
        end else if (name == $sformatf("i_up_half_%0d", 10 * n)) begin
          i_up_half_table[n] = value;
          set_param = 1;
        end else if (name == $sformatf("i_down_half_%0d", 10 * n)) begin
          i_down_half_table[n] = value;
          set_param = 1;
        end
      for (int k = 0; k < 4; k++) begin
        for (int n = 0; n < LEVELS; n++)
          if (name == $sformatf("edge_%s_%0d", edge_name(k), int'(100.0 * edge_level[n]))) begin
            edge_at[k * LEVELS + n] = value;
            set_param = 1;
          end
        if (name == $sformatf("stretch_%s", edge_name(k))) begin
          stretch[k] = value;
          set_param = 1;
        end
      end
    end
  endfunction

  // Network state
  // Plate p of bank k is index 4k+p. Each value is kept at the last two
  // time points for the second-order backward difference.
  real plate[PLATES], plate_1[PLATES], plate_2[PLATES];
  real top[BANKS], top_1[BANKS], top_2[BANKS];
  real primary[BANKS], primary_1[BANKS], primary_2[BANKS];
  real secondary, secondary_1, secondary_2;
  real tune, tune_1, tune_2;
  real rail_vdd, rail_vdd_1, rail_vdd_2, rail_vss, rail_vss_1, rail_vss_2;
  real lead_vdd, lead_vdd_1, lead_vdd_2, lead_vss, lead_vss_1, lead_vss_2;
  real decap, decap_1, decap_2;
  real step_prev;
  bit  restart;

  // Switches and their pending events
  // Each side's gate drive runs from 0 (off) to 1 (on). The pre-driver moves it
  // towards its target along the held cell's edge, and the plate's own slew
  // pulls it back through the final device's gate-to-drain capacitance.
  int  state[PLATES];
  real gate[PLATES][2], gate_new[PLATES][2], gate_target[PLATES][2], gate_span[PLATES][2];
  // Each event waits out its delay from the mux input edge that launched it.
  // event_wait is the delay still to go at the held cell's pace. The mux and
  // pre-driver run slower by 1 + stretch times the fraction by which the
  // macro's supply stands below vdd_v, so each plate's next event_time is
  // projected again at every step from the rails.
  real event_time[PLATES][QUEUE], event_launch[PLATES][QUEUE], event_wait[PLATES][QUEUE];
  int  event_kind[PLATES][QUEUE];
  real pace[6];
  int  pending[PLATES];
  bit  x_level[PLATES];

  // Divider and enable state
  bit  clocks_on;
  real awake_since;
  bit  [1:0] div_sync, ret_sync;
  bit  ring_run, ret_run;
  bit  [2:0] ring, ring_prev;
  bit  [2:0] retimed, retimed_prev;
  // enable_b is the output flop's state, and en_k follows it enable_s later:
  // enable_level is en_k at the cycle start and enable_at the time of its next change.
  bit  [2:0] enable_a, enable_b, enable_level;
  real enable_at[BANKS];
  bit  bank_active[BANKS];

  // Window tones and energy, one Fc/3 period at a time
  real tone_freq[TONES];
  real load_re[TONES], load_im[TONES];
  real bank_re[BANKS][3], bank_im[BANKS][3];
  real source_re[BANKS][3], source_im[BANKS][3];
  real energy_switch, energy_blocks;
  int  fc3_cells;

  // Primary currents at m Fc/3 for m = 1 to 5, their square and the top
  // plates' extremes, summed while a harness records
  real primary_re[BANKS][HARMONICS], primary_im[BANKS][HARMONICS], primary_square[BANKS];
  real top_high[BANKS], top_low[BANKS];

  // Figures of the last whole window, read by the run harness
  real win_load_re[TONES], win_load_im[TONES];
  real win_bank_re[BANKS][3], win_bank_im[BANKS][3];
  real win_source_re[BANKS][3], win_source_im[BANKS][3];
  real win_primary_re[BANKS][HARMONICS], win_primary_im[BANKS][HARMONICS], win_primary_square[BANKS];
  real win_top_high[BANKS], win_top_low[BANKS];
  real win_energy, win_time;
  int  win_count, win_fc3_cells;
  bit  win_banks_on;

  // Runts from mid-rail crossings of each plate
  real cross_at[PLATES];
  bit  runt_seen;

  real period_s;

  // Waveform trace, written while a harness has opened it
  int  trace_fd = 0;

  // Every tone is summed only while a harness records; the carrier at the load
  // and the banks' Fc/3 tones always are.
  bit  record = 0;

  // Step work space
  real plate_a[PLATES], plate_b[PLATES], plate_new[PLATES];
  real top_new[BANKS], primary_new[BANKS];
  real secondary_new, tune_new;
  real rail_vdd_new, rail_vss_new, lead_vdd_new, lead_vss_new, decap_new;

  // Affine forms over (1, secondary current, macro vdd, macro vss)
  real plate_form[PLATES][4], top_form[BANKS][4], primary_form[BANKS][4];
  real rows[3][4];

  // Identical cells of a bank, stepped once
  // A plate with the same selection, history and pending events as an earlier
  // one of its bank stays identical through a cycle, so only the first of each
  // group is solved, weighted by the group's size.
  int  twin[PLATES], weight[PLATES];
  real source_level[PLATES];
  bit  fc_carry[PLATES], gated_carry[PLATES];

  initial begin
    pout_dbm = -200.0;
    phase_err_deg = 0.0;
    runt = 1'b0;
  end

  // Helpers

  function automatic real sinc(input real x);
    if (x < 1e-4 && x > -1e-4) sinc = 1.0 - x * x / 6.0;
    else sinc = $sin(x) / x;
  endfunction

  function automatic real cubic(input real x);
    if (x < 1e-3 && x > -1e-3) cubic = 1.0 / 3.0 - x * x / 30.0;
    else cubic = ($sin(x) - x * $cos(x)) / (x * x * x);
  endfunction

  function automatic real wrap_deg(input real angle);
    real a;
    a = angle;
    while (a > 180.0) a = a - 360.0;
    while (a <= -180.0) a = a + 360.0;
    wrap_deg = a;
  endfunction

  function automatic real level_db(input real re, input real im, input real ref_re, input real ref_im);
    real num, den;
    num = re * re + im * im;
    den = ref_re * ref_re + ref_im * ref_im;
    if (den <= 0.0 || num <= 1e-30 * den) level_db = -300.0;
    else level_db = 10.0 * $log10(num / den);
  endfunction

  // Queue one switch event, launched by a mux input edge, in time order
  task automatic queue_event(input int index, input real launch, input real at, input int kind);
    int slot;
    if (pending[index] >= QUEUE) begin
      $display("txpa_model: switch event queue of plate %0d overflowed at %0.3f ns", index, at * 1e9);
      $finish(1);
    end
    slot = pending[index];
    while (slot > 0 && event_time[index][slot - 1] > at) begin
      event_time[index][slot] = event_time[index][slot - 1];
      event_launch[index][slot] = event_launch[index][slot - 1];
      event_wait[index][slot] = event_wait[index][slot - 1];
      event_kind[index][slot] = event_kind[index][slot - 1];
      slot--;
    end
    event_time[index][slot] = at;
    event_launch[index][slot] = launch;
    event_wait[index][slot] = at - launch;
    event_kind[index][slot] = kind;
    pending[index]++;
  endtask

  // Queue a gate edge by its 50% point
  task automatic queue_gate(input int index, input real launch, input real middle, input int kind);
    queue_event(index, launch, middle - edge_lead(kind), kind);
    if (kind == UP_ON) queue_event(index, launch, middle, SOURCE_UP);
    if (kind == DOWN_ON) queue_event(index, launch, middle, SOURCE_DOWN);
  endtask

  // Pace of the mux and pre-driver of each event kind at the present supply
  // The open-circuit sources keep the held cell's schedule, so that the source
  // figures carry the banks' own errors and no rail bounce.
  task automatic set_pace();
    real deficit;
    deficit = (vdd_v - (rail_vdd - rail_vss)) / vdd_v;
    for (int kind = 0; kind < 4; kind++) begin
      pace[kind] = 1.0 + stretch[kind] * deficit;
      if (pace[kind] < 0.1) pace[kind] = 0.1;
    end
    pace[SOURCE_DOWN] = 1.0;
    pace[SOURCE_UP] = 1.0;
  endtask

  // Project the next event of one plate from its remaining wait at the present pace
  // Only the first is projected: the events of a plate lie a dead time or an
  // edge apart, far more than the stretches of different kinds can move them.
  task automatic project_first(input int index, input real now);
    if (pending[index] > 0)
      event_time[index][0] = (event_launch[index][0] > now ? event_launch[index][0] : now)
                             + event_wait[index][0] * pace[event_kind[index][0]];
  endtask

  task automatic project_events(input real now);
    set_pace();
    for (int index = 0; index < PLATES; index++) project_first(index, now);
  endtask

  // Take a step of t0 to t1 off every pending wait, at the pace projected at t0
  task automatic spend_waits(input real t0, input real t1);
    real from;
    for (int index = 0; index < PLATES; index++)
      for (int slot = 0; slot < pending[index]; slot++) begin
        from = event_launch[index][slot] > t0 ? event_launch[index][slot] : t0;
        if (t1 > from) begin
          event_wait[index][slot] -= (t1 - from) / pace[event_kind[index][slot]];
          if (event_wait[index][slot] < 0.0) event_wait[index][slot] = 0.0;
        end
      end
  endtask

  function automatic string edge_name(input int kind);
    case (kind)
      DOWN_OFF: edge_name = "down_off";
      DOWN_ON:  edge_name = "down_on";
      UP_OFF:   edge_name = "up_off";
      default:  edge_name = "up_on";
    endcase
  endfunction

  // Time from an edge's start to its 50% point
  function automatic real edge_lead(input int kind);
    real first;
    first = (edge_level[1] - edge_level[0]) / (edge_at[kind * LEVELS + 1] - edge_at[kind * LEVELS]);
    edge_lead = -edge_at[kind * LEVELS] + edge_level[0] / first;
  endfunction

  // An edge's 10 to 90% time over 0.8, which sets the step while it runs
  function automatic real edge_span(input int kind);
    edge_span = (edge_at[kind * LEVELS + 9] - edge_at[kind * LEVELS + 1]) / 0.8;
  endfunction

  // Turn one edge of the mux logic into gate edges
  // Rising: the pull-down opens, the dead time passes, the pull-up closes.
  task automatic mux_edge(input int index, input real at, input bit rising);
    if (rising) begin
      queue_gate(index, at, at + mux_rise_s - dead_rise_s, DOWN_OFF);
      queue_gate(index, at, at + mux_rise_s, UP_ON);
    end else begin
      queue_gate(index, at, at + mux_fall_s - dead_fall_s, UP_OFF);
      queue_gate(index, at, at + mux_fall_s, DOWN_ON);
    end
  endtask

  // Gate drive of one side after a step of length h, before the plate's pull
  // The gate follows the held cell's edge from wherever it stands, so a gate
  // that the plate has pulled back resumes at the held edge's rate there. The
  // edge slows with the supply as the delay before it does.
  function automatic real gate_moved(input int index, input int side, input real h);
    real u, progress, left, rate, reach, tail;
    int  kind, base, n;
    bit  rising;

    u = gate[index][side];
    if (gate_span[index][side] <= 0.0 || u == gate_target[index][side]) return u;
    rising = gate_target[index][side] > 0.5;
    kind = 2 * side + rising;
    base = kind * LEVELS;
    progress = rising ? u : 1.0 - u;
    if (progress < 0.0) progress = 0.0;
    left = h / pace[kind];

    // Walk the held edge's segments
    while (left > 0.0 && progress < 1.0) begin
      n = 0;
      while (n < LEVELS - 1 && edge_level[n + 1] <= progress) n++;
      if (n == LEVELS - 1) begin
        tail = (edge_at[base + n] - edge_at[base + n - 1]) / $ln((1.0 - edge_level[n - 1]) / (1.0 - edge_level[n]));
        progress = 1.0 - (1.0 - progress) * $exp(-left / tail);
        if (1.0 - progress < 1e-3) progress = 1.0;
        left = 0.0;
      end else begin
        rate = (edge_level[n + 1] - edge_level[n]) / (edge_at[base + n + 1] - edge_at[base + n]);
        reach = (edge_level[n + 1] - progress) / rate;
        if (reach > left) begin
          progress += rate * left;
          left = 0.0;
        end else begin
          progress = edge_level[n + 1];
          left -= reach;
        end
      end
    end
    return rising ? progress : 1.0 - progress;
  endfunction

  // Apply every event due by time now
  task automatic apply_events(input real now);
    int index, slot, kind, side;
    for (index = 0; index < PLATES; index++)
      while (pending[index] > 0 && event_time[index][0] <= now + 1e-16) begin
        kind = event_kind[index][0];
        if (kind == SOURCE_UP) state[index] = UP;
        else if (kind == SOURCE_DOWN) state[index] = DOWN;
        else begin
          side = (kind == UP_ON || kind == UP_OFF) ? UP : DOWN;
          gate_target[index][side] = (kind == UP_ON || kind == DOWN_ON) ? 1.0 : 0.0;
          gate_span[index][side] = edge_span(kind);
          if (kind == UP_ON) energy_blocks += e_driver_j + e_mux_j;
        end
        for (slot = 1; slot < pending[index]; slot++) begin
          event_time[index][slot - 1] = event_time[index][slot];
          event_launch[index][slot - 1] = event_launch[index][slot];
          event_wait[index][slot - 1] = event_wait[index][slot];
          event_kind[index][slot - 1] = event_kind[index][slot];
        end
        pending[index]--;
        project_first(index, now);
      end
  endtask

  function automatic real next_event();
    real earliest;
    earliest = 1e30;
    for (int index = 0; index < PLATES; index++)
      if (pending[index] > 0 && event_time[index][0] < earliest) earliest = event_time[index][0];
    next_event = earliest;
  endfunction

  // Final-stage device of one side at gate drive u: its conductance at a small
  // drain voltage and the logarithms of its current at half and at the whole
  // supply, with their slopes in u
  // Each table is interpolated in its logarithm, because near the threshold
  // the current grows exponentially with the gate drive, and a linear blend of
  // the tenths would overstate it by up to a factor of three.
  // Icarus does not write a task's outputs into elements of an automatic array,
  // so the results go to module arrays.
  real device_g[PLATES][2], device_dg[PLATES][2];
  real device_half[PLATES][2], device_full[PLATES][2], device_dhalf[PLATES][2], device_dfull[PLATES][2];
  real gate_base[PLATES][2], gate_pull[PLATES][2];

  function automatic real log_of(input real value);
    log_of = $ln(value > 1e-18 ? value : 1e-18);
  endfunction

  // Logarithms of the tables, taken once the parameters are in force
  real log_g[2][11], log_half[2][11], log_full[2][11], rest_g[2][2], rest_dg[2][2];

  task automatic prepare_tables();
    for (int n = 0; n <= 10; n++) begin
      log_g[UP][n] = log_of(g_up_table[n] / (r_up_ohm * g_up_table[10]));
      log_half[UP][n] = log_of(i_up_half_table[n] / (r_up_ohm * g_up_table[10]));
      log_full[UP][n] = log_of(i_up_table[n] / (r_up_ohm * g_up_table[10]));
      log_g[DOWN][n] = log_of(g_down_table[n] / (r_down_ohm * g_down_table[10]));
      log_half[DOWN][n] = log_of(i_down_half_table[n] / (r_down_ohm * g_down_table[10]));
      log_full[DOWN][n] = log_of(i_down_table[n] / (r_down_ohm * g_down_table[10]));
    end
    for (int side = 0; side < 2; side++) begin
      rest_g[side][0] = $exp(log_g[side][0]);
      rest_dg[side][0] = 10.0 * (log_g[side][1] - log_g[side][0]) * rest_g[side][0];
      rest_g[side][1] = $exp(log_g[side][10]);
      rest_dg[side][1] = 10.0 * (log_g[side][10] - log_g[side][9]) * rest_g[side][1];
    end
  endtask

  task automatic device(input int index, input int side, input real u);
    real w;
    int n;
    if (u <= 0.0) u = 0.0;
    if (u >= 1.0) u = 1.0;

    // Gates at rest take their cached values
    if (u == 0.0 || u == 1.0) begin
      n = (u == 0.0) ? 0 : 10;
      device_g[index][side] = rest_g[side][n > 0];
      device_dg[index][side] = rest_dg[side][n > 0];
      device_half[index][side] = log_half[side][n];
      device_full[index][side] = log_full[side][n];
      device_dhalf[index][side] = 10.0 * (n > 0 ? log_half[side][10] - log_half[side][9] : log_half[side][1] - log_half[side][0]);
      device_dfull[index][side] = 10.0 * (n > 0 ? log_full[side][10] - log_full[side][9] : log_full[side][1] - log_full[side][0]);
      return;
    end
    n = int'($floor(10.0 * u));
    w = 10.0 * u - n;
    device_g[index][side] = $exp((1.0 - w) * log_g[side][n] + w * log_g[side][n + 1]);
    device_dg[index][side] = 10.0 * (log_g[side][n + 1] - log_g[side][n]) * device_g[index][side];
    device_half[index][side] = (1.0 - w) * log_half[side][n] + w * log_half[side][n + 1];
    device_full[index][side] = (1.0 - w) * log_full[side][n] + w * log_full[side][n + 1];
    device_dhalf[index][side] = 10.0 * (log_half[side][n + 1] - log_half[side][n]);
    device_dfull[index][side] = 10.0 * (log_full[side][n + 1] - log_full[side][n]);
  endtask

  // Device current at drain voltage x, its slope in x and its slope in u
  // A conductance g that saturates at current limit, i = g x / sqrt(1 + (g x / limit)^2).
  // The limit follows the drain voltage between the half and the whole supply
  // (exponentially, as the threshold falls with drain-induced barrier lowering).
  task automatic device_current(input int index, input int side, input real x,
                                output real current, output real slope, output real slope_drive);
    real g, s, span, log_limit, limit, ratio, root, share;
    g = device_g[index][side];
    span = device_full[index][side] - device_half[index][side];
    s = 2.0 * (x < 0.0 ? -x : x) / vdd_v - 1.0;
    if (s < -1.0) s = -1.0;
    if (s > 1.25) s = 1.25;
    log_limit = device_half[index][side] + s * span;
    limit = $exp(log_limit);
    if (g <= 0.0) begin
      current = 0.0;
      slope = 0.0;
      slope_drive = 0.0;
    end else begin
      ratio = g * x / limit;
      root = $sqrt(1.0 + ratio * ratio);
      current = g * x / root;
      share = ratio * ratio / (root * root);
      slope = g / (root * root * root);
      if (s > -1.0 && s < 1.25) slope += current * share * 2.0 * span / vdd_v * (x < 0.0 ? -1.0 : 1.0);
      slope_drive = x * device_dg[index][side] / (root * root * root)
                    + current * share * ((1.0 - s) * device_dhalf[index][side] + s * device_dfull[index][side]);
    end
  endtask

  // Shortest gate edge of a plate that is under way, 0 for none
  function automatic real ramp_under_way(input int index);
    ramp_under_way = 0.0;
    for (int side = 0; side < 2; side++)
      if (gate_span[index][side] > 0.0 && gate[index][side] != gate_target[index][side])
        if (ramp_under_way == 0.0 || gate_span[index][side] < ramp_under_way) ramp_under_way = gate_span[index][side];
  endfunction

  // One implicit step of the network from t0 to t1
  // Second-order backward differences, or backward Euler after a restart or
  // a large change of step. Each plate is eliminated into its top plate, each
  // top plate into its primary current and each primary into the secondary
  // loop current, so the step costs a scalar solve.
  task automatic network_step(input real t0, input real t1);
    real h, ratio, c0, c1, c2;
    real lm, rp, rs, g_unit, g_plate, g_top, g_rail, g_decap;
    real source, offset, d, hist_plate, hist_unit, hist_top, hist_primary, hist_secondary_flux, hist_tune;
    real p0, p_vdd, p_vss, p_top, e, t0_sum, t_vdd, t_vss, t_primary, f, z_vdd, z_vss, scale;
    real guess[PLATES], guess_vdd, guess_vss;
    real slope_up[PLATES], offset_up[PLATES], slope_down[PLATES], offset_down[PLATES];
    real drive_up[PLATES], drive_down[PLATES], gate_slope[2], u, pull, slope_drive;
    real current, slope, change, det, x1, x2, x3, hist_decap, decap_current, rail_current;
    real m[3][3], r[3];
    int k, p, i, n, iteration;

    h = t1 - t0;
    if (restart || step_prev <= 0.0) ratio = 1e9;
    else ratio = h / step_prev;
    if (ratio > 20.0 || ratio < 0.05) begin
      c0 = 1.0; c1 = 1.0; c2 = 0.0;
    end else begin
      c0 = (1.0 + 2.0 * ratio) / (1.0 + ratio);
      c1 = 1.0 + ratio;
      c2 = ratio * ratio / (1.0 + ratio);
    end

    lm = k_coupling * $sqrt(l_primary_h * l_secondary_h);
    rp = 2.0 * PI * f_carrier_hz * l_primary_h / q_coil;
    rs = 2.0 * PI * f_carrier_hz * l_secondary_h / q_coil;
    g_unit = c_unit_f * c0 / h;
    g_plate = c_plate_f * c0 / h;
    g_top = c_top_f * c0 / h;
    g_rail = BANKS * c_rail_f * c0 / h;
    g_decap = c_decap_f * c0 / h;

    // Gates moved by their pre-drivers, and the first guesses
    for (i = 0; i < PLATES; i++) begin
      for (int side = 0; side < 2; side++) begin
        gate_base[i][side] = gate_moved(i, side, h);
        gate_pull[i][side] = 0.0;
        if (gate[i][side] != gate_target[i][side]) gate_pull[i][side] = (side == UP ? -1.0 : 1.0) * miller[side] / vdd_v;
      end
      guess[i] = plate_1[i] + (restart ? 0.0 : (plate_1[i] - plate_2[i]) * h / step_prev);
    end
    guess_vdd = rail_vdd_1 + (restart ? 0.0 : (rail_vdd_1 - rail_vdd_2) * h / step_prev);
    guess_vss = rail_vss_1 + (restart ? 0.0 : (rail_vss_1 - rail_vss_2) * h / step_prev);

    // Newton iterations on the final-stage devices
    // Each device is linearised at the guesses, and the network is then linear:
    // every plate, top plate and primary current is eliminated into an affine
    // form of the secondary current and the two macro rails, which three
    // equations fix.
    for (iteration = 0; iteration < 8; iteration++) begin
      rows[0][0] = 0.0; rows[0][1] = 0.0; rows[0][2] = 0.0; rows[0][3] = 0.0;
      rows[1][0] = 0.0; rows[1][1] = 0.0; rows[1][2] = 0.0; rows[1][3] = 0.0;
      rows[2][0] = 0.0; rows[2][1] = 0.0; rows[2][2] = 0.0; rows[2][3] = 0.0;

      for (k = 0; k < BANKS; k++) begin
        offset = amp[k] * vdd_v;
        e = g_top;
        t0_sum = c_top_f * (c1 * (top_1[k] - rail_vss_1) - c2 * (top_2[k] - rail_vss_2)) / h;
        t_vdd = 0.0;
        t_vss = g_top;

        // Plates, each as p0 + p_vdd vdd + p_vss vss + p_top top
        for (p = 0; p < CELLS; p++) begin
          i = k * CELLS + p;
          if (weight[i] == 0) continue;
          // Each gate as its plate leaves it, with its slope against the plate
          for (int side = 0; side < 2; side++) begin
            u = gate_base[i][side] + gate_pull[i][side] * (guess[i] - plate_1[i]);
            pull = gate_pull[i][side];
            if (u < 0.0 || u > 1.0) pull = 0.0;
            device(i, side, u);
            gate_new[i][side] = (u < 0.0) ? 0.0 : (u > 1.0) ? 1.0 : u;
            gate_slope[side] = pull;
          end

          // Devices linearised at the guess, i_up = offset_up + slope_up (vdd + offset) - (slope_up - drive_up) plate
          device_current(i, UP, guess_vdd + offset - guess[i], current, slope, slope_drive);
          slope_up[i] = slope;
          drive_up[i] = slope_drive * gate_slope[UP];
          offset_up[i] = current - slope * (guess_vdd + offset - guess[i]) - drive_up[i] * guess[i];
          device_current(i, DOWN, guess[i] - guess_vss, current, slope, slope_drive);
          slope_down[i] = slope;
          drive_down[i] = slope_drive * gate_slope[DOWN];
          offset_down[i] = current - slope * (guess[i] - guess_vss) - drive_down[i] * guess[i];
          hist_plate = c_plate_f * (c1 * (plate_1[i] - rail_vss_1) - c2 * (plate_2[i] - rail_vss_2)) / h;
          hist_unit = c_unit_f * (c1 * (plate_1[i] - top_1[k]) - c2 * (plate_2[i] - top_2[k])) / h;
          d = slope_up[i] - drive_up[i] + slope_down[i] + drive_down[i] + g_plate + g_unit;
          p0 = (slope_up[i] * offset + offset_up[i] - offset_down[i] + hist_plate + hist_unit) / d;
          p_vdd = slope_up[i] / d;
          p_vss = (slope_down[i] + g_plate) / d;
          p_top = g_unit / d;
          plate_form[i][0] = p0;
          plate_form[i][1] = 0.0;
          plate_form[i][2] = p_vdd;
          plate_form[i][3] = p_vss;
          plate_a[i] = p_top;
          e += weight[i] * g_unit * (1.0 - p_top);
          t0_sum += weight[i] * (g_unit * p0 - hist_unit);
          t_vdd += weight[i] * g_unit * p_vdd;
          t_vss += weight[i] * g_unit * p_vss;
        end

        // Top plate: top = (t0_sum + t_vdd vdd + t_vss vss - primary) / e
        // Primary, closed on the macro's vss through its return strap:
        // top - vss = d(Lp ip + M is)/dt + (Rp + Rreturn) ip
        hist_primary = l_primary_h * (c1 * primary_1[k] - c2 * primary_2[k]) + lm * (c1 * secondary_1 - c2 * secondary_2);
        f = 1.0 / e + c0 * l_primary_h / h + rp + r_return_ohm;
        primary_form[k][0] = (t0_sum / e + hist_primary / h) / f;
        primary_form[k][1] = -(c0 * lm / h) / f;
        primary_form[k][2] = (t_vdd / e) / f;
        primary_form[k][3] = (t_vss / e - 1.0) / f;
        top_form[k][0] = t0_sum / e - primary_form[k][0] / e;
        top_form[k][1] = -primary_form[k][1] / e;
        top_form[k][2] = t_vdd / e - primary_form[k][2] / e;
        top_form[k][3] = t_vss / e - primary_form[k][3] / e;
        for (p = 0; p < CELLS; p++) begin
          i = k * CELLS + p;
          if (weight[i] == 0) continue;
          p_top = plate_a[i];
          plate_form[i][0] += p_top * top_form[k][0];
          plate_form[i][1] = p_top * top_form[k][1];
          plate_form[i][2] += p_top * top_form[k][2];
          plate_form[i][3] += p_top * top_form[k][3];
        end

        // Secondary loop: its share of the primary's flux
        f = c0 * lm / h;
        rows[0][0] += f * primary_form[k][0];
        rows[0][1] += f * primary_form[k][1];
        rows[0][2] += f * primary_form[k][2];
        rows[0][3] += f * primary_form[k][3];

        // Rails: pull-up currents out of vdd, pull-down, plate, top and primary currents into vss
        for (p = 0; p < CELLS; p++) begin
          i = k * CELLS + p;
          if (weight[i] == 0) continue;
          hist_plate = c_plate_f * (c1 * (plate_1[i] - rail_vss_1) - c2 * (plate_2[i] - rail_vss_2)) / h;
          p_vdd = weight[i] * (slope_up[i] - drive_up[i]);
          p_vss = weight[i] * (slope_down[i] + drive_down[i] + g_plate);
          rows[1][0] += p_vdd * plate_form[i][0] - weight[i] * (slope_up[i] * offset + offset_up[i]);
          rows[1][1] += p_vdd * plate_form[i][1];
          rows[1][2] += p_vdd * plate_form[i][2] - weight[i] * slope_up[i];
          rows[1][3] += p_vdd * plate_form[i][3];
          rows[2][0] += p_vss * plate_form[i][0] + weight[i] * (offset_down[i] - hist_plate);
          rows[2][1] += p_vss * plate_form[i][1];
          rows[2][2] += p_vss * plate_form[i][2];
          rows[2][3] += p_vss * plate_form[i][3] - weight[i] * (slope_down[i] + g_plate);
        end
        hist_top = c_top_f * (c1 * (top_1[k] - rail_vss_1) - c2 * (top_2[k] - rail_vss_2)) / h;
        rows[2][0] += g_top * top_form[k][0] - hist_top;
        rows[2][1] += g_top * top_form[k][1];
        rows[2][2] += g_top * top_form[k][2];
        rows[2][3] += g_top * (top_form[k][3] - 1.0);
        rows[2][0] += primary_form[k][0];
        rows[2][1] += primary_form[k][1];
        rows[2][2] += primary_form[k][2];
        rows[2][3] += primary_form[k][3];
      end

      // Secondary loop: sum of d(Ls is + M ip_k)/dt, coil and load loss and the tuning capacitor
      hist_secondary_flux = 0.0;
      for (k = 0; k < BANKS; k++)
        hist_secondary_flux += l_secondary_h * (c1 * secondary_1 - c2 * secondary_2) + lm * (c1 * primary_1[k] - c2 * primary_2[k]);
      hist_tune = c1 * tune_1 - c2 * tune_2;
      rows[0][0] += -hist_secondary_flux / h + hist_tune / c0;
      rows[0][1] += 3.0 * c0 * l_secondary_h / h + 3.0 * rs + r_load_ohm + h / (c_tune_f * c0);

      // vdd: the bond wires' current less the pull-ups, the decoupling and the array's own capacitance
      z_vdd = r_source_ohm + r_lead_ohm + c0 * l_lead_h / h;
      rows[1][0] += (vdd_v + l_lead_h * (c1 * lead_vdd_1 - c2 * lead_vdd_2) / h) / z_vdd;
      rows[1][2] += -1.0 / z_vdd;
      hist_decap = c_decap_f * (c1 * decap_1 - c2 * decap_2) / h;
      scale = 1.0 / (1.0 + g_decap * r_decap_ohm);
      rows[1][0] -= -hist_decap * scale - BANKS * c_rail_f * (c1 * (rail_vdd_1 - rail_vss_1) - c2 * (rail_vdd_2 - rail_vss_2)) / h;
      rows[1][2] -= g_decap * scale + g_rail;
      rows[1][3] -= -g_decap * scale - g_rail;

      // vss: every current into it sums to nothing
      z_vss = r_lead_ohm + c0 * l_lead_h / h;
      rows[2][0] += (l_lead_h * (c1 * lead_vss_1 - c2 * lead_vss_2) / h) / z_vss;
      rows[2][3] += -1.0 / z_vss;
      rows[2][0] += -hist_decap * scale - BANKS * c_rail_f * (c1 * (rail_vdd_1 - rail_vss_1) - c2 * (rail_vdd_2 - rail_vss_2)) / h;
      rows[2][2] += g_decap * scale + g_rail;
      rows[2][3] += -g_decap * scale - g_rail;

      // Solve the three equations, rows . (1, is, vdd, vss) = 0
      for (n = 0; n < 3; n++) begin
        m[n][0] = rows[n][1];
        m[n][1] = rows[n][2];
        m[n][2] = rows[n][3];
        r[n] = -rows[n][0];
      end
      det = m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1]) - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
            + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]);
      x1 = (r[0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1]) - m[0][1] * (r[1] * m[2][2] - m[1][2] * r[2])
            + m[0][2] * (r[1] * m[2][1] - m[1][1] * r[2])) / det;
      x2 = (m[0][0] * (r[1] * m[2][2] - m[1][2] * r[2]) - r[0] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
            + m[0][2] * (m[1][0] * r[2] - r[1] * m[2][0])) / det;
      x3 = (m[0][0] * (m[1][1] * r[2] - r[1] * m[2][1]) - m[0][1] * (m[1][0] * r[2] - r[1] * m[2][0])
            + r[0] * (m[1][0] * m[2][1] - m[1][1] * m[2][0])) / det;
      secondary_new = x1;
      rail_vdd_new = x2;
      rail_vss_new = x3;

      // Back-substitute
      change = 0.0;
      for (k = 0; k < BANKS; k++) begin
        primary_new[k] = primary_form[k][0] + primary_form[k][1] * x1 + primary_form[k][2] * x2 + primary_form[k][3] * x3;
        top_new[k] = top_form[k][0] + top_form[k][1] * x1 + top_form[k][2] * x2 + top_form[k][3] * x3;
        for (p = 0; p < CELLS; p++) begin
          i = k * CELLS + p;
          if (weight[i] == 0) plate_new[i] = plate_new[twin[i]];
          else plate_new[i] = plate_form[i][0] + plate_form[i][1] * x1 + plate_form[i][2] * x2 + plate_form[i][3] * x3;
          if (plate_new[i] - guess[i] > change) change = plate_new[i] - guess[i];
          if (guess[i] - plate_new[i] > change) change = guess[i] - plate_new[i];
          guess[i] = plate_new[i];
        end
      end
      if (x2 - guess_vdd > change) change = x2 - guess_vdd;
      if (guess_vdd - x2 > change) change = guess_vdd - x2;
      if (x3 - guess_vss > change) change = x3 - guess_vss;
      if (guess_vss - x3 > change) change = guess_vss - x3;
      guess_vdd = x2;
      guess_vss = x3;
      if (change < 1e-3) break;
    end

    // Gates at the step's end
    for (i = 0; i < PLATES; i++)
      for (int side = 0; side < 2; side++) begin
        u = gate_base[i][side] + gate_pull[i][side] * (plate_new[i] - plate_1[i]);
        gate_new[i][side] = (u < 0.0) ? 0.0 : (u > 1.0) ? 1.0 : u;
      end

    tune_new = (h * secondary_new / c_tune_f + hist_tune) / c0;
    lead_vdd_new = (vdd_v - rail_vdd_new + l_lead_h * (c1 * lead_vdd_1 - c2 * lead_vdd_2) / h) / z_vdd;
    lead_vss_new = (-rail_vss_new + l_lead_h * (c1 * lead_vss_1 - c2 * lead_vss_2) / h) / z_vss;
    decap_current = (g_decap * (rail_vdd_new - rail_vss_new) - hist_decap) * scale;
    decap_new = rail_vdd_new - rail_vss_new - r_decap_ohm * decap_current;

    // Count the energy drawn from the supply source
    energy_switch += vdd_v * lead_vdd_new * h;

    accumulate(t0, t1);

    // Find mid-rail crossings for runts
    for (i = 0; i < PLATES; i++)
      if ((plate[i] - 0.5 * vdd_v) * (plate_new[i] - 0.5 * vdd_v) < 0.0) begin
        real at;
        at = t0 + h * (0.5 * vdd_v - plate[i]) / (plate_new[i] - plate[i]);
        if (at - cross_at[i] < 0.4 * period_s) runt_seen = 1;
        cross_at[i] = at;
      end

    if (trace_fd != 0)
      $fdisplay(trace_fd, "%.6e %.6f %.6f %.6f %.6f %.6f %.6f %.6f %.6f %.6f", t1, plate_new[0], plate_new[4], plate_new[8],
                top_new[0], r_load_ohm * secondary_new, gate_new[0][UP], gate_new[0][DOWN], rail_vdd_new, rail_vss_new);

    // Shift the history
    rail_vdd_2 = rail_vdd_1; rail_vdd_1 = rail_vdd_new; rail_vdd = rail_vdd_new;
    rail_vss_2 = rail_vss_1; rail_vss_1 = rail_vss_new; rail_vss = rail_vss_new;
    lead_vdd_2 = lead_vdd_1; lead_vdd_1 = lead_vdd_new; lead_vdd = lead_vdd_new;
    lead_vss_2 = lead_vss_1; lead_vss_1 = lead_vss_new; lead_vss = lead_vss_new;
    decap_2 = decap_1; decap_1 = decap_new; decap = decap_new;
    for (i = 0; i < PLATES; i++) begin
      plate_2[i] = plate_1[i];
      plate_1[i] = plate_new[i];
      plate[i] = plate_new[i];
      gate[i][UP] = gate_new[i][UP];
      gate[i][DOWN] = gate_new[i][DOWN];
    end
    for (k = 0; k < BANKS; k++) begin
      top_2[k] = top_1[k];
      top_1[k] = top_new[k];
      top[k] = top_new[k];
      primary_2[k] = primary_1[k];
      primary_1[k] = primary_new[k];
      primary[k] = primary_new[k];
    end
    secondary_2 = secondary_1;
    secondary_1 = secondary_new;
    secondary = secondary_new;
    tune_2 = tune_1;
    tune_1 = tune_new;
    tune = tune_new;
    step_prev = h;
    restart = 0;
  endtask

  // Add one step to the window's tones
  // Node voltages are taken as linear over the step, which is exact for the
  // piecewise-linear record; the switched sources are constant over it.
  task automatic accumulate(input real t0, input real t1);
    real h, middle, omega, theta, s, ck, er, ei, level, rise, seg_re, seg_im;
    real mean0[BANKS], mean1[BANKS], src[BANKS], y0, y1;
    int n, k, p;

    // Bank means at both ends of the step, and the switched sources
    for (k = 0; k < BANKS; k++) begin
      mean0[k] = 0.0;
      mean1[k] = 0.0;
      src[k] = 0.0;
      for (p = 0; p < CELLS; p++) begin
        mean0[k] += 0.25 * plate[k * CELLS + p];
        mean1[k] += 0.25 * plate_new[k * CELLS + p];
        src[k] += 0.25 * source_level[k * CELLS + p];
      end
    end
    y0 = r_load_ohm * secondary;
    y1 = r_load_ohm * secondary_new;

    h = t1 - t0;
    middle = 0.5 * (t0 + t1);
    for (n = 0; n < TONES; n++) begin
      if (!record && n != 0 && n != 2) continue;
      omega = 2.0 * PI * tone_freq[n];
      theta = 0.5 * omega * h;
      s = sinc(theta);
      ck = -0.25 * cubic(theta) * omega * h * h;
      er = $cos(omega * middle);
      ei = -$sin(omega * middle);

      // Load voltage
      if (n == 2 || record) begin
      seg_re = 0.5 * (y0 + y1) * h * s;
      seg_im = (y1 - y0) * ck;
      load_re[n] += seg_re * er - seg_im * ei;
      load_im[n] += seg_re * ei + seg_im * er;
      end

      // Bank sources, the mean of their plates, and the switched sources
      if (n < 3)
        for (k = 0; k < BANKS; k++) begin
          seg_re = 0.5 * (mean0[k] + mean1[k]) * h * s;
          seg_im = (mean1[k] - mean0[k]) * ck;
          bank_re[k][n] += seg_re * er - seg_im * ei;
          bank_im[k][n] += seg_re * ei + seg_im * er;
          seg_re = src[k] * h * s;
          source_re[k][n] += seg_re * er;
          source_im[k][n] += seg_re * ei;
        end
    end

    // Primary currents and top plates
    if (record) begin
      for (k = 0; k < BANKS; k++) begin
        y0 = primary[k];
        y1 = primary_new[k];
        primary_square[k] += h * (y0 * y0 + y0 * y1 + y1 * y1) / 3.0;
        if (top_new[k] > top_high[k]) top_high[k] = top_new[k];
        if (top_new[k] < top_low[k]) top_low[k] = top_new[k];
      end
      for (n = 0; n < HARMONICS; n++) begin
        omega = 2.0 * PI * (n + 1) * f_carrier_hz / 3.0;
        theta = 0.5 * omega * h;
        s = sinc(theta);
        ck = -0.25 * cubic(theta) * omega * h * h;
        er = $cos(omega * middle);
        ei = -$sin(omega * middle);
        for (k = 0; k < BANKS; k++) begin
          seg_re = 0.5 * (primary[k] + primary_new[k]) * h * s;
          seg_im = (primary_new[k] - primary[k]) * ck;
          primary_re[k][n] += seg_re * er - seg_im * ei;
          primary_im[k][n] += seg_re * ei + seg_im * er;
        end
      end
    end
  endtask

  // Open-circuit source level: the switched level holds through the dead time
  task automatic update_sources();
    for (int i = 0; i < PLATES; i++)
      if (state[i] == UP) source_level[i] = vdd_v * (1.0 + amp[i / CELLS]);
      else if (state[i] == DOWN) source_level[i] = 0.0;
  endtask

  // Close the window: publish its figures and clear the sums
  task automatic close_window(input real length);
    real scale, carrier, fc3_re[BANKS], fc3_im[BANKS], angle[BANKS], worst;
    int n, k, m;

    scale = 2.0 / length;
    for (n = 0; n < TONES; n++) begin
      win_load_re[n] = scale * load_re[n];
      win_load_im[n] = scale * load_im[n];
      load_re[n] = 0.0;
      load_im[n] = 0.0;
    end
    for (k = 0; k < BANKS; k++)
      for (m = 0; m < 3; m++) begin
        win_bank_re[k][m] = scale * bank_re[k][m];
        win_bank_im[k][m] = scale * bank_im[k][m];
        win_source_re[k][m] = scale * source_re[k][m];
        win_source_im[k][m] = scale * source_im[k][m];
        bank_re[k][m] = 0.0;
        bank_im[k][m] = 0.0;
        source_re[k][m] = 0.0;
        source_im[k][m] = 0.0;
      end
    for (k = 0; k < BANKS; k++) begin
      for (m = 0; m < HARMONICS; m++) begin
        win_primary_re[k][m] = scale * primary_re[k][m];
        win_primary_im[k][m] = scale * primary_im[k][m];
        primary_re[k][m] = 0.0;
        primary_im[k][m] = 0.0;
      end
      win_primary_square[k] = primary_square[k] / length;
      win_top_high[k] = top_high[k];
      win_top_low[k] = top_low[k];
      // A network at rest takes no step, so its top plate holds where it stands
      if (top_high[k] < top_low[k]) begin
        win_top_high[k] = top[k];
        win_top_low[k] = top[k];
      end
      primary_square[k] = 0.0;
      top_high[k] = -1e30;
      top_low[k] = 1e30;
    end
    win_energy = energy_switch + energy_blocks;
    win_time = length;
    win_fc3_cells = fc3_cells;
    win_banks_on = bank_active[0] & bank_active[1] & bank_active[2];
    energy_switch = 0.0;
    energy_blocks = 0.0;
    win_count++;

    // Carrier power at the load
    carrier = win_load_re[2] * win_load_re[2] + win_load_im[2] * win_load_im[2];
    if (carrier > 1e-24) pout_dbm = 10.0 * $log10(carrier / (2.0 * r_load_ohm) / 1e-3);
    else pout_dbm = -200.0;

    // Worst bank phase step at Fc/3
    if (fc3_cells > 0) begin
      for (k = 0; k < BANKS; k++) angle[k] = $atan2(win_bank_im[k][0], win_bank_re[k][0]) * 180.0 / PI;
      worst = 0.0;
      for (k = 0; k < BANKS; k++) begin
        real step;
        step = wrap_deg(wrap_deg(angle[(k + 2) % 3] - angle[k]) - 120.0);
        if (step < 0.0) step = -step;
        if (step > worst) worst = step;
      end
      phase_err_deg = worst;
    end else begin
      phase_err_deg = 0.0;
    end
  endtask

  // Wave that a select pair passes: 01 Fc, 10 Fc/3, 11 the gated carrier (2Fc/3), 00 none
  function automatic bit selected(input bit [1:0] pick, input bit fc_level, input bit ph_level, input bit gated_level);
    case (pick)
      2'b01: selected = fc_level;
      2'b10: selected = ph_level;
      2'b11: selected = gated_level;
      default: selected = 1'b0;
    endcase
  endfunction

  // Logic of one carrier cycle
  // Sampled at the cycle's clk edge: the synchronisers, the ring and the
  // retimers step here, and the cycle's mux edges are queued with their delays.
  task automatic cycle_logic(input longint n, input real start);
    real half;
    bit  fc_on, ph_first[BANKS], ph_second[BANKS], ph_last[BANKS], skip[BANKS];
    bit  [2:0] next_ring, next_retimed;
    int  k, p, i;

    // clkb rises clkb_lag_s after clk, about half a period whatever clk's duty
    half = clkb_lag_s;

    // Buffer clocks
    if (!awake) begin
      clocks_on = 0;
      div_sync = 2'b00;
      ret_sync = 2'b00;
      ring = 3'b000;
      retimed = 3'b000;
    end else if (start >= awake_since + buffer_settle_s) begin
      clocks_on = 1;
    end

    // Clear the enable flops: awake clears both at once, drv_en only the first
    if (!awake) begin
      enable_a = 3'b000;
      enable_b = 3'b000;
      enable_level = 3'b000;
      for (k = 0; k < BANKS; k++) enable_at[k] = 1e30;
    end
    if (!drv_en) enable_a = 3'b000;

    // Land the en_k changes due by this cycle's start
    for (k = 0; k < BANKS; k++)
      if (enable_at[k] <= start) begin
        enable_level[k] = enable_b[k];
        enable_at[k] = 1e30;
      end

    ring_prev = ring;
    retimed_prev = retimed;
    if (clocks_on) begin
      // Ring on clk, its reset through two flops
      div_sync = {div_sync[0], div_rst_n};
      ring_run = div_sync[1];
      if (!ring_run) next_ring = 3'b000;
      else next_ring = {ring[1], ring[0], ~(ring[0] | ring[1])};
      ring = next_ring;

      // Retimers on clkb, half a period later
      ret_sync = {ret_sync[0], ret_rst_n};
      ret_run = ret_sync[1];
      next_retimed = ret_run ? ring : 3'b000;
      retimed = next_retimed;
    end else begin
      ring = 3'b000;
      retimed = 3'b000;
    end
    fc_on = clocks_on && fc_en;

    // Gated carrier: bank k skips the pulse that rises while ring stage k is
    // high, one carrier period after bank k-1's
    for (k = 0; k < BANKS; k++) skip[k] = ring[k];

    // Phase levels in the two halves of the cycle
    for (k = 0; k < BANKS; k++) begin
      ph_last[k] = ring_prev[k] | retimed_prev[k];
      ph_first[k] = ring[k] | retimed_prev[k];
      ph_second[k] = ring[k] | retimed[k];
    end

    // Enable flops on the falling edge of ph_k
    for (k = 0; k < BANKS; k++) begin
      real fall_at;
      fall_at = -1.0;
      if (ph_last[k] && !ph_first[k]) fall_at = start + ph_fall_s[k] + skew_s[k];
      else if (ph_first[k] && !ph_second[k]) fall_at = start + half + ph_fall_s[k] + skew_s[k];
      if (fall_at > 0.0 && awake) begin
        if (enable_a[k] != enable_b[k]) enable_at[k] = fall_at + enable_s;
        enable_b[k] = enable_a[k];
        enable_a[k] = drv_en;
      end
    end

    // Mux logic of each cell, edge by edge
    for (k = 0; k < BANKS; k++) begin
      bank_active[k] = 0;
      for (p = 0; p < CELLS; p++) begin
        bit sel_fc, sel_fc3, x_new;
        bit [1:0] pick;

        i = k * CELLS + p;
        sel_fc = sel[2 * p];
        sel_fc3 = sel[2 * p + 1];
        pick = {sel_fc3, sel_fc};

        if (!awake) begin
          // Both sides of every final stage off: the plates float
          pending[i] = 0;
          state[i] = FLOAT;
          for (int side = 0; side < 2; side++) begin
            gate[i][side] = 0.0;
            gate_target[i][side] = 0.0;
            gate_span[i][side] = 0.0;
          end
          x_level[i] = 0;
          continue;
        end

        // Awake and not driven: the mux holds the plate at vss
        if (state[i] == FLOAT && pending[i] == 0 && !x_level[i]) queue_gate(i, start, start + mux_fall_s, DOWN_ON);

        begin
          bit ph_a_change, ph_b_change;
          real list_t[6];
          int  list_kind[6];
          int  nlist, m, j;
          bit  fc_level, ph_level, en_level, gated_level;

          // Levels at the cycle start, before any of this cycle's edges land
          fc_level = 0;
          ph_level = ph_last[k];
          en_level = enable_level[k];

          nlist = 0;
          if (fc_on) begin
            list_t[nlist] = start + fc_rise_s; list_kind[nlist] = 1; nlist++;
            list_t[nlist] = start + half + fc_fall_s; list_kind[nlist] = 2; nlist++;
          end
          ph_a_change = ph_first[k] != ph_last[k];
          ph_b_change = ph_second[k] != ph_first[k];
          if (ph_a_change) begin
            list_t[nlist] = start + (ph_first[k] ? ph_rise_s[k] : ph_fall_s[k]) + skew_s[k];
            list_kind[nlist] = ph_first[k] ? 3 : 4; nlist++;
          end
          if (ph_b_change) begin
            list_t[nlist] = start + half + (ph_second[k] ? ph_rise_s[k] : ph_fall_s[k]) + skew_s[k];
            list_kind[nlist] = ph_second[k] ? 3 : 4; nlist++;
          end
          if (enable_at[k] < start + period_s) begin
            list_t[nlist] = enable_at[k]; list_kind[nlist] = enable_b[k] ? 5 : 6; nlist++;
          end

          // Sort the few edges by time
          for (m = 1; m < nlist; m++)
            for (j = m; j > 0 && list_t[j - 1] > list_t[j]; j--) begin
              real tt; int kk;
              tt = list_t[j]; list_t[j] = list_t[j - 1]; list_t[j - 1] = tt;
              kk = list_kind[j]; list_kind[j] = list_kind[j - 1]; list_kind[j - 1] = kk;
            end

          // The fc levels carried over from the last cycle's fall, which may land late
          fc_level = fc_carry[i];
          gated_level = gated_carry[i];
          x_new = en_level & selected(pick, fc_level, ph_level, gated_level);
          if (x_new != x_level[i]) begin
            mux_edge(i, start, x_new);
            x_level[i] = x_new;
          end
          for (m = 0; m < nlist; m++) begin
            case (list_kind[m])
              1: begin fc_level = 1; gated_level = !skip[k]; end
              2: begin fc_level = 0; gated_level = 0; end
              3: ph_level = 1;
              4: ph_level = 0;
              5: en_level = 1;
              6: en_level = 0;
            endcase
            x_new = en_level & selected(pick, fc_level, ph_level, gated_level);
            if (x_new != x_level[i]) begin
              mux_edge(i, list_t[m], x_new);
              x_level[i] = x_new;
            end
          end
          fc_carry[i] = fc_level;
          gated_carry[i] = gated_level;
          if (en_level && (sel_fc || sel_fc3)) bank_active[k] = 1;
        end
      end
    end

    fc3_cells = 0;
    for (p = 0; p < CELLS; p++)
      if (sel[2 * p + 1] && !sel[2 * p]) fc3_cells++;
    if (!(bank_active[0] | bank_active[1] | bank_active[2])) fc3_cells = 0;
  endtask

  // Group identical plates of each bank for the coming cycle
  task automatic find_twins();
    int i, j, slot, side;
    bit same;
    for (i = 0; i < PLATES; i++) begin
      twin[i] = i;
      weight[i] = 1;
    end
    for (i = 0; i < PLATES; i++)
      for (j = (i / CELLS) * CELLS; j < i; j++)
        if (twin[j] == j && twin[i] == i) begin
          same = sel[2 * (i % CELLS)] == sel[2 * (j % CELLS)] && sel[2 * (i % CELLS) + 1] == sel[2 * (j % CELLS) + 1]
                 && plate_1[i] == plate_1[j] && plate_2[i] == plate_2[j] && state[i] == state[j]
                 && x_level[i] == x_level[j] && fc_carry[i] == fc_carry[j] && gated_carry[i] == gated_carry[j]
                 && pending[i] == pending[j];
          for (side = 0; side < 2 && same; side++)
            same = gate[i][side] == gate[j][side] && gate_target[i][side] == gate_target[j][side]
                   && gate_span[i][side] == gate_span[j][side];
          for (slot = 0; slot < pending[i] && same; slot++)
            same = event_time[i][slot] == event_time[j][slot] && event_kind[i][slot] == event_kind[j][slot]
                   && event_launch[i][slot] == event_launch[j][slot] && event_wait[i][slot] == event_wait[j][slot];
          if (same) begin
            twin[i] = j;
            weight[j]++;
            weight[i] = 0;
          end
        end
  endtask

  // Is the network at rest, with nothing queued?
  // The off devices' leakage keeps a floating plate drifting by microvolts, so
  // rest is judged against thresholds far below any figure.
  function automatic bit at_rest();
    at_rest = 1;
    for (int i = 0; i < PLATES; i++) begin
      if (pending[i] > 0) return 0;
      if (x_level[i]) return 0;
      if (plate_1[i] - plate_2[i] > 1e-5 || plate_2[i] - plate_1[i] > 1e-5) return 0;
    end
    for (int k = 0; k < BANKS; k++)
      if (primary[k] > 1e-6 || primary[k] < -1e-6) return 0;
    if (secondary > 1e-6 || secondary < -1e-6) return 0;
    if (lead_vdd > 1e-6 || lead_vdd < -1e-6 || lead_vss > 1e-6 || lead_vss < -1e-6) return 0;
  endfunction

  // Periodic steady state
  // The state is kept at every cycle start of the last Fc/3 period. Once it
  // repeats from one period to the next with the inputs unchanged, the stored
  // period's outputs are replayed and the network is not stepped. The first
  // cycle whose inputs differ restores the stored state of that cycle, shifted
  // by whole periods, and stepping resumes from it.
  localparam int SNAP_REALS = 1024;
  localparam int SNAP_TIMES = 640;
  localparam int SNAP_INTS = 512;
  localparam real REPEAT_TOLERANCE = 1e-6;
  localparam real TIME_TOLERANCE = 1e-15;

  real snap_real[4][SNAP_REALS], snap_time[4][SNAP_TIMES];
  int  snap_int[4][SNAP_INTS];
  int  snap_inputs[4];
  int  period_inputs[3];
  bit  period_runt[3];
  int  reals_used, times_used, ints_used;
  bit  resting;
  bit  replaying = 0;
  bit  replay_enable = 1;
  bit  period_whole = 0;
  int  replay_periods = 0;

  // Replayed window
  real rep_load_re[TONES], rep_load_im[TONES];
  real rep_bank_re[BANKS][3], rep_bank_im[BANKS][3];
  real rep_source_re[BANKS][3], rep_source_im[BANKS][3];
  real rep_primary_re[BANKS][HARMONICS], rep_primary_im[BANKS][HARMONICS], rep_primary_square[BANKS];
  real rep_top_high[BANKS], rep_top_low[BANKS];
  real rep_energy, rep_pout_dbm, rep_phase_err_deg;
  int  rep_fc3_cells;
  bit  rep_banks_on;

  // Pack the inputs that steer the plant into one word
  function automatic int inputs_word();
    inputs_word = {awake, div_rst_n, ret_rst_n, fc_en, drv_en, record, sel};
    if ((^{awake, div_rst_n, ret_rst_n, fc_en, drv_en, sel}) === 1'bx || trace_fd != 0 || !replay_enable)
      inputs_word = -1;
  endfunction

  // Save the state into a slot, or load it back, with times taken from start
  `define CARRY_REAL(x) begin if (save) snap_real[slot][r] = (x); else x = snap_real[slot][r]; r++; end
  `define CARRY_INT(x) begin if (save) snap_int[slot][m] = (x); else x = snap_int[slot][m]; m++; end
  `define CARRY_TIME(x) begin if (save) snap_time[slot][q] = ((x) >= 1e29) ? 1e30 : (x) - start; \
                              else x = (snap_time[slot][q] >= 1e29) ? 1e30 : snap_time[slot][q] + start; q++; end

  `define CARRY_SPAN(x) begin if (save) snap_time[slot][q] = (x); else x = snap_time[slot][q]; q++; end
  `define CARRY_RECENT(x) begin if (save) snap_time[slot][q] = ((x) - start < -period_s) ? -period_s : (x) - start; \
                                else x = snap_time[slot][q] + start; q++; end

  task automatic carry_state(input int slot, input bit save, input real start);
    int r, q, m, i, k, j;
    r = 0; q = 0; m = 0;
    for (i = 0; i < PLATES; i++) begin
      `CARRY_REAL(plate[i]) `CARRY_REAL(plate_1[i]) `CARRY_REAL(plate_2[i]) `CARRY_REAL(source_level[i])
      for (j = 0; j < 2; j++) begin
        `CARRY_REAL(gate[i][j]) `CARRY_REAL(gate_target[i][j]) `CARRY_REAL(gate_span[i][j])
      end
      `CARRY_INT(state[i]) `CARRY_INT(pending[i]) `CARRY_INT(x_level[i]) `CARRY_INT(fc_carry[i])
      `CARRY_INT(gated_carry[i])
      for (j = 0; j < QUEUE; j++) begin
        // Unused slots are written as the start, to compare equal
        if (save && j >= pending[i]) begin
          event_time[i][j] = start;
          event_launch[i][j] = start;
          event_wait[i][j] = 0.0;
        end
        `CARRY_TIME(event_time[i][j]) `CARRY_TIME(event_launch[i][j]) `CARRY_SPAN(event_wait[i][j])
        `CARRY_INT(event_kind[i][j])
      end
      `CARRY_RECENT(cross_at[i])
    end
    for (k = 0; k < BANKS; k++) begin
      `CARRY_REAL(top[k]) `CARRY_REAL(top_1[k]) `CARRY_REAL(top_2[k])
      `CARRY_REAL(primary[k]) `CARRY_REAL(primary_1[k]) `CARRY_REAL(primary_2[k])
      `CARRY_TIME(enable_at[k]) `CARRY_INT(bank_active[k])
      for (j = 0; j < 3; j++) begin
        `CARRY_REAL(bank_re[k][j]) `CARRY_REAL(bank_im[k][j]) `CARRY_REAL(source_re[k][j]) `CARRY_REAL(source_im[k][j])
      end
      for (j = 0; j < HARMONICS; j++) begin
        `CARRY_REAL(primary_re[k][j]) `CARRY_REAL(primary_im[k][j])
      end
      `CARRY_REAL(primary_square[k]) `CARRY_REAL(top_high[k]) `CARRY_REAL(top_low[k])
    end
    for (j = 0; j < TONES; j++) begin
      `CARRY_REAL(load_re[j]) `CARRY_REAL(load_im[j])
    end
    `CARRY_REAL(secondary) `CARRY_REAL(secondary_1) `CARRY_REAL(secondary_2)
    `CARRY_REAL(tune) `CARRY_REAL(tune_1) `CARRY_REAL(tune_2)
    `CARRY_REAL(rail_vdd) `CARRY_REAL(rail_vdd_1) `CARRY_REAL(rail_vdd_2)
    `CARRY_REAL(rail_vss) `CARRY_REAL(rail_vss_1) `CARRY_REAL(rail_vss_2)
    `CARRY_REAL(lead_vdd) `CARRY_REAL(lead_vdd_1) `CARRY_REAL(lead_vdd_2)
    `CARRY_REAL(lead_vss) `CARRY_REAL(lead_vss_1) `CARRY_REAL(lead_vss_2)
    `CARRY_REAL(decap) `CARRY_REAL(decap_1) `CARRY_REAL(decap_2)
    `CARRY_REAL(energy_switch) `CARRY_REAL(energy_blocks)
    `CARRY_SPAN(step_prev)
    `CARRY_INT(restart) `CARRY_INT(clocks_on) `CARRY_INT(div_sync) `CARRY_INT(ret_sync) `CARRY_INT(ring_run)
    `CARRY_INT(ret_run) `CARRY_INT(ring) `CARRY_INT(ring_prev) `CARRY_INT(retimed) `CARRY_INT(retimed_prev)
    `CARRY_INT(enable_a) `CARRY_INT(enable_b) `CARRY_INT(enable_level) `CARRY_INT(fc3_cells) `CARRY_INT(runt_seen)
    `CARRY_INT(resting)
    if (save) begin
      reals_used = r;
      times_used = q;
      ints_used = m;
    end
  endtask

  // Does slot a hold the same state as slot b?
  function automatic bit same_state(input int a, input int b);
    real x, y;
    for (int m = 0; m < ints_used; m++)
      if (snap_int[a][m] != snap_int[b][m]) return 0;
    for (int r = 0; r < reals_used; r++) begin
      x = snap_real[a][r];
      y = snap_real[b][r];
      if (x - y > REPEAT_TOLERANCE * (1.0 + (x < 0.0 ? -x : x)) || y - x > REPEAT_TOLERANCE * (1.0 + (x < 0.0 ? -x : x)))
        return 0;
    end
    for (int q = 0; q < times_used; q++) begin
      x = snap_time[a][q];
      y = snap_time[b][q];
      if (x - y > TIME_TOLERANCE || y - x > TIME_TOLERANCE) return 0;
    end
    return 1;
  endfunction

  // Keep the window just closed for replay
  task automatic keep_window();
    for (int n = 0; n < TONES; n++) begin
      rep_load_re[n] = win_load_re[n];
      rep_load_im[n] = win_load_im[n];
    end
    for (int k = 0; k < BANKS; k++)
      for (int m = 0; m < 3; m++) begin
        rep_bank_re[k][m] = win_bank_re[k][m];
        rep_bank_im[k][m] = win_bank_im[k][m];
        rep_source_re[k][m] = win_source_re[k][m];
        rep_source_im[k][m] = win_source_im[k][m];
      end
    for (int k = 0; k < BANKS; k++) begin
      for (int m = 0; m < HARMONICS; m++) begin
        rep_primary_re[k][m] = win_primary_re[k][m];
        rep_primary_im[k][m] = win_primary_im[k][m];
      end
      rep_primary_square[k] = win_primary_square[k];
      rep_top_high[k] = win_top_high[k];
      rep_top_low[k] = win_top_low[k];
    end
    rep_energy = win_energy;
    rep_fc3_cells = win_fc3_cells;
    rep_banks_on = win_banks_on;
    rep_pout_dbm = pout_dbm;
    rep_phase_err_deg = phase_err_deg;
  endtask

  // Publish the kept window again
  task automatic replay_window(input real length);
    for (int n = 0; n < TONES; n++) begin
      win_load_re[n] = rep_load_re[n];
      win_load_im[n] = rep_load_im[n];
    end
    for (int k = 0; k < BANKS; k++)
      for (int m = 0; m < 3; m++) begin
        win_bank_re[k][m] = rep_bank_re[k][m];
        win_bank_im[k][m] = rep_bank_im[k][m];
        win_source_re[k][m] = rep_source_re[k][m];
        win_source_im[k][m] = rep_source_im[k][m];
      end
    for (int k = 0; k < BANKS; k++) begin
      for (int m = 0; m < HARMONICS; m++) begin
        win_primary_re[k][m] = rep_primary_re[k][m];
        win_primary_im[k][m] = rep_primary_im[k][m];
      end
      win_primary_square[k] = rep_primary_square[k];
      win_top_high[k] = rep_top_high[k];
      win_top_low[k] = rep_top_low[k];
    end
    win_energy = rep_energy;
    win_time = length;
    win_fc3_cells = rep_fc3_cells;
    win_banks_on = rep_banks_on;
    pout_dbm = rep_pout_dbm;
    phase_err_deg = rep_phase_err_deg;
    win_count++;
  endtask

  // Time base and the per-cycle loop
  always @(posedge awake) awake_since = $realtime * 1e-9;

  initial begin : plant
    longint n;
    real start, stop, t, t_next, limit, due, ramp_cap;
    int  phase, word;

    #0;
    prepare_tables();
    period_s = 1.0 / f_carrier_hz;
    tone_freq[0] = f_carrier_hz / 3.0;
    tone_freq[1] = 2.0 * f_carrier_hz / 3.0;
    tone_freq[2] = f_carrier_hz;
    tone_freq[3] = 3.0 * f_carrier_hz;
    for (int i = 0; i < PLATES; i++) begin
      plate[i] = 0.0; plate_1[i] = 0.0; plate_2[i] = 0.0;
      state[i] = FLOAT; pending[i] = 0;
      for (int side = 0; side < 2; side++) begin
        gate[i][side] = 0.0; gate_target[i][side] = 0.0; gate_span[i][side] = 0.0;
      end
      x_level[i] = 0; fc_carry[i] = 0; gated_carry[i] = 0; source_level[i] = 0.0;
      cross_at[i] = -1.0;
    end
    for (int k = 0; k < BANKS; k++) begin
      top[k] = 0.0; top_1[k] = 0.0; top_2[k] = 0.0;
      primary[k] = 0.0; primary_1[k] = 0.0; primary_2[k] = 0.0;
      enable_at[k] = 1e30; bank_active[k] = 0;
      primary_square[k] = 0.0; top_high[k] = -1e30; top_low[k] = 1e30;
      for (int m = 0; m < HARMONICS; m++) begin
        primary_re[k][m] = 0.0; primary_im[k][m] = 0.0;
      end
    end
    secondary = 0.0; secondary_1 = 0.0; secondary_2 = 0.0;
    tune = 0.0; tune_1 = 0.0; tune_2 = 0.0;
    rail_vdd = vdd_v; rail_vdd_1 = vdd_v; rail_vdd_2 = vdd_v;
    rail_vss = 0.0; rail_vss_1 = 0.0; rail_vss_2 = 0.0;
    lead_vdd = 0.0; lead_vdd_1 = 0.0; lead_vdd_2 = 0.0;
    lead_vss = 0.0; lead_vss_1 = 0.0; lead_vss_2 = 0.0;
    decap = vdd_v; decap_1 = vdd_v; decap_2 = vdd_v;
    step_prev = 0.0;
    restart = 1;
    clocks_on = 0;
    div_sync = 0; ret_sync = 0; ring = 0; retimed = 0;
    enable_a = 0; enable_b = 0; enable_level = 0;
    energy_switch = 0.0; energy_blocks = 0.0;
    win_count = 0;
    if (awake) awake_since = 0.0;
    resting = 0;
    n = 0;

    forever begin
      start = n * period_s;
      stop = (n + 1) * period_s;

      // Wait for the cycle's clk edge
      if (start * 1e9 > $realtime) #(start * 1e9 - $realtime);

      phase = n % 3;
      word = inputs_word();

      // Replay a stored cycle while the inputs hold, else restore its state
      if (replaying) begin
        if (word == period_inputs[phase]) begin
          runt = period_runt[phase];
          if (phase == 2) begin
            replay_window(3.0 * period_s);
            replay_periods++;
          end
          n++;
          continue;
        end
        carry_state(phase, 0, start);
        replaying = 0;
        period_whole = 0;
      end

      // Keep this cycle's state, and at a period's start compare it with the last
      carry_state(phase == 0 ? 3 : phase, 1, start);
      if (phase == 0) begin
        if (period_whole && word != -1 && word == period_inputs[0] && word == period_inputs[1]
            && word == period_inputs[2] && (clocks_on || !awake) && same_state(0, 3)) begin
          replaying = 1;
          runt = period_runt[0];
          n++;
          continue;
        end
        for (int m = 0; m < reals_used; m++) snap_real[0][m] = snap_real[3][m];
        for (int m = 0; m < times_used; m++) snap_time[0][m] = snap_time[3][m];
        for (int m = 0; m < ints_used; m++) snap_int[0][m] = snap_int[3][m];
        period_whole = 1;
      end
      period_inputs[phase] = word;

      // Publish the runt flag of the last cycle
      runt = runt_seen;
      runt_seen = 0;
      period_runt[phase] = runt;

      cycle_logic(n, start);
      find_twins();
      if (awake) energy_blocks += p_buffer_w * period_s;
      if (clocks_on) energy_blocks += p_divider_w * period_s;

      // Step the network only while it has something to do
      if (resting && !at_rest()) begin
        resting = 0;
        restart = 1;
      end
      if (!resting) begin
        t = start;
        update_sources();
        while (t < stop - 1e-16) begin
          limit = step_s;
          // Resolve each gate edge in eight steps or more
          for (int i = 0; i < PLATES; i++) begin
            ramp_cap = 0.125 * ramp_under_way(i);
            if (ramp_cap > 0.0 && ramp_cap < limit) limit = ramp_cap;
          end
          t_next = t + limit;
          if (t_next > stop) t_next = stop;
          project_events(t);
          due = next_event();
          if (due > t + 1e-16 && due < t_next) t_next = due;
          // Avoid a sliver before the cycle's end
          if (stop - t_next < 0.1 * step_s && stop - t_next > 0.0) t_next = stop;
          network_step(t, t_next);
          spend_waits(t, t_next);
          t = t_next;
          apply_events(t);
          update_sources();
        end
        if (at_rest()) resting = 1;
      end

      // Close a window at every third cycle
      if ((n + 1) % 3 == 0) begin
        close_window(3.0 * period_s);
        keep_window();
      end
      n++;
    end
  end

endmodule
