// Wake-up sequencer

module txpa_seq #(
  parameter int PD_DELAY_CELLS = 22
) (
  input  logic       ref_clk,
  input  logic       pd,
  input  logic [7:0] mode,
  output logic       awake,
  output logic       bleed,
  output logic       div_rst_n,
  output logic       ret_rst_n,
  output logic       drv_en,
  output logic       fc_en,
  output logic [7:0] sel,
  output logic       ready
);

  logic       release_meta, release_sync;
  logic       drv_en_q, hold;
  logic       load, load_clk;
  logic       gclk;
  logic       pd_late, rst_n;
  logic [7:0] code;

  // Delay pd before it clears the state
  // drv_en drops with pd itself, and the divider stops each bank on the next
  // fall of its phase, up to one Fc/3 period (3.3 ns) later, then holds its
  // bottom plates at vss while the primaries ring down. The state, awake and the
  // divider resets follow only once the delay chain has passed pd: 22 cells are
  // about 7 ns at the fast corner, so awake falls at least 2 ns after the last
  // bank stops. The inverter is a kit cell so that one net resets every flop.
  txpa_seq_delay #(.CELLS(PD_DELAY_CELLS)) u_pd_delay (.a(pd), .x(pd_late));
  sky130_fd_sc_hd__inv_1 u_rst (.A(pd_late), .Y(rst_n));

  // Start the buffer on pd's release
  // awake only biases the buffer, lets the divider's clamps go and holds the
  // bottom plates at vss, and the divider stays in reset until DIV, so awake
  // rises as soon as pd falls. The buffer then settles through the synchroniser:
  // DIV comes on the third ref_clk edge after the delay chain has passed pd's
  // release, at least 40 ns after pd falls, against the buffer's 17.5 ns at
  // worst. awake falls only once the delay chain has passed pd, after drv_en,
  // with div_rst_n.
  assign awake = div_rst_n | ~pd;

  // Bleed the bottom plates down while the divider is held
  // The plates float up to vdd in power-down. Each driver's small bleed device
  // brings its plate down over about 12 ns from pd's release, and the muxes
  // hold the plates from div_rst_n on, so no step reaches the combiner. The
  // kit cell drives the twelve bleed gates and the wire across the banks.
  sky130_fd_sc_hd__nor2_2 u_bleed (.A(pd), .B(div_rst_n), .Y(bleed));

  // Gate the clock in OFF
  // awake is high exactly when the state is not OFF or pd is low, so it opens
  // the gate on pd's release alone, and nothing toggles in power-down.
  txpa_seq_clkgate u_clkgate (.clk(ref_clk), .en(awake), .gclk(gclk));

  // Synchronise pd's release
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) {release_sync, release_meta} <= 2'b00;
    else        {release_sync, release_meta} <= {release_meta, ~pd};

  // Decode the mode into one-hot select pairs
  // 01 selects Fc and 10 selects Fc/3; 00 and 11 leave the position off.
  always_comb
    for (int p = 0; p < 4; p++) begin
      code[2*p]   = mode[2*p]   & ~mode[2*p+1];
      code[2*p+1] = mode[2*p+1] & ~mode[2*p];
    end

  // Step the state
  // The state is {hold, drv_en_q, div_rst_n}, so both enables come straight
  // from flops: OFF 000, DIV 001, RUN 011, HOLD1 101 and HOLD2 001. DIV and
  // HOLD2 share a code because both load the code on entry and go on to RUN.
  // An unused code leaves for OFF, DIV or HOLD1 on the next edge.
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      div_rst_n <= 1'b0;
      drv_en_q  <= 1'b0;
      hold      <= 1'b0;
    end else begin
      div_rst_n <= release_sync;
      drv_en_q  <= release_sync & div_rst_n & ~hold & (~drv_en_q | code == sel);
      hold      <= release_sync & drv_en_q & code != sel;
    end

  // Load the code through its own clock gate
  // sel loads only while drv_en is low and not on an edge where drv_en rises,
  // so a mux never passes a runt of the new code: on the edge into DIV, and on
  // the middle edge of HOLD.
  assign load = (~div_rst_n & release_sync) | hold;
  sky130_fd_sc_hd__dlclkp_1 u_load_gate (.CLK(gclk), .GATE(load), .GCLK(load_clk));

  always_ff @(posedge load_clk or negedge rst_n)
    if (!rst_n) begin
      sel   <= '0;
      fc_en <= 1'b0;
    end else begin
      sel   <= code;
      fc_en <= |(code & 8'h55);
    end

  assign drv_en = drv_en_q & ~pd;

  // Release the retimers with the ring
  // The divider synchronises each reset on its own clock edge, and drv_en
  // follows a whole reference cycle later, so the order in which the ring and
  // the retimers start no longer reaches a driver. A kit buffer keeps the two
  // pins on nets of their own.
  sky130_fd_sc_hd__buf_1 u_ret (.A(div_rst_n), .X(ret_rst_n));

  // Buffer ready apart from drv_en
  sky130_fd_sc_hd__buf_1 u_ready (.A(drv_en), .X(ready));

endmodule

// Power-down delay chain

module txpa_seq_delay #(
  parameter int CELLS = 22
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
