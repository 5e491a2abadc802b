// -----------------------------------------------------------------------------
// krihad_seq.sv: next-stage sample strobe and ready flag
// -----------------------------------------------------------------------------

module krihad_seq (
  input  logic CLK,
  input  logic RST_N,
  input  logic FRAME,
  output logic SAMPLE,
  output logic READY
);

  localparam int unsigned READY_FRAMES = 16;
  localparam int unsigned COUNT_WIDTH  = $clog2(READY_FRAMES);
  localparam logic [COUNT_WIDTH-1:0] LAST_COUNTED = COUNT_WIDTH'(READY_FRAMES - 1);

  // ---------------------------------------------------------------- reset
  // Asserted at once, released on CLK. Frame counting does not depend on
  // where the release lands: it starts from the FRAME pattern of clockgen.
  logic [1:0] reset_sync;
  logic       running;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign running = reset_sync[1];

  // ---------------------------------------------------------------- sample gate
  // FRAME changes only while CLK is low, so a latch open while CLK is low
  // holds a settled enable over each CLK-high half, and SAMPLE cannot glitch.
  logic sample_enable;

  always_latch
    if (!CLK) sample_enable = running & ~FRAME;

  assign SAMPLE = CLK & sample_enable;

  // ---------------------------------------------------------------- frame count
  // clockgen holds FRAME low in every period while it is in reset, and from
  // frame 0 on FRAME alternates, low in A and high in B. FRAME low at two
  // rising edges in a row therefore marks reset or the start of frame 0, and
  // each later B period completes the A period before it.
  logic                                frame_last;
  logic [COUNT_WIDTH-1:0]              frames_seen;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      frame_last  <= 1'b0;
      frames_seen <= '0;
      READY       <= 1'b0;
    end else begin
      frame_last <= FRAME;
      if (!FRAME && !frame_last) begin
        frames_seen <= '0;
        READY       <= 1'b0;
      end else if (FRAME && frames_seen != LAST_COUNTED) begin
        frames_seen <= frames_seen + 1'b1;
      end else if (!FRAME && frames_seen == LAST_COUNTED) begin
        READY <= 1'b1;
      end
    end

endmodule
