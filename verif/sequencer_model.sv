// Cycle-level reference model of the readout sequencer.

module sequencer_model (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        start,
    input  logic        mode,
    input  logic        enable,
    output logic        busy,
    output logic        ready,
    output logic        track,
    output logic        bus_reset,   // level once the slot's pulse is over
    output logic        bias_slow,
    output logic        bias_enable,
    output logic [31:0] select,
    output logic        idle,
    output logic        timer_ran,   // the last rising clk was a slot edge that left hold or a read slot
    output logic        was_reading, // the phase before that edge was a read slot
    output int          slot,        // read slot 0 to 31, or -1
    output int          frames_done  // frames that reached the end of slot 31, kept through reset
);

  localparam int SETTLE_CYCLES = 36;

  typedef enum {IDLE, PENDING, HOLD, READ} phase_t;

  phase_t     phase;
  int         read_slot;
  logic [1:0] mode_pipe, enable_pipe;
  logic       mode_register;
  logic       half;  // divider, a slow slot edge is where it rises
  int         since_change;

  // NEXT STATE

  logic   slot_edge, load, accept;
  phase_t next_phase;
  int     next_slot;

  assign slot_edge = !mode_register || !half;
  assign load      = phase == IDLE && mode_pipe[1] != mode_register;
  assign accept    = phase == IDLE && start && ready && mode_pipe[1] == mode_register;

  always_comb begin
    next_phase = phase;
    next_slot  = read_slot;
    if (accept) next_phase = PENDING;
    if (slot_edge)
      case (phase)
        PENDING: next_phase = phase_t'(enable_pipe[1] ? HOLD : IDLE);
        HOLD: begin
          next_phase = phase_t'(enable_pipe[1] ? READ : IDLE);
          next_slot  = 0;
        end
        READ:
          if (!enable_pipe[1] || read_slot == 31) next_phase = IDLE;
          else next_slot = read_slot + 1;
        default: ;
      endcase
  end

  // STATE

  initial frames_done = 0;

  always @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase         <= IDLE;
      read_slot     <= 0;
      mode_pipe     <= '0;
      enable_pipe   <= '0;
      mode_register <= 1'b0;
      half          <= 1'b0;
      since_change  <= 0;
      timer_ran     <= 1'b0;
      was_reading   <= 1'b0;
    end else begin
      phase       <= next_phase;
      read_slot   <= next_slot;
      timer_ran   <= slot_edge && (phase == HOLD || phase == READ);
      was_reading <= phase == READ;
      if (slot_edge && phase == READ && read_slot == 31 && enable_pipe[1]) frames_done <= frames_done + 1;

      // ready count restarts at every register load and every rise of the synchronised enable
      if (load || (enable_pipe[0] && !enable_pipe[1])) since_change <= 0;
      else if (since_change < SETTLE_CYCLES) since_change <= since_change + 1;

      if (load) mode_register <= mode_pipe[1];
      half        <= !half;
      mode_pipe   <= {mode_pipe[0], mode};
      enable_pipe <= {enable_pipe[0], enable};
    end

  // OUTPUTS

  assign bias_enable = enable_pipe[1];
  assign bias_slow   = mode_register;
  assign ready       = bias_enable && since_change >= SETTLE_CYCLES;
  assign idle        = phase == IDLE;
  assign busy        = phase == READ;
  assign track       = phase == IDLE || phase == PENDING;
  assign bus_reset   = phase != READ;
  assign slot        = phase == READ ? read_slot : -1;
  assign select      = phase == READ ? 32'd1 << read_slot : '0;

endmodule
