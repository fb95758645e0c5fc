// Cycle sequencer of the skew detector.
//
// A slot counter on CLK_MAIN, realigned to the ADC by the frame input (PHI_SH[0]), places the
// injection toggle, the cell phases, POL and CHOP, the integrator reset and the read strobe of every
// cycle (32 slots fast, 128 slow) around t_s of the latched channel. A frame is a reset cycle and a
// warm-up cycle, with injection and cells already running, followed by N read cycles (4 fast, 2 slow),
// and READ is given for X(0) in the warm-up cycle and for X(N) in the last one. chan and fast are
// latched when a frame starts, and a change of either, or run going low, ends the frame at the next
// cycle boundary. A slot slip seen on the frame input drops the frame at once.

`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       fast,
    input  logic [1:0] chan,
    input  logic       frame,
    output logic       inj,
    output logic       inj_en,
    output logic [4:0] en,
    output logic [4:0] iso,
    output logic [4:0] join_tops,
    output logic [4:0] xfr,
    output logic       pol,
    output logic       chop,
    output logic       rst_int,
    output logic       read,
    output logic       ref_win,
    output logic       fast_latched
);

  // Slot map
  // PHI_SH[k] is high in slot SAMPLE_BASE + k and t_s is the end of that slot. Every phase of a
  // cycle then fits inside the cycle except READ, which falls in slot READ_BASE + k of the next one.
  // A new frame raises RST at RESET_ON_SLOT, one slot after the latest such READ has fallen.
  localparam logic [6:0] SAMPLE_BASE = 7'd7;
  localparam logic [6:0] READ_BASE = 7'd3;
  localparam logic [6:0] RESET_ON_SLOT = 7'd8;
  localparam logic [2:0] LAST_FAST = 3'd5;
  localparam logic [2:0] LAST_SLOW = 3'd3;

  // Phase slots, counted from t_s - 15 ns (slot n starts at t_s + 5 n - 15 ns)
  localparam logic [6:0] CELLS_LAST = 7'd4;
  localparam logic [6:0] REF_FIRST = 7'd1;
  localparam logic [6:0] REF_LAST = 7'd3;
  localparam logic [6:0] INJ_SLOT = 7'd2;
  localparam logic [6:0] XFR_FIRST = 7'd4;
  localparam logic [6:0] XFR_LAST_FAST = 7'd19;
  localparam logic [6:0] XFR_LAST_SLOW = 7'd67;
  localparam logic [6:0] POL_FAST = 7'd22;
  localparam logic [6:0] POL_SLOW = 7'd70;
  localparam logic [6:0] RELEASE_FAST = 7'd23;
  localparam logic [6:0] RELEASE_SLOW = 7'd71;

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
  logic [2:0] last_index;

  assign slip            = frame_seen && (count[1:0] != 2'b00);
  assign count_realigned = {count[6:2], 2'b01};
  assign boundary        = (count[4:0] == 5'h1f) && (fast_l || (count[6:5] == 2'b11));
  assign last_index      = fast_l ? LAST_FAST : LAST_SLOW;
  assign last_cycle      = (cycle == last_index);
  assign read_cycle      = active && ((cycle == 3'd1) || last_cycle);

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
  logic [6:0] phase;
  logic       cells_on, xfr_on, ref_on, inj_slot, pol_slot;
  logic       read_on, reset_set, reset_clear;
  logic [4:0] select;

  assign phase    = count_next - SAMPLE_BASE - {5'd0, chan_next} + 7'd2;
  assign cells_on = active_next && (phase <= CELLS_LAST);
  assign xfr_on   = active_next && (phase >= XFR_FIRST)
                 && (phase <= (fast_next ? XFR_LAST_FAST : XFR_LAST_SLOW));
  assign ref_on   = active_next && (phase >= REF_FIRST) && (phase <= REF_LAST);
  assign inj_slot = active_next && (phase == INJ_SLOT);
  assign pol_slot = active_next && (phase == (fast_next ? POL_FAST : POL_SLOW));
  assign select   = {1'b1, chan_next == 2'd3, chan_next == 2'd2, chan_next == 2'd1, chan_next == 2'd0};

  assign read_on     = read_due_next && (count_next == READ_BASE + {5'd0, read_chan_next});
  assign reset_set   = slip || (count_next == RESET_ON_SLOT && (!active_next || cycle_next == 3'd0));
  assign reset_clear = active_next && (cycle_next == 3'd1)
                    && (phase == (fast_next ? RELEASE_FAST : RELEASE_SLOW));

  // Output registers
  // POL gives the direction of the coming INJ toggle. While idle it is set from INJ on every clock,
  // because a slip can drop a frame between a toggle and its POL update. CHOP takes the same value:
  // with CHOP opposite to POL the switch charges of the polarity switches and the choppers add up
  // instead of cancelling, about 0.12 mV of X a cycle at tt.
  logic inj_due;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en        <= 5'd0;
      iso       <= 5'd0;
      join_tops <= 5'd0;
      xfr       <= 5'd0;
      pol       <= 1'b0;
      chop      <= 1'b0;
      rst_int   <= 1'b1;
      read      <= 1'b0;
      ref_win   <= 1'b0;
      inj_en    <= 1'b0;
      inj_due   <= 1'b0;
    end else begin
      en        <= cells_on ? select : 5'd0;
      iso       <= cells_on ? select : 5'd0;
      join_tops <= xfr_on ? select : 5'd0;
      xfr       <= xfr_on ? select : 5'd0;
      read      <= read_on;
      ref_win   <= ref_on;
      inj_en    <= active_next;
      inj_due   <= inj_slot;
      if (pol_slot || !active_next) pol <= !inj;
      if (pol_slot || !active_next) chop <= !inj;
      if (reset_set) rst_int <= 1'b1;
      else if (reset_clear) rst_int <= 1'b0;
    end
  end

  assign fast_latched = fast_l;

  // Injection toggles half a slot before t_s
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) inj <= 1'b0;
    else if (inj_due) inj <= !inj;
  end

endmodule
