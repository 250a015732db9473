// Wake-up sequencer

module txpa_seq #(
  parameter int PD_DELAY_CELLS = 12
) (
  input  logic       ref_clk,
  input  logic       pd,
  input  logic [7:0] mode,
  output logic       awake,
  output logic       div_rst_n,
  output logic       ret_rst_n,
  output logic       drv_en,
  output logic       fc_en,
  output logic [7:0] sel,
  output logic       ready
);

  typedef enum logic [2:0] {
    OFF   = 3'd0,
    DIV   = 3'd2,
    RUN   = 3'd4,
    HOLD1 = 3'd5,
    HOLD2 = 3'd6
  } state_t;

  state_t     state, state_next;
  logic       pd_meta, pd_sync;
  logic       drv_en_q;
  logic       gate_en, gclk;
  logic       pd_late, rst_n;
  logic [7:0] code;

  // Delay pd before it clears the state
  // drv_en drops with pd itself, so every bottom plate is held at vss while the
  // primaries ring down; the state, awake and the divider resets follow only
  // once the delay chain has passed pd.
  txpa_seq_delay #(.CELLS(PD_DELAY_CELLS)) u_pd_delay (.a(pd), .x(pd_late));
  assign rst_n = ~pd_late;

  // Gate the clock in OFF
  // The gate opens on pd's release alone, so the synchroniser below sees its
  // first edges only after pd has fallen. Nothing toggles in power-down.
  assign gate_en = (state != OFF) | ~pd;
  txpa_seq_clkgate u_clkgate (.clk(ref_clk), .en(gate_en), .gclk(gclk));

  // Synchronise pd
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) {pd_sync, pd_meta} <= 2'b11;
    else        {pd_sync, pd_meta} <= {pd_meta, pd};

  // Decode the mode into one-hot select pairs
  // 01 selects Fc and 10 selects Fc/3; 00 and 11 leave the position off.
  always_comb
    for (int p = 0; p < 4; p++) begin
      code[2*p]   = mode[2*p]   & ~mode[2*p+1];
      code[2*p+1] = mode[2*p+1] & ~mode[2*p];
    end

  // Step the state
  always_comb begin
    state_next = state;
    case (state)
      OFF:     if (!pd_sync) state_next = DIV;
      DIV:     state_next = RUN;
      RUN:     if (code != sel) state_next = HOLD1;
      HOLD1:   state_next = HOLD2;
      HOLD2:   state_next = RUN;
      default: state_next = OFF;
    endcase
    if (pd_sync) state_next = OFF;
  end

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) state <= OFF;
    else        state <= state_next;

  // Register the outputs
  // sel loads only while drv_en is low and not on an edge where drv_en rises,
  // so a mux never passes a runt of the new code: on the edge into DIV, and on
  // the middle edge of HOLD.
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      div_rst_n <= 1'b0;
      drv_en_q  <= 1'b0;
      sel       <= '0;
      fc_en     <= 1'b0;
    end else begin
      div_rst_n <= state_next != OFF;
      drv_en_q  <= state_next == RUN;
      if (state_next == DIV || state == HOLD1) begin
        sel   <= code;
        fc_en <= |(code & 8'h55);
      end
    end

  assign drv_en = drv_en_q & ~pd;

  // Release the retimers with the ring
  // The divider synchronises each reset on its own clock edge, and drv_en
  // follows a whole reference cycle later, so the order in which the ring and
  // the retimers start no longer reaches a driver. A kit buffer keeps the two
  // pins on nets of their own.
  sky130_fd_sc_hd__buf_1 u_ret (.A(div_rst_n), .X(ret_rst_n));

  // Start the buffer on pd's release
  // awake only biases the buffer, lets the divider's clamps go and holds the
  // bottom plates at vss, and the divider stays in reset until DIV, so awake
  // rises as soon as pd falls. The buffer then settles through the synchroniser:
  // DIV comes on the third ref_clk edge after pd's release, at least 40 ns
  // later, against the buffer's 17.5 ns at worst. awake falls only once the
  // delay chain has passed pd, after drv_en, with div_rst_n.
  assign awake = div_rst_n | ~pd;

  // Buffer ready apart from drv_en
  sky130_fd_sc_hd__buf_1 u_ready (.A(drv_en), .X(ready));

endmodule

// Power-down delay chain

module txpa_seq_delay #(
  parameter int CELLS = 12
) (
  input  logic a,
  output logic x
);

  logic [CELLS:0] tap;

  assign tap[0] = a;
  for (genvar i = 0; i < CELLS; i++) begin : g_cell
    sky130_fd_sc_hd__dlygate4sd3_1 u_cell (.A(tap[i]), .X(tap[i+1]));
  end
  assign x = tap[CELLS];

endmodule

// Latch-based clock gate

module txpa_seq_clkgate (
  input  logic clk,
  input  logic en,
  output logic gclk
);

  sky130_fd_sc_hd__dlclkp_1 u_icg (.CLK(clk), .GATE(en), .GCLK(gclk));

endmodule
