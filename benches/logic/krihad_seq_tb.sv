// -----------------------------------------------------------------------------
// krihad_seq_tb.sv: self-checking krihad_seq bench over reset releases
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module krihad_seq_tb;

  localparam realtime PERIOD      = 100.0;
  localparam int      TRIALS      = 200;
  localparam int      READY_FRAME = 15;
  localparam int      SEED        = 7411;
  // releases and assertions keep this far from a CLK edge, where the model
  // and the sequencer would race in zero time
  localparam realtime EDGE_GUARD  = 0.2;

  logic CLK = 1'b0;
  logic RST_N;
  logic FRAME, P1A, P2A, P1B, P2B, RUN;
  int   frame_number;
  logic SAMPLE, READY;

  int seed = SEED;
  int failures;
  int checks;
  int trial;
  int releases_high;
  int releases_low;
  int ready_trials;

  // ---------------------------------------------------------------- design
  clockgen_model clockgen (
    .CLK, .RST_N, .FRAME, .P1A, .P2A, .P1B, .P2B, .RUN, .frame_number
  );

  krihad_seq dut (.CLK, .RST_N, .FRAME, .SAMPLE, .READY);

  always #(PERIOD / 2) CLK = ~CLK;

  // ---------------------------------------------------------------- reporting
  task automatic fail(input string text);
    failures++;
    $display("failure: %0.3f ns, trial %0d, frame %0d: %s", $realtime, trial, frame_number, text);
  endtask

  // ---------------------------------------------------------------- sample window
  // Zero-delay changes settle before the level check looks.
  always @(SAMPLE or CLK or FRAME) begin
    #0.001;
    if (SAMPLE !== 1'b0 && !(SAMPLE === 1'b1 && CLK === 1'b1 && FRAME === 1'b0))
      fail($sformatf("SAMPLE %b with CLK %b and FRAME %b", SAMPLE, CLK, FRAME));
  end

  int   sample_rises;
  int   number_at_rise;
  logic sample_after_rise;
  logic sample_before_fall;
  logic reset_in_half = 1'b0;

  always @(posedge SAMPLE) sample_rises++;

  always @(negedge RST_N) if (CLK) reset_in_half = 1'b1;

  always @(posedge CLK) begin
    #0.01;
    number_at_rise    = frame_number;
    sample_after_rise = SAMPLE;
    #(PERIOD / 2 - 0.02);
    sample_before_fall = SAMPLE;
  end

  // Judged at the end of each CLK-high half, against the period that the
  // model ran. Rises counted while CLK is low fall into the next high half.
  always @(negedge CLK) begin
    checks++;
    if (reset_in_half) begin
      if (sample_rises > 1)
        fail($sformatf("reset asserted in the CLK-high half: %0d SAMPLE pulses", sample_rises));
    end else if (number_at_rise >= 1 && P1A) begin
      if (sample_rises != 1 || sample_after_rise !== 1'b1 || sample_before_fall !== 1'b1)
        fail($sformatf("A period: %0d SAMPLE pulses, SAMPLE %b after the CLK rise, %b before the fall",
                       sample_rises, sample_after_rise, sample_before_fall));
    end else if (number_at_rise == 0 && P1A) begin
      if (sample_rises > 1)
        fail($sformatf("A period of frame 0: %0d SAMPLE pulses", sample_rises));
    end else if (sample_rises != 0) begin
      fail($sformatf("%s period: %0d SAMPLE pulses", number_at_rise < 0 ? "reset" : "B", sample_rises));
    end
    sample_rises  = 0;
    reset_in_half = 1'b0;
  end

  // ---------------------------------------------------------------- ready
  task automatic check_ready(input string where);
    logic expected;
    expected = RST_N === 1'b1 && frame_number >= READY_FRAME;
    checks++;
    if (READY !== expected)
      fail($sformatf("READY %b %s, expected %b", READY, where, expected));
  endtask

  always @(posedge CLK) begin
    #0.5;
    check_ready("after the CLK rise");
  end

  always @(negedge CLK) begin
    #0.5;
    check_ready("after the CLK fall");
  end

  always @(negedge RST_N) begin
    #0.1;
    check_ready("after reset is asserted");
  end

  always @(posedge READY) if (frame_number >= READY_FRAME) ready_trials++;

  // ---------------------------------------------------------------- stimulus
  function automatic realtime offset_in_period();
    realtime offset;
    do offset = $unsigned($random(seed)) % 100000 / 1000.0;
    while (offset < EDGE_GUARD || offset > PERIOD - EDGE_GUARD
           || (offset > PERIOD / 2 - EDGE_GUARD && offset < PERIOD / 2 + EDGE_GUARD));
    return offset;
  endfunction

  function automatic int pick(input int low, input int high);
    return low + $unsigned($random(seed)) % (high - low + 1);
  endfunction

  realtime offset;
  int      reset_periods;
  int      run_frames;

  initial begin
    RST_N = 1'b0;
    repeat (3) @(posedge CLK);

    for (trial = 0; trial < TRIALS; trial++) begin
      reset_periods = pick(1, 3);
      repeat (reset_periods) @(posedge CLK);
      offset = offset_in_period();
      #(offset);
      RST_N = 1'b1;
      if (offset < PERIOD / 2) releases_high++;
      else                     releases_low++;

      // half the trials stop short of READY, the rest run past it
      run_frames = trial % 2 ? pick(1, READY_FRAME) : pick(READY_FRAME + 2, READY_FRAME + 4);
      repeat (2 * run_frames) @(posedge CLK);
      offset = offset_in_period();
      #(offset);
      RST_N = 1'b0;
    end

    repeat (3) @(posedge CLK);
    $display("trials = %0d", TRIALS);
    $display("releases_clk_high = %0d", releases_high);
    $display("releases_clk_low = %0d", releases_low);
    $display("ready_trials = %0d", ready_trials);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
