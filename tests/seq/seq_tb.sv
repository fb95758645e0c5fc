// Self-checking testbench of the sequencer against a cycle-level model of the timing table

`timescale 1ns / 1ps

module seq_tb;

  localparam real SLOT = 5.0;

  // ADC time base
  // clk_free is the ADC's own clock, and slot n starts at its n-th rising edge.
  // The sequencer sees clk, which can lose a pulse while the ADC keeps going.
  logic clk_free = 1'b0;
  logic drop_gate = 1'b0;
  logic clk;
  integer slot = -1;
  logic frame = 1'b0;
  real origin;

  always #(SLOT / 2) clk_free = ~clk_free;
  assign clk = clk_free & ~drop_gate;

  always @(posedge clk_free) begin
    slot = slot + 1;
    if (slot == 0) origin = $realtime;
    frame = (slot % 4 == 0);
  end

  // DUT
  logic       rst_n = 1'b1, run = 1'b0, fast = 1'b1;
  logic [1:0] chan = 2'd0;
  logic       inj, pol, rst_int, read, ref_win, fast_latched;
  logic [4:0] en, iso, join_tops, xfr;

  sequencer dut (
      .clk(clk),
      .rst_n(rst_n),
      .run(run),
      .fast(fast),
      .chan(chan),
      .frame(frame),
      .inj(inj),
      .en(en),
      .iso(iso),
      .join_tops(join_tops),
      .xfr(xfr),
      .pol(pol),
      .rst_int(rst_int),
      .read(read),
      .ref_win(ref_win),
      .fast_latched(fast_latched)
  );

  // Scoreboard
  integer checks = 0;
  integer failures = 0;
  integer disturbances = 0;

  task automatic expect_bits(input string what, input logic [4:0] seen, input logic [4:0] want);
    checks = checks + 1;
    if (seen !== want) begin
      failures = failures + 1;
      if (failures <= 30)
        $display("FAIL %0t ns: %s is %b, expected %b", $time, what, seen, want);
    end
  endtask

  // Frame model
  // One cycle is marked by each REF_WIN pulse. The model predicts its index in the read frame,
  // the latched channel and speed, and the test tells it when a frame must restart.
  integer model_cycle = -1;
  logic [1:0] model_chan;
  logic model_fast;
  logic restart = 1'b1;
  integer cycles_seen = 0;
  event cycle_marked;
  integer frames_read = 0;

  function automatic integer last_cycle(input logic is_fast);
    return is_fast ? 5 : 3;
  endfunction

  function automatic logic [4:0] selected(input logic [1:0] k);
    return 5'b10000 | (5'b00001 << k);
  endfunction

  function automatic logic read_cycle(input integer w, input logic is_fast);
    return (w == 1) || (w == (is_fast ? 3 : 2)) || (w == last_cycle(is_fast));
  endfunction

  // A change of chan, fast or run lets the running cycle finish, while a reset or a lost
  // clock pulse cuts it short, so its remaining checks are skipped.
  task automatic restart_frame(input logic cut);
    restart = 1'b1;
    if (cut) disturbances = disturbances + 1;
  endtask

  // Per-cycle checks at fixed offsets from t_s
  task automatic check_cycle(input integer w, input logic [1:0] k, input logic is_fast, input real t_s);
    integer start_disturbances;
    logic [4:0] on, cells;
    logic inj_before, inj_want, pol_want;
    real xfr_end, read_at;

    start_disturbances = disturbances;
    on = selected(k);
    cells = (w >= 2) ? on : 5'd0;
    inj_want = (w % 2 == 0);
    pol_want = is_fast && (w == 3 || w == 4);
    xfr_end = is_fast ? 85.0 : 325.0;
    read_at = is_fast ? 135.0 : 615.0;

    // REF_WIN rises in the ADC slot before channel k's own
    checks = checks + 1;
    if (slot % 4 != (k + 3) % 4) begin
      failures = failures + 1;
      $display("FAIL %0t ns: cycle %0d starts in ADC slot %0d, channel %0d", $time, w, slot % 4, k);
    end

    #(1.0);
    if (disturbances != start_disturbances) return;
    expect_bits("en at t_s-9", en, cells);
    expect_bits("iso at t_s-9", iso, cells);
    expect_bits("join at t_s-9", join_tops, 5'd0);
    expect_bits("pol at t_s-9", {4'd0, pol}, {4'd0, pol_want});
    inj_before = inj;

    #(t_s - 3.0 - $realtime);
    if (disturbances != start_disturbances) return;
    expect_bits("inj before toggle", {4'd0, inj}, {4'd0, inj_before});
    #(1.0);
    expect_bits("inj after toggle", {4'd0, inj}, {4'd0, inj_want});

    #(t_s + 1.0 - $realtime);
    if (disturbances != start_disturbances) return;
    if (w <= 1) expect_bits("rst in warm-up", {4'd0, rst_int}, 5'd1);
    else expect_bits("rst in read cycle", {4'd0, rst_int}, 5'd0);

    #(t_s + 4.0 - $realtime);
    if (disturbances != start_disturbances) return;
    expect_bits("en at t_s+4", en, cells);
    expect_bits("ref_win at t_s+4", {4'd0, ref_win}, 5'd1);
    expect_bits("xfr at t_s+4", xfr, 5'd0);
    #(2.0);
    expect_bits("en at t_s+6", en, 5'd0);
    expect_bits("ref_win at t_s+6", {4'd0, ref_win}, 5'd0);
    expect_bits("join at t_s+6", join_tops, cells);
    expect_bits("xfr at t_s+6", xfr, cells);
    expect_bits("iso at t_s+6", iso, cells);

    #(t_s + 11.0 - $realtime);
    if (disturbances != start_disturbances) return;
    expect_bits("iso at t_s+11", iso, 5'd0);

    if (w == 1) begin
      #(t_s + 14.0 - $realtime);
      if (disturbances != start_disturbances) return;
      expect_bits("rst at t_s+14", {4'd0, rst_int}, 5'd1);
      #(2.0);
      expect_bits("rst at t_s+16", {4'd0, rst_int}, 5'd0);
    end

    #(t_s + xfr_end - 1.0 - $realtime);
    if (disturbances != start_disturbances) return;
    expect_bits("xfr before end", xfr, cells);
    expect_bits("join before end", join_tops, cells);
    #(2.0);
    expect_bits("xfr after end", xfr, 5'd0);
    expect_bits("join after end", join_tops, 5'd0);

    #(t_s + read_at - 1.0 - $realtime);
    if (disturbances != start_disturbances) return;
    expect_bits("read before", {4'd0, read}, 5'd0);
    #(2.0);
    expect_bits("read", {4'd0, read}, {4'd0, read_cycle(w, is_fast)});
    #(SLOT);
    expect_bits("read after", {4'd0, read}, 5'd0);
    if (read_cycle(w, is_fast) && w == last_cycle(is_fast)) frames_read = frames_read + 1;
  endtask

  always @(posedge ref_win) begin
    if (restart) begin
      model_cycle = 0;
      model_chan  = chan;
      model_fast  = fast;
      restart     = 1'b0;
    end else if (model_cycle == last_cycle(model_fast)) begin
      model_cycle = 0;
      model_chan  = chan;
      model_fast  = fast;
    end else begin
      model_cycle = model_cycle + 1;
    end
    cycles_seen = cycles_seen + 1;
    expect_bits("fast_latched", {4'd0, fast_latched}, {4'd0, model_fast});
    fork
      check_cycle(model_cycle, model_chan, model_fast, $realtime + 10.0);
    join_none
    ->cycle_marked;
  end

  // INJ moves only half a slot before a t_s of the latched channel
  real slot_position;
  integer slot_index;

  always @(inj) begin
    if (rst_n && $realtime > 0) begin
      slot_position = ($realtime + 2.5 - origin) / SLOT;
      slot_index = $rtoi(slot_position + 0.5);
      checks = checks + 1;
      if ((slot_position - slot_index > 1.0e-4) || (slot_index - slot_position > 1.0e-4)
          || (slot_index % 4 != (model_chan + 1) % 4)) begin
        failures = failures + 1;
        $display("FAIL %0t ns: inj moved off t_s - 2.5 ns of channel %0d", $time, model_chan);
      end
    end
  end

  // Stimulus helpers
  task automatic wait_cycle(input integer w);
    do @(cycle_marked); while (model_cycle != w);
  endtask

  task automatic wait_slots(input integer count);
    repeat (count) @(posedge clk_free);
  endtask

  task automatic check_idle(input integer count);
    logic inj_held;
    inj_held = inj;
    repeat (count) begin
      @(negedge clk_free);
      expect_bits("idle cells", en | iso | join_tops | xfr, 5'd0);
      expect_bits("idle ref_win", {4'd0, ref_win}, 5'd0);
      expect_bits("idle rst", {4'd0, rst_int}, 5'd1);
      expect_bits("idle inj", {4'd0, inj}, {4'd0, inj_held});
    end
  endtask

  task automatic reset_at_phase(input integer phase);
    @(negedge clk_free);
    restart_frame(1'b1);
    rst_n = 1'b0;
    wait_slots(3);
    #(1.0);
    while (slot % 4 != phase) begin
      @(posedge clk_free);
      #(1.0);
    end
    rst_n = 1'b1;
  endtask

  task automatic drop_clock();
    @(negedge clk_free);
    restart_frame(1'b1);
    drop_gate = 1'b1;
    @(negedge clk_free);
    drop_gate = 1'b0;
  endtask

  // Test sequence
  integer phase;
  initial begin
    rst_n = 1'b0;
    #(1.0) rst_n = 1'b1;
    #(1.0) rst_n = 1'b0;
    run = 1'b1;

    // Reset released in each of the four slots of the ADC frame
    for (phase = 0; phase < 4; phase = phase + 1) begin
      chan = phase[1:0];
      fast = 1'b1;
      reset_at_phase(phase);
      wait_cycle(5);
      wait_cycle(5);
    end

    // Slow setting, one late reset release
    chan = 2'd2;
    fast = 1'b0;
    reset_at_phase(3);
    wait_cycle(3);
    wait_cycle(3);

    // chan changes in the middle of a fast read
    fast = 1'b1;
    restart_frame(1'b0);
    wait_cycle(0);
    wait_cycle(3);
    #(30.0) chan = 2'd3;
    restart_frame(1'b0);
    wait_cycle(4);

    // fast drops in the middle of a read
    #(30.0) fast = 1'b0;
    restart_frame(1'b0);
    wait_cycle(2);

    // chan glitches and comes back within the cycle
    #(30.0) chan = 2'd0;
    #(20.0) chan = 2'd3;
    restart_frame(1'b0);
    wait_cycle(3);

    // Dropped clock pulse during a transfer, then before the cell phases
    fast = 1'b1;
    restart_frame(1'b0);
    wait_cycle(3);
    #(30.0) drop_clock();
    wait_cycle(4);
    #(100.0) drop_clock();
    wait_cycle(5);

    // run low for a while, then back
    #(30.0) run = 1'b0;
    restart_frame(1'b0);
    wait_slots(80);
    check_idle(100);
    run = 1'b1;
    wait_cycle(5);
    wait_cycle(5);

    #(1000.0);
    checks = checks + 1;
    if (frames_read < 8) begin
      failures = failures + 1;
      $display("FAIL: only %0d complete frames were read", frames_read);
    end
    $display("cycles = %0d", cycles_seen);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

  // Watchdog
  initial begin
    #(200000.0);
    $display("FAIL: watchdog, the sequence stalled");
    $display("failures = %0d", failures + 1);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
