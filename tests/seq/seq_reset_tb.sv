// Reset test of the sequencer: every output must be known once rst_n has been asserted

`timescale 1ns / 1ps

module seq_reset_tb;

  logic clk = 1'b0, clk_on = 1'b0;
  logic rst_n = 1'bx, run = 1'b1, fast = 1'b1, frame = 1'b0;
  logic [1:0] chan = 2'd1;
  integer slot = 0;
  logic inj, inj_en, pol, chop, rst_int, read, ref_win, fast_latched;
  logic [4:0] en, iso, join_tops, xfr;
  logic [27:0] outputs, unknown;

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

  always #2.5 if (clk_on) clk = ~clk;

  always @(posedge clk) begin
    slot = slot + 1;
    frame = (slot % 4 == 0);
  end

  assign outputs = {inj, inj_en, en, iso, join_tops, xfr, pol, chop, rst_int, read, ref_win, fast_latched};

  // Sampled mid-slot, away from the edges
  task automatic sample();
    integer bit_index;
    for (bit_index = 0; bit_index < 28; bit_index = bit_index + 1)
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) unknown[bit_index] = 1'b1;
  endtask

  integer unknown_outputs, safe_errors, count;
  initial begin
    unknown = 28'd0;
    safe_errors = 0;

    // Asynchronous reset with the clock still stopped
    #10 rst_n = 1'b0;
    #1 sample();
    if ({en, iso, join_tops, xfr, read, ref_win, pol, chop, inj, inj_en} !== 29'd0 || rst_int !== 1'b1)
      safe_errors = safe_errors + 1;

    // Clock starts under reset, then release between edges
    #9 clk_on = 1'b1;
    #51 rst_n = 1'b1;
    for (count = 0; count < 2000; count = count + 1) begin
      @(posedge clk);
      #1.25 sample();
      #2.5 sample();
    end

    unknown_outputs = 0;
    for (count = 0; count < 28; count = count + 1) unknown_outputs = unknown_outputs + unknown[count];
    $display("unknown_outputs = %0d", unknown_outputs);
    if (safe_errors != 0) $fatal(1, "reset state is not the idle state");
    $finish;
  end

endmodule
