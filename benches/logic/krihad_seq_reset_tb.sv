// -----------------------------------------------------------------------------
// krihad_seq_reset_tb.sv: unknown krihad_seq outputs after reset
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module krihad_seq_reset_tb;

  localparam realtime PERIOD = 100.0;
  localparam int      TRIALS = 50;
  localparam int      SEED   = 2903;
  localparam realtime STEP   = 0.5;

  // CLK runs from time 0, high first, and every register starts unknown
  logic CLK = 1'b1;
  logic RST_N;
  logic FRAME, P1A, P2A, P1B, P2B, RUN;
  int   frame_number;
  logic SAMPLE, READY;

  int  seed = SEED;
  int  unknown_outputs;
  int  samples;
  bit  watching;
  int  trial;

  // ---------------------------------------------------------------- design
  clockgen_model clockgen (
    .CLK, .RST_N, .FRAME, .P1A, .P2A, .P1B, .P2B, .RUN, .frame_number
  );

  krihad_seq dut (.CLK, .RST_N, .FRAME, .SAMPLE, .READY);

  always #(PERIOD / 2) CLK = ~CLK;

  // ---------------------------------------------------------------- monitor
  task automatic look(input string when);
    samples++;
    // Icarus 13 gives $isunknown of a concatenation as 1, so the reduction
    // XOR stands in for it
    if ((^{SAMPLE, READY}) === 1'bx) begin
      unknown_outputs++;
      $display("unknown: %0.3f ns, trial %0d, %s: SAMPLE %b READY %b", $realtime, trial, when, SAMPLE, READY);
    end
  endtask

  always #(STEP) if (watching) look("sampled");

  always @(SAMPLE or READY) begin
    #0.001;
    if (watching) look("changed");
  end

  // Watching starts with the first CLK low phase after reset is asserted,
  // once the sample latch has been open.
  task automatic watch_from_next_low();
    @(negedge CLK);
    #0.01;
    watching = 1'b1;
  endtask

  // ---------------------------------------------------------------- registers
  // Forced and released, so that each register keeps its random value until
  // its own process next writes it.
  task automatic scramble();
    force dut.reset_sync    = 2'($random(seed));
    force dut.sample_enable = 1'($random(seed));
    force dut.frame_last    = 1'($random(seed));
    force dut.frames_seen   = 4'($random(seed));
    force dut.READY         = 1'($random(seed));
    #0.01;
    release dut.reset_sync;
    release dut.sample_enable;
    release dut.frame_last;
    release dut.frames_seen;
    release dut.READY;
  endtask

  function automatic realtime offset_in_period();
    return 0.2 + ($unsigned($random(seed)) % 99600) / 1000.0;
  endfunction

  // ---------------------------------------------------------------- stimulus
  initial begin
    // power-up: RST_N undriven, then asserted half a nanosecond in
    trial = 0;
    #0.5 RST_N = 1'b0;
    watch_from_next_low();
    repeat (3) @(posedge CLK);
    #37.3 RST_N = 1'b1;
    repeat (40) @(posedge CLK);

    // random register contents, running, then reset at a random point
    for (trial = 1; trial <= TRIALS; trial++) begin
      watching = 1'b0;
      #(offset_in_period());
      scramble();
      repeat (1 + $unsigned($random(seed)) % 6) @(posedge CLK);
      #(offset_in_period());
      RST_N = 1'b0;
      watch_from_next_low();
      repeat (2) @(posedge CLK);
      #(offset_in_period());
      RST_N = 1'b1;
      repeat (36) @(posedge CLK);
    end

    $display("trials = %0d", TRIALS + 1);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
