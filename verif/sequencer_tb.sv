`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD = 28.1;        // 35.6 MHz
  localparam real SAMPLE = PERIOD - 1.0;
  localparam int  RANDOM_FRAMES = 120;
  localparam int  RANDOM_CYCLES = 60000;  // cap for the random phase
  localparam int  SHOWN = 40;            // failures printed in full

  logic clk = 1'b0;
  logic reset_n = 1'b0;
  logic start = 1'b0;
  logic mode = 1'b0;
  logic enable = 1'b0;

  wire        busy, ready, track, bus_reset, core_hold, bias_slow, bias_enable;
  wire [31:0] select;

  wire        expected_busy, expected_ready, expected_track, expected_bus_reset;
  wire        expected_bias_slow, expected_bias_enable;
  wire [31:0] expected_select;
  wire        model_idle, timer_ran, was_reading;
  int         model_slot, frames_done;

  sequencer dut (.*);

  sequencer_model model (
      .clk, .reset_n, .start, .mode, .enable,
      .busy(expected_busy), .ready(expected_ready), .track(expected_track),
      .bus_reset(expected_bus_reset), .bias_slow(expected_bias_slow),
      .bias_enable(expected_bias_enable), .select(expected_select),
      .idle(model_idle), .timer_ran, .was_reading, .slot(model_slot), .frames_done
  );

  always #(PERIOD / 2) clk = !clk;

  // CELL DELAYS
  // Icarus only descends module instances when it annotates, so the select gates inside the
  // generate loop take their delays from files of their own, one call per instance.

  initial $sdf_annotate("sequencer.sdf", dut);

  for (genvar g = 0; g < 8; g++) begin : annotate_group
    initial $sdf_annotate("sg13g2_nand3_1.sdf", dut.gate_group[g].open);
    for (genvar i = 0; i < 4; i++) begin : annotate_bit
      initial $sdf_annotate("sg13g2_and2_1.sdf", dut.gate_group[g].bit_gate[i].select_and);
    end
  end

  // FAILURES

  int failures = 0;

  function automatic void fail(string what);
    failures++;
    if (failures <= SHOWN) $display("FAIL at %0.3f ns: %s", $realtime, what);
  endfunction

  // CYCLE COMPARISON

  task automatic compare(string name, logic [31:0] actual, logic [31:0] expected);
    if (actual !== expected) fail($sformatf("%s is %h, model %h", name, actual, expected));
  endtask

  int   reset_rises = 0, reset_falls = 0, hold_rises = 0, hold_falls = 0;
  logic reset_in_cycle = 1'b1;
  logic enable_was = 1'b0, slow_was = 1'b0, ready_was = 1'b0, idle_was = 1'b1;
  int   since_change = 0;

  always @(negedge reset_n) reset_in_cycle = 1'b1;

  always @(posedge clk) begin
    #(SAMPLE);
    compare("busy", busy, expected_busy);
    compare("ready", ready, expected_ready);
    compare("track", track, expected_track);
    compare("bus_reset", bus_reset, expected_bus_reset);
    compare("core_hold", core_hold, 1'b0);
    compare("bias_slow", bias_slow, expected_bias_slow);
    compare("bias_enable", bias_enable, expected_bias_enable);
    compare("select", select, expected_select);

    // ready counted on the outputs themselves, and bias_slow held through a frame
    if (bias_enable && !enable_was || bias_slow !== slow_was) since_change = 0;
    else since_change++;
    if (ready === 1'b1 && ready_was === 1'b0 && since_change != 36)
      fail($sformatf("ready rises %0d cycles after bias_enable or bias_slow", since_change));
    if (bias_slow !== slow_was && !idle_was) fail("bias_slow changes outside idle");
    enable_was = bias_enable;
    slow_was   = bias_slow;
    ready_was  = ready;
    idle_was   = model_idle;

    // pulses seen since the last rising clk, unless a reset cut the cycle short
    if (!reset_in_cycle) begin
      compare("bus_reset rises", reset_rises, timer_ran && was_reading);
      compare("bus_reset falls", reset_falls, timer_ran && expected_busy);
      compare("core_hold rises", hold_rises, timer_ran);
      compare("core_hold falls", hold_falls, timer_ran);
    end
    reset_in_cycle = !reset_n;
    reset_rises = 0;
    reset_falls = 0;
    hold_rises  = 0;
    hold_falls  = 0;
  end

  // EDGE ORDER

  realtime last_edge = 0.0, reset_fall_at = 0.0, reset_rise_at = 0.0, hold_fall_at = 0.0;
  realtime hold_rise_at = 0.0, select_rise_at = 0.0;
  int      last_selected = -1;
  real     reset_width_min = 1.0e9, reset_width_max = 0.0;
  real     hold_width_min = 1.0e9, hold_width_max = 0.0;
  real     gap_min = 1.0e9, gap_max = 0.0;
  real     select_delay_min = 1.0e9, select_delay_max = 0.0;
  logic    bus_reset_was = 1'bx, core_hold_was = 1'bx;
  logic [31:0] select_was = 'x;

  always @(posedge clk) last_edge = $realtime;

  always @(bus_reset) begin
    if (reset_n && bus_reset_was === 1'b0 && bus_reset === 1'b1) begin
      reset_rises++;
      reset_rise_at = $realtime;
    end
    if (reset_n && bus_reset_was === 1'b1 && bus_reset === 1'b0) begin
      real width;
      reset_falls++;
      width = $realtime - (reset_rise_at > last_edge ? reset_rise_at : last_edge);
      reset_fall_at = $realtime;
      if (select !== '0) fail($sformatf("bus_reset closes while select is %h", select));
      if (width < reset_width_min) reset_width_min = width;
      if (width > reset_width_max) reset_width_max = width;
    end
    bus_reset_was = bus_reset;
  end

  always @(core_hold) begin
    if (reset_n && core_hold_was === 1'b0 && core_hold === 1'b1) begin
      hold_rises++;
      hold_rise_at = $realtime;
    end
    if (reset_n && core_hold_was === 1'b1 && core_hold === 1'b0) begin
      hold_falls++;
      hold_fall_at = $realtime;
      if (expected_busy && bus_reset !== 1'b0) fail("core_hold released before bus_reset");
      if ($realtime - hold_rise_at < hold_width_min) hold_width_min = $realtime - hold_rise_at;
      if ($realtime - hold_rise_at > hold_width_max) hold_width_max = $realtime - hold_rise_at;
    end
    core_hold_was = core_hold;
  end

  always @(select) begin
    if (reset_n) begin
      if ($isunknown(select)) fail($sformatf("select is %b", select));
      else if ($countones(select) > 1) fail($sformatf("two selects high, %h", select));

      for (int k = 0; k < 32; k++) begin
        if (select_was[k] === 1'b0 && select[k] === 1'b1) begin
          real gap;
          gap = $realtime - reset_fall_at;
          if (model_slot != k) fail($sformatf("select_%0d opens in slot %0d", k, model_slot));
          if (bus_reset !== 1'b0) fail($sformatf("select_%0d opens while bus_reset is high", k));
          if (core_hold !== 1'b0) fail($sformatf("select_%0d opens while core_hold is high", k));
          if (!(reset_fall_at > last_edge && hold_fall_at >= reset_fall_at))
            fail($sformatf("select_%0d opens before the slot's bus_reset and core_hold pulses end", k));
          if (k > 0 && last_selected == k - 1) begin
            real slot_length;
            slot_length = (expected_bias_slow ? 2.0 : 1.0) * PERIOD;
            if ($realtime - select_rise_at < slot_length - 0.02 || $realtime - select_rise_at > slot_length + 0.02)
              fail($sformatf("select_%0d opens %0.3f ns after select_%0d", k, $realtime - select_rise_at, k - 1));
          end
          if (gap < gap_min) gap_min = gap;
          if (gap > gap_max) gap_max = gap;
          if ($realtime - last_edge < select_delay_min) select_delay_min = $realtime - last_edge;
          if ($realtime - last_edge > select_delay_max) select_delay_max = $realtime - last_edge;
          select_rise_at = $realtime;
          last_selected  = k;
        end
        if (select_was[k] === 1'b1 && select[k] === 1'b0 && expected_select[k])
          fail($sformatf("select_%0d closes inside its slot", k));
      end
    end
    select_was = select;
  end

  // STIMULUS

  int seed = 5821;

  function automatic int draw(int low, int high);
    return low + ({$random(seed)} % (high - low + 1));
  endfunction

  // inputs move at a drawn time inside the cycle, clear of the rising clk edge
  task automatic next_cycle();
    @(posedge clk);
    #(draw(20, 250) / 10.0);
  endtask

  task automatic cycles(int count);
    repeat (count) next_cycle();
  endtask

  task automatic pulse_start();
    start = 1'b1;
    next_cycle();
    start = 1'b0;
  endtask

  task automatic wait_ready(string where);
    int waited = 0;
    while (!(expected_ready && model_idle)) begin
      next_cycle();
      waited++;
      if (waited > 400) begin
        fail($sformatf("model not idle and ready after %s", where));
        return;
      end
    end
  endtask

  task automatic set_mode(logic value);
    if (mode !== value) begin
      mode = value;
      wait_ready("a mode change");
    end
  endtask

  function automatic int frame_cycles();
    return mode ? 72 : 36;
  endfunction

  // ready count, then back-to-back frames on a start held high
  task automatic first_frames();
    cycles(4);
    pulse_start();
    enable = 1'b1;
    for (int k = 0; k < 40; k++) begin
      start = k % 3 == 0;
      next_cycle();
    end
    start = 1'b1;
    cycles(3 * frame_cycles());
    start = 1'b0;
    wait_ready("back-to-back frames");
  endtask

  // enable low for one to four cycles, falling at every point of a frame
  task automatic enable_sweep();
    for (int offset = 0; offset <= frame_cycles() + 2; offset++) begin
      pulse_start();
      cycles(offset);
      enable = 1'b0;
      cycles(1 + offset % 4);
      enable = 1'b1;
      wait_ready($sformatf("enable low %0d cycles into a frame", offset));
    end

    // start while the synchronised enable is low
    enable = 1'b0;
    cycles(1);
    for (int k = 0; k < 4; k++) pulse_start();
    enable = 1'b1;
    for (int k = 0; k < 6; k++) pulse_start();
    wait_ready("a start refused while enable was low");
  endtask

  // mode pin toggled at every point of a frame and back after the frame
  task automatic mode_sweep();
    logic home;
    home = mode;
    for (int offset = 0; offset <= frame_cycles() + 2; offset += 1 + offset / 8) begin
      pulse_start();
      cycles(offset);
      mode = !home;
      cycles(3);
      pulse_start();
      wait_ready($sformatf("a mode change %0d cycles into a frame", offset));
      mode = home;
      wait_ready("a mode change back");
    end
  endtask

  // mode pin toggled around the start edge, so the synchronised pin changes before, on and after it
  task automatic mode_on_start();
    logic home;
    home = mode;
    for (int shift = -3; shift <= 3; shift++) begin
      mode = !home;
      cycles(2 + shift);
      pulse_start();
      wait_ready($sformatf("a mode change %0d cycles from a start", shift));
      mode = home;
      wait_ready("a mode change back");
    end
  endtask

  task automatic random_frames();
    int count = 0;
    int goal;
    goal = frames_done + RANDOM_FRAMES;
    while (frames_done < goal && count < RANDOM_CYCLES) begin
      start = draw(0, 2) == 0;
      if (draw(0, 299) == 0) mode = !mode;
      if (draw(0, 149) == 0) begin
        enable = 1'b0;
        #(draw(0, 20) / 10.0);
        repeat (draw(0, 40)) begin
          start = draw(0, 1);
          next_cycle();
        end
        enable = 1'b1;
      end
      next_cycle();
      count++;
    end
    if (frames_done < goal) fail($sformatf("random phase ended after %0d of %0d frames", frames_done - goal + RANDOM_FRAMES, RANDOM_FRAMES));
    start = 1'b0;
  endtask

  initial begin
    #(PERIOD * 3.3);
    reset_n = 1'b1;

    first_frames();
    enable_sweep();
    mode_sweep();
    mode_on_start();
    set_mode(1'b1);
    pulse_start();
    wait_ready("the first slow frame");
    enable_sweep();
    mode_sweep();
    mode_on_start();
    random_frames();

    // reset in the middle of a frame
    set_mode(1'b0);
    pulse_start();
    cycles(10);
    #1.0 reset_n = 1'b0;
    cycles(2);
    reset_n = 1'b1;
    wait_ready("a reset during a frame");
    pulse_start();
    wait_ready("the last frame");

    $display("frames %0d", frames_done);
    $display("bus_reset width %0.3f to %0.3f ns", reset_width_min, reset_width_max);
    $display("core_hold width %0.3f to %0.3f ns", hold_width_min, hold_width_max);
    $display("gap from bus_reset to select %0.3f to %0.3f ns", gap_min, gap_max);
    $display("select after the slot edge %0.3f to %0.3f ns", select_delay_min, select_delay_max);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
