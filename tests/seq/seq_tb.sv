// Self-checking testbench of the sequencer against a cycle-level model of the timing table

`timescale 1ns / 1ps

module seq_tb;

  localparam real SLOT = 5.0;
  localparam real TOLERANCE = 0.001;
  localparam integer FRAMES = 256;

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
  logic       inj, inj_en, pol, chop, rst_int, read, ref_win, fast_latched;
  logic [4:0] en, iso, join_tops, xfr;

  sequencer dut (
      .clk(clk),
      .rst_n(rst_n),
      .run(run),
      .fast(fast),
      .chan(chan),
      .frame(frame),
      .inj(inj),
      .inj_en(inj_en),
      .en(en),
      .iso(iso),
      .join_tops(join_tops),
      .xfr(xfr),
      .pol(pol),
      .chop(chop),
      .rst_int(rst_int),
      .read(read),
      .ref_win(ref_win),
      .fast_latched(fast_latched)
  );

  // Edge log
  real inj_at = -1.0, inj_en_at = -1.0, en_at = -1.0, iso_at = -1.0, join_at = -1.0, xfr_at = -1.0;
  real pol_at = -1.0, chop_at = -1.0, rst_at = -1.0, read_at = -1.0, ref_at = -1.0;

  always @(inj) inj_at = $realtime;
  always @(inj_en) inj_en_at = $realtime;
  always @(en) en_at = $realtime;
  always @(iso) iso_at = $realtime;
  always @(join_tops) join_at = $realtime;
  always @(xfr) xfr_at = $realtime;
  always @(pol) pol_at = $realtime;
  always @(chop) chop_at = $realtime;
  always @(rst_int) rst_at = $realtime;
  always @(read) read_at = $realtime;
  always @(ref_win) ref_at = $realtime;

  // Scoreboard
  integer checks = 0;
  integer failures = 0;
  integer disturbances = 0;

  task automatic fail(input string what);
    failures = failures + 1;
    if (failures <= 30) $display("FAIL %0t ns: %s", $time, what);
  endtask

  task automatic expect_bits(input string what, input logic [4:0] seen, input logic [4:0] want);
    checks = checks + 1;
    if (seen !== want) fail($sformatf("%s is %b, expected %b", what, seen, want));
  endtask

  task automatic expect_bit(input string what, input logic seen, input logic want);
    expect_bits(what, {4'd0, seen}, {4'd0, want});
  endtask

  task automatic expect_time(input string what, input real seen, input real want);
    checks = checks + 1;
    if (seen < want - TOLERANCE || seen > want + TOLERANCE)
      fail($sformatf("%s at %0.3f ns, expected %0.3f ns", what, seen, want));
  endtask

  task automatic expect_true(input string what, input logic condition);
    checks = checks + 1;
    if (condition !== 1'b1) fail(what);
  endtask

  // Timing table, in ns after t_s
  function automatic real xfr_end(input logic is_fast);
    return is_fast ? 85.0 : 325.0;
  endfunction

  function automatic real pol_time(input logic is_fast);
    return is_fast ? 95.0 : 335.0;
  endfunction

  function automatic real release_time(input logic is_fast);
    return is_fast ? 100.0 : 340.0;
  endfunction

  function automatic real read_time(input logic is_fast);
    return is_fast ? 135.0 : 615.0;
  endfunction

  function automatic real cycle_time(input logic is_fast);
    return is_fast ? 160.0 : 640.0;
  endfunction

  function automatic integer last_cycle(input logic is_fast);
    return is_fast ? 5 : 3;
  endfunction

  function automatic logic [4:0] selected(input logic [1:0] k);
    return 5'b10000 | (5'b00001 << k);
  endfunction

  function automatic logic read_cycle(input integer w, input logic is_fast);
    return (w == 1) || (w == last_cycle(is_fast));
  endfunction

  // Frame model
  // One cycle is marked by each REF_WIN pulse. The model predicts its index in the read frame,
  // the latched channel and speed, and the test tells it when a frame must restart.
  integer model_cycle = -1;
  logic [1:0] model_chan;
  logic model_fast;
  logic restart = 1'b1;
  logic from_idle = 1'b1;
  integer cycles_seen = 0;
  event cycle_marked;
  integer frames_read = 0;
  integer frame_id = 0;
  real last_ts = -1.0;
  integer mark_disturbances = -1;

  // READs owed by marked cycles, and the READs and CHOP states seen in each frame
  real read_due_time[$];
  integer read_due_frame[$];
  integer reads_in_frame[FRAMES];
  logic first_read_chop[FRAMES];

  function automatic logic live();
    return rst_n && (mark_disturbances == disturbances);
  endfunction

  // A change of chan, fast or run lets the running cycle finish, while a reset or a lost
  // clock pulse cuts it short, so its remaining checks are skipped.
  task automatic restart_frame(input logic cut);
    restart = 1'b1;
    if (cut) begin
      disturbances = disturbances + 1;
      from_idle = 1'b1;
      read_due_time.delete();
      read_due_frame.delete();
    end
  endtask

  // Per-cycle checks at fixed offsets from t_s
  task automatic check_cycle(input integer w, input logic [1:0] k, input logic is_fast, input real t_s,
                             input integer frame_number, input logic after_idle);
    integer start_disturbances;
    logic [4:0] on;
    logic inj_before, chop_before, rst_want;

    start_disturbances = disturbances;
    on = selected(k);
    rst_want = (w <= 1);

    // REF_WIN rises in the ADC slot before channel k's own
    checks = checks + 1;
    if (slot % 4 != (k + 3) % 4)
      fail($sformatf("cycle %0d starts in ADC slot %0d, channel %0d", w, slot % 4, k));

    #(1.0);
    if (disturbances != start_disturbances) return;
    expect_bits("en at t_s-9", en, on);
    expect_bits("iso at t_s-9", iso, on);
    expect_time("en on", en_at, t_s - 15.0);
    expect_time("iso on", iso_at, t_s - 15.0);
    expect_bits("join at t_s-9", join_tops, 5'd0);
    expect_bits("xfr at t_s-9", xfr, 5'd0);
    expect_bit("inj_en at t_s-9", inj_en, 1'b1);
    expect_true("inj_en high a slot before the toggle", inj_en_at <= t_s - 2.5 - SLOT);
    if (after_idle && w == 0)
      expect_true("inj_en rises in the first cycle of the frame", inj_en_at > t_s - cycle_time(is_fast));
    inj_before = inj;
    chop_before = chop;
    expect_bit("pol gives the coming inj direction", pol, !inj_before);

    #(t_s - 3.0 - $realtime);
    if (disturbances != start_disturbances) return;
    expect_bit("inj before toggle", inj, inj_before);
    #(1.0);
    expect_bit("inj after toggle", inj, !inj_before);
    expect_time("inj toggle", inj_at, t_s - 2.5);
    expect_bit("pol equals inj after the toggle", pol, inj);

    #(t_s + 1.0 - $realtime);
    if (disturbances != start_disturbances) return;
    expect_bit("rst at t_s+1", rst_int, rst_want);

    #(t_s + 4.0 - $realtime);
    if (disturbances != start_disturbances) return;
    expect_bits("en at t_s+4", en, on);
    expect_bit("ref_win at t_s+4", ref_win, 1'b1);
    expect_bits("xfr at t_s+4", xfr, 5'd0);
    expect_bits("join at t_s+4", join_tops, 5'd0);
    #(2.0);
    expect_bits("en at t_s+6", en, on);
    expect_bits("iso at t_s+6", iso, on);
    expect_bit("ref_win at t_s+6", ref_win, 1'b0);
    expect_time("ref_win off", ref_at, t_s + 5.0);
    expect_bits("join at t_s+6", join_tops, on);
    expect_bits("xfr at t_s+6", xfr, on);
    expect_time("join on", join_at, t_s + 5.0);
    expect_time("xfr on", xfr_at, t_s + 5.0);
    expect_bit("rst during the transfer", rst_int, rst_want);

    #(t_s + 11.0 - $realtime);
    if (disturbances != start_disturbances) return;
    expect_bits("en at t_s+11", en, 5'd0);
    expect_bits("iso at t_s+11", iso, 5'd0);
    expect_time("en off", en_at, t_s + 10.0);
    expect_time("iso off", iso_at, t_s + 10.0);

    #(t_s + xfr_end(is_fast) - 1.0 - $realtime);
    if (disturbances != start_disturbances) return;
    expect_bits("xfr before end", xfr, on);
    expect_bits("join before end", join_tops, on);
    expect_bit("rst before the transfer ends", rst_int, rst_want);
    expect_bit("inj_en through the transfer", inj_en, 1'b1);
    expect_bit("pol through the transfer", pol, inj);
    expect_true("pol steady from EN to the end of the transfer", pol_at < t_s - 15.0);
    expect_bit("chop through the transfer", chop, chop_before);
    expect_true("chop steady from EN to the end of the transfer", chop_at < t_s - 15.0);
    #(2.0);
    expect_bits("xfr after end", xfr, 5'd0);
    expect_bits("join after end", join_tops, 5'd0);
    expect_time("xfr off", xfr_at, t_s + xfr_end(is_fast));
    expect_time("join off", join_at, t_s + xfr_end(is_fast));

    #(t_s + pol_time(is_fast) - 1.0 - $realtime);
    if (disturbances != start_disturbances) return;
    expect_bit("pol before its toggle", pol, inj);
    expect_bit("chop before its toggle", chop, chop_before);
    #(2.0);
    expect_bit("pol after its toggle", pol, !inj);
    expect_bit("chop after its toggle", chop, !chop_before);
    expect_time("pol toggle", pol_at, t_s + pol_time(is_fast));
    expect_time("chop toggle", chop_at, t_s + pol_time(is_fast));
    expect_bit("chop equal to pol", chop, pol);

    if (w == 1) begin
      #(t_s + release_time(is_fast) - 1.0 - $realtime);
      if (disturbances != start_disturbances) return;
      expect_bit("rst before release", rst_int, 1'b1);
      #(2.0);
      expect_bit("rst after release", rst_int, 1'b0);
      expect_time("rst release", rst_at, t_s + release_time(is_fast));
    end

    #(t_s + read_time(is_fast) - 1.0 - $realtime);
    if (disturbances != start_disturbances) return;
    expect_bit("read before", read, 1'b0);
    #(2.0);
    expect_bit("read", read, read_cycle(w, is_fast));
    if (read_cycle(w, is_fast)) expect_time("read rise", read_at, t_s + read_time(is_fast));
    #(SLOT);
    expect_bit("read after", read, 1'b0);
    if (w == last_cycle(is_fast)) begin
      checks = checks + 1;
      if (reads_in_frame[frame_number % FRAMES] != 2)
        fail($sformatf("frame %0d had %0d READs", frame_number, reads_in_frame[frame_number % FRAMES]));
      else frames_read = frames_read + 1;
    end
  endtask

  always @(posedge ref_win) begin
    logic after_idle;
    after_idle = 1'b0;
    if (restart || model_cycle == last_cycle(model_fast)) begin
      after_idle  = restart && from_idle;
      model_cycle = 0;
      model_chan  = chan;
      model_fast  = fast;
      restart     = 1'b0;
      from_idle   = 1'b0;
      frame_id    = frame_id + 1;
      reads_in_frame[frame_id % FRAMES] = 0;
    end else begin
      model_cycle = model_cycle + 1;
    end
    cycles_seen = cycles_seen + 1;
    last_ts = $realtime + 10.0;
    mark_disturbances = disturbances;
    if (read_cycle(model_cycle, model_fast)) begin
      read_due_time.push_back(last_ts + read_time(model_fast));
      read_due_frame.push_back(frame_id);
    end
    expect_bit("fast_latched", fast_latched, model_fast);
    fork
      check_cycle(model_cycle, model_chan, model_fast, last_ts, frame_id, after_idle);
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
          || (slot_index % 4 != (model_chan + 1) % 4))
        fail($sformatf("inj moved off t_s - 2.5 ns of channel %0d", model_chan));
    end
  end

  // POL and CHOP move only at t_s + 95 ns fast, t_s + 335 ns slow of a cycle
  always @(pol) if (live()) expect_time("pol change", $realtime, last_ts + pol_time(model_fast));
  always @(chop) if (live()) expect_time("chop change", $realtime, last_ts + pol_time(model_fast));

  // Every READ is owed by a warm-up or last cycle, and X(N) sees the CHOP state of X(0)
  always @(posedge read) begin
    integer owner;
    if (live()) begin
      checks = checks + 1;
      if (read_due_time.size() == 0) fail("read with none due");
      else begin
        expect_time("read owed", $realtime, read_due_time.pop_front());
        owner = read_due_frame.pop_front();
        reads_in_frame[owner % FRAMES] = reads_in_frame[owner % FRAMES] + 1;
        if (reads_in_frame[owner % FRAMES] == 1) first_read_chop[owner % FRAMES] = chop;
        else expect_bit("chop at X(N) as at X(0)", chop, first_read_chop[owner % FRAMES]);
      end
    end
  end

  // A frame's reset waits until the last READ of the frame before has fallen
  // We look 0.1 ns after the edge, so READ has settled when both change on one clock.
  always @(posedge rst_int) begin
    real rise;
    rise = $realtime;
    #(0.1);
    if (live()) begin
      checks = checks + 1;
      if (read_due_time.size() != 0 || read !== 1'b0 || read_at >= rise)
        fail("rst rose before the last READ had fallen");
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
    expect_true("inj_en fell after the last transfer", inj_en_at > last_ts + pol_time(model_fast));
    repeat (count) begin
      @(negedge clk_free);
      expect_bits("idle cells", en | iso | join_tops | xfr, 5'd0);
      expect_bit("idle ref_win", ref_win, 1'b0);
      expect_bit("idle rst", rst_int, 1'b1);
      expect_bit("idle inj", inj, inj_held);
      expect_bit("idle inj_en", inj_en, 1'b0);
      expect_bit("idle pol", pol, !inj_held);
      expect_bit("idle read", read, 1'b0);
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

  // A lost pulse is a slip, so the frame must drop within two ADC frames
  task automatic drop_clock();
    integer waited;
    @(negedge clk_free);
    restart_frame(1'b1);
    drop_gate = 1'b1;
    @(negedge clk_free);
    drop_gate = 1'b0;
    waited = 0;
    while (inj_en && waited < 8) begin
      @(negedge clk_free);
      waited = waited + 1;
    end
    expect_bit("inj_en dropped after a slip", inj_en, 1'b0);
    expect_bit("rst after a slip", rst_int, 1'b1);
    expect_bits("cells after a slip", en | iso | join_tops | xfr, 5'd0);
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

    // Channel 3 to channel 0 at a frame boundary, where X(N) and the next REF_WIN share a slot
    #(30.0) chan = 2'd0;
    wait_cycle(5);

    // Slow from the next frame on, so the last fast READ falls in a slow cycle
    #(30.0) fast = 1'b0;
    wait_cycle(3);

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
    from_idle = 1'b1;
    wait_slots(80);
    check_idle(100);
    run = 1'b1;
    wait_cycle(5);
    wait_cycle(5);

    #(1000.0);
    checks = checks + 1;
    if (frames_read < 10) fail($sformatf("only %0d complete frames were read", frames_read));
    $display("cycles = %0d", cycles_seen);
    $display("frames_read = %0d", frames_read);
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
