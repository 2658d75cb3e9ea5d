// Readout sequencer of the Arkod port: one-hot select ring, slot timer, divider, mode register and ready counter.

module sequencer (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        start,
    input  logic        mode,
    input  logic        enable,
    output logic        busy,
    output logic        ready,
    output logic        track,
    output logic        bus_reset,
    output logic        core_hold,
    output logic        bias_slow,
    output logic        bias_enable,
    output logic [31:0] select
);

  localparam int unsigned SETTLE_CYCLES = 36;

  // SYNCHRONISERS

  logic mode_meta, mode_sync;
  logic enable_meta, enable_sync;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      mode_meta   <= 1'b0;
      mode_sync   <= 1'b0;
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
    end else begin
      mode_meta   <= mode;
      mode_sync   <= mode_meta;
      enable_meta <= enable;
      enable_sync <= enable_meta;
    end

  // MODE REGISTER AND DIVIDER

  logic pending, holding, reading;  // frame state, all low while idle
  logic mode_reg;
  logic divider;
  logic idle;
  logic mode_load;
  logic slot_tick;  // the next rising clk is a slot edge

  assign idle      = !(pending || holding || reading);
  assign mode_load = idle && (mode_sync != mode_reg);
  assign slot_tick = !mode_reg || !divider;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      mode_reg <= 1'b0;
      divider  <= 1'b0;
    end else begin
      if (mode_load) mode_reg <= mode_sync;
      divider <= !divider;
    end

  // READY COUNTER

  logic [5:0] settle_count, settle_next;
  logic       ready_q;

  always_comb
    if (!enable_sync || mode_load) settle_next = '0;
    else if (settle_count == 6'(SETTLE_CYCLES)) settle_next = settle_count;
    else settle_next = settle_count + 6'd1;

  // ready falls on the same edge as enable_sync, so it looks one flop ahead
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      settle_count <= '0;
      ready_q      <= 1'b0;
    end else begin
      settle_count <= settle_next;
      ready_q      <= enable_meta && (settle_next == 6'(SETTLE_CYCLES));
    end

  // FRAME CONTROL

  logic [31:0] ring;
  logic        accept;
  logic        holding_next, reading_next;
  logic        track_q;

  assign accept = idle && start && ready_q && (mode_sync == mode_reg);

  always_comb begin
    holding_next = holding;
    reading_next = reading;
    if (slot_tick) begin
      holding_next = pending && enable_sync;
      reading_next = (holding || (reading && !ring[31])) && enable_sync;
    end
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      pending <= 1'b0;
      holding <= 1'b0;
      reading <= 1'b0;
      track_q <= 1'b1;
    end else begin
      pending <= accept || (pending && !slot_tick);
      holding <= holding_next;
      reading <= reading_next;
      track_q <= !(holding_next || reading_next);
    end

  // Ring controls are launched on the falling clk edge, so they are stable
  // across the delayed ring clock and the ring never captures a same-edge value.
  logic first_slot, continue_read;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      first_slot    <= 1'b0;
      continue_read <= 1'b0;
    end else begin
      first_slot    <= holding && enable_sync;
      continue_read <= reading && enable_sync;
    end

  // SLOT TIMER

  logic slot_gate;
  logic slot_enable;  // slot_gate held through the clk high phase
  logic slot_clk;
  logic [10:0] tap;
  logic ring_tap, ring_clk;
  logic reset_end_n, hold_end_n, select_end_n;
  logic reset_pulse_n, hold_pulse_n;
  logic [7:0] select_open;

  assign slot_gate = slot_tick && (holding || reading);

  (* keep, dont_touch = "true" *)
  sg13g2_lgcp_1 slot_clock_gate (.GCLK(slot_clk), .CLK(clk), .GATE(slot_gate));
  (* keep, dont_touch = "true" *)
  sg13g2_dllrq_1 slot_latch (.Q(slot_enable), .D(slot_gate), .GATE_N(clk), .RESET_B(reset_n));

  // reset pulse length
  (* keep, dont_touch = "true" *) sg13g2_dlygate4sd3_1 delay_0 (.X(tap[0]), .A(slot_clk));
  (* keep, dont_touch = "true" *) sg13g2_dlygate4sd3_1 delay_1 (.X(tap[1]), .A(tap[0]));
  (* keep, dont_touch = "true" *) sg13g2_dlygate4sd3_1 delay_2 (.X(tap[2]), .A(tap[1]));
  (* keep, dont_touch = "true" *) sg13g2_dlygate4sd3_1 delay_3 (.X(tap[3]), .A(tap[2]));
  (* keep, dont_touch = "true" *) sg13g2_dlygate4sd3_1 delay_4 (.X(tap[4]), .A(tap[3]));
  (* keep, dont_touch = "true" *) sg13g2_dlygate4sd2_1 delay_5 (.X(tap[5]), .A(tap[4]));
  (* keep, dont_touch = "true" *) sg13g2_dlygate4sd1_1 delay_6 (.X(tap[6]), .A(tap[5]));
  (* keep, dont_touch = "true" *) sg13g2_dlygate4sd1_1 delay_7 (.X(tap[7]), .A(tap[6]));

  // core_hold release, then the select gap
  (* keep, dont_touch = "true" *) sg13g2_dlygate4sd1_1 delay_8 (.X(tap[8]), .A(tap[7]));
  (* keep, dont_touch = "true" *) sg13g2_dlygate4sd1_1 delay_9 (.X(tap[9]), .A(tap[8]));
  (* keep, dont_touch = "true" *) sg13g2_dlygate4sd1_1 delay_10 (.X(tap[10]), .A(tap[9]));

  (* keep, dont_touch = "true" *) sg13g2_inv_1 reset_end (.Y(reset_end_n), .A(tap[7]));
  (* keep, dont_touch = "true" *) sg13g2_inv_1 hold_end (.Y(hold_end_n), .A(tap[8]));
  (* keep, dont_touch = "true" *) sg13g2_inv_2 select_end (.Y(select_end_n), .A(tap[10]));

  // The ring clock is taken two cells down the chain, well after the
  // select gate has closed and well before it opens again.
  (* keep, dont_touch = "true" *) sg13g2_dlygate4sd3_1 ring_delay (.X(ring_tap), .A(tap[1]));
  (* keep, dont_touch = "true" *) sg13g2_buf_8 ring_clock_buffer (.X(ring_clk), .A(ring_tap));

  // PULSE AND SELECT GATES

  // Pulses start from clk itself rather than from slot_clk, which saves the
  // clock gate's delay at the slot edge. slot_enable only moves while clk is
  // low, when every one of these gates is held off by clk.
  logic reset_level_q;
  logic reset_level_n;

  assign reset_level_n = !reset_level_q;

  (* keep, dont_touch = "true" *)
  sg13g2_nand3_1 reset_pulse (.Y(reset_pulse_n), .A(clk), .B(slot_enable), .C(reset_end_n));
  (* keep, dont_touch = "true" *)
  sg13g2_nand2_1 reset_output (.Y(bus_reset), .A(reset_pulse_n), .B(reset_level_n));
  (* keep, dont_touch = "true" *)
  sg13g2_nand3_1 hold_pulse (.Y(hold_pulse_n), .A(clk), .B(slot_enable), .C(hold_end_n));
  (* keep, dont_touch = "true" *)
  sg13g2_inv_1 hold_output (.Y(core_hold), .A(hold_pulse_n));

  // select_open is low from the slot edge until the gap has passed
  for (genvar g = 0; g < 8; g++) begin : gate_group
    (* keep, dont_touch = "true" *)
    sg13g2_nand3_1 open (.Y(select_open[g]), .A(clk), .B(slot_enable), .C(select_end_n));

    for (genvar i = 0; i < 4; i++) begin : bit_gate
      (* keep, dont_touch = "true" *)
      sg13g2_and2_1 select_and (.X(select[4*g+i]), .A(ring[4*g+i]), .B(select_open[g]));
    end
  end

  // RING

  always_ff @(posedge ring_clk or negedge reset_n)
    if (!reset_n) begin
      ring          <= '0;
      reset_level_q <= 1'b1;
    end else begin
      ring          <= {ring[30:0] & {31{continue_read}}, first_slot};
      reset_level_q <= !(first_slot || (continue_read && !ring[31]));
    end

  // OUTPUTS

  assign busy        = reading;
  assign ready       = ready_q;
  assign track       = track_q;
  assign bias_slow   = mode_reg;
  assign bias_enable = enable_sync;

endmodule
