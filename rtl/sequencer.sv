// Cycle sequencer of the skew detector.
//
// A slot counter runs on CLK_MAIN and is kept in step with the ADC by the frame input (PHI_SH[0]),
// so channel k's sampling slot is always the one with count mod 4 == k. Each cycle (32 slots fast,
// 128 slow) places the injection, the cell phases, the polarity and the read strobe around that slot,
// and a read frame is two warm-up cycles under reset followed by N read cycles (4 fast, 2 slow).
// chan and fast are latched when a frame starts, and a change of either, or run going low, ends the
// frame at the next cycle boundary. A slot slip seen on the frame input drops the frame at once.

`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       fast,
    input  logic [1:0] chan,
    input  logic       frame,
    output logic       inj,
    output logic [4:0] en,
    output logic [4:0] iso,
    output logic [4:0] join_tops,
    output logic [4:0] xfr,
    output logic       pol,
    output logic       rst_int,
    output logic       read,
    output logic       ref_win,
    output logic       fast_latched
);

  // Slot map: PHI_SH[k] is high in slot SAMPLE_BASE + k and t_s is the end of that slot.
  // The READ of a cycle falls in slot READ_BASE + k of the next one, and we raise RST for a new
  // frame only at slot 9, after any READ still due from the frame before (slot 7 at the latest).
  localparam logic [6:0] SAMPLE_BASE = 7'd8;
  localparam logic [6:0] READ_BASE = 7'd4;
  localparam logic [6:0] RESET_ON_SLOT = 7'd9;
  localparam logic [2:0] LAST_FAST = 3'd5;
  localparam logic [2:0] LAST_SLOW = 3'd3;

  // Input synchronisers
  logic [1:0] run_meta, fast_meta, chan_meta, chan_s;
  logic       run_s, fast_s;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run_meta  <= 2'b00;
      fast_meta <= 2'b00;
      chan_meta <= 2'b00;
      chan_s    <= 2'b00;
    end else begin
      run_meta  <= {run_meta[0], run};
      fast_meta <= {fast_meta[0], fast};
      chan_meta <= chan;
      chan_s    <= chan_meta;
    end
  end

  assign run_s  = run_meta[1];
  assign fast_s = fast_meta[1];

  // Frame sampling
  // PHI_SH[0] changes on rising edges, so we sample it on the falling edge and carry it
  // to the next rising edge. frame_seen high in slot n means slot n - 1 was a PHI_SH[0] slot.
  logic frame_mid, frame_seen;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) frame_mid <= 1'b0;
    else frame_mid <= frame;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) frame_seen <= 1'b0;
    else frame_seen <= frame_mid;
  end

  // Frame state
  logic [6:0] count;
  logic [2:0] cycle;
  logic       active;
  logic [1:0] chan_l;
  logic       fast_l;
  logic       changed;
  logic       read_due;
  logic [1:0] read_chan;

  logic [6:0] count_next;
  logic [2:0] cycle_next;
  logic       active_next;
  logic [1:0] chan_next;
  logic       fast_next;
  logic       changed_next;
  logic       read_due_next;
  logic [1:0] read_chan_next;

  logic       slip, boundary, last_cycle, read_cycle;
  logic [6:0] count_realigned;
  logic [2:0] last_index, half_index;

  assign slip            = frame_seen && (count[1:0] != 2'b01);
  assign count_realigned = {count[6:2], 2'b10};
  assign boundary        = (count[4:0] == 5'h1f) && (fast_l || (count[6:5] == 2'b11));
  assign last_index      = fast_l ? LAST_FAST : LAST_SLOW;
  assign half_index      = fast_l ? 3'd3 : 3'd2;
  assign last_cycle      = (cycle == last_index);
  assign read_cycle      = active && ((cycle == 3'd1) || (cycle == half_index) || last_cycle);

  always_comb begin
    count_next     = count + 7'd1;
    cycle_next     = cycle;
    active_next    = active;
    chan_next      = chan_l;
    fast_next      = fast_l;
    changed_next   = changed || (active && ((chan_s != chan_l) || (fast_s != fast_l)));
    read_due_next  = read_due;
    read_chan_next = read_chan;

    if (read_due && (count == READ_BASE + {5'd0, read_chan})) read_due_next = 1'b0;

    if (slip) begin
      // Realign to the ADC and drop the frame, since its slots no longer match t_s
      count_next    = count_realigned;
      active_next   = 1'b0;
      cycle_next    = 3'd0;
      read_due_next = 1'b0;
    end else if (boundary) begin
      count_next     = 7'd0;
      read_due_next  = read_cycle;
      read_chan_next = chan_l;
      if (!run_s) begin
        active_next = 1'b0;
        cycle_next  = 3'd0;
      end else if (!active || last_cycle || changed) begin
        active_next  = 1'b1;
        cycle_next   = 3'd0;
        chan_next    = chan_s;
        fast_next    = fast_s;
        changed_next = 1'b0;
      end else begin
        cycle_next = cycle + 3'd1;
      end
    end

    // Idle follows the inputs so the bias is ready when a frame starts
    if (!active_next) begin
      chan_next    = chan_s;
      fast_next    = fast_s;
      changed_next = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count     <= 7'd0;
      cycle     <= 3'd0;
      active    <= 1'b0;
      chan_l    <= 2'd0;
      fast_l    <= 1'b0;
      changed   <= 1'b0;
      read_due  <= 1'b0;
      read_chan <= 2'd0;
    end else begin
      count     <= count_next;
      cycle     <= cycle_next;
      active    <= active_next;
      chan_l    <= chan_next;
      fast_l    <= fast_next;
      changed   <= changed_next;
      read_due  <= read_due_next;
      read_chan <= read_chan_next;
    end
  end

  // Slot decode of the next state
  // offset counts slots from the one before PHI_SH[k], so t_s - 10 ns is offset 0.
  logic [6:0] offset;
  logic       cells_on, window, en_on, iso_on, xfr_on, inj_slot, pol_slot;
  logic       pol_value, read_on, reset_set, reset_clear;
  logic [4:0] select;

  assign offset   = count_next - SAMPLE_BASE - {5'd0, chan_next} + 7'd1;
  assign cells_on = active_next && (cycle_next >= 3'd2);
  assign window   = offset <= 7'd2;
  assign en_on    = cells_on && window;
  assign iso_on   = cells_on && (offset <= 7'd3);
  assign xfr_on   = cells_on && (offset >= 7'd3) && (offset <= (fast_next ? 7'd18 : 7'd66));
  assign inj_slot = active_next && (offset == 7'd1);
  assign pol_slot = active_next && (offset == 7'd0);
  assign select   = {1'b1, chan_next == 2'd3, chan_next == 2'd2, chan_next == 2'd1, chan_next == 2'd0};

  // Polarity 0,1,1,0 over the fast read cycles and 0,0 slow, 0 in warm-up
  assign pol_value   = fast_next && ((cycle_next == 3'd3) || (cycle_next == 3'd4));
  assign read_on     = read_due_next && (count_next == READ_BASE + {5'd0, read_chan_next});
  assign reset_set   = slip || (count_next == RESET_ON_SLOT && (!active_next || cycle_next == 3'd0));
  assign reset_clear = active_next && (cycle_next == 3'd1) && (offset == 7'd5);

  // Output registers
  logic inj_due, inj_level;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en           <= 5'd0;
      iso          <= 5'd0;
      join_tops    <= 5'd0;
      xfr          <= 5'd0;
      pol          <= 1'b0;
      rst_int      <= 1'b1;
      read         <= 1'b0;
      ref_win      <= 1'b0;
      inj_due      <= 1'b0;
      inj_level    <= 1'b0;
    end else begin
      en           <= en_on ? select : 5'd0;
      iso          <= iso_on ? select : 5'd0;
      join_tops    <= xfr_on ? select : 5'd0;
      xfr          <= xfr_on ? select : 5'd0;
      read         <= read_on;
      ref_win      <= active_next && window;
      inj_due      <= inj_slot;
      inj_level    <= !cycle_next[0];
      if (pol_slot) pol <= pol_value;
      if (reset_set) rst_int <= 1'b1;
      else if (reset_clear) rst_int <= 1'b0;
    end
  end

  assign fast_latched = fast_l;

  // Injection toggles half a slot before t_s
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) inj <= 1'b0;
    else if (inj_due) inj <= inj_level;
  end

endmodule
