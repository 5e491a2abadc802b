// -----------------------------------------------------------------------------
// clockgen_model.sv: behavioural clockgen phases, FRAME and frame number
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module clockgen_model #(
  parameter realtime PHASE_ONE_RISE = 3.5,
  parameter realtime PHASE_ONE_FALL = 1.0,
  parameter realtime PHASE_TWO_RISE = 3.5,
  parameter realtime PHASE_TWO_FALL = 0.8,
  parameter realtime FRAME_DELAY    = 2.5
) (
  input  logic CLK,
  input  logic RST_N,
  output logic FRAME,
  output logic P1A,
  output logic P2A,
  output logic P1B,
  output logic P2B,
  output logic RUN,
  output int   frame_number
);

  // ---------------------------------------------------------------- reset flop
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) RUN <= 1'b0;
    else        RUN <= 1'b1;

  // ---------------------------------------------------------------- phase selects
  // Phase 1 follows FRAME at the rising edge. Phase 2 is 2A only after a 1A
  // with RUN high, and RUN falling turns a 2A under way into 2B at once, as
  // the select latches of the transistor clockgen do.
  logic one_a;
  logic two_a;

  always @(posedge CLK) one_a = !FRAME;

  always @(negedge CLK or negedge RUN)
    if (!RUN) two_a = 1'b0;
    else      two_a = one_a;

  // ---------------------------------------------------------------- phase lines
  logic phase_one;
  logic phase_two;
  logic frame_drive;

  assign #(PHASE_ONE_RISE, PHASE_ONE_FALL) phase_one = CLK;
  assign #(PHASE_TWO_RISE, PHASE_TWO_FALL) phase_two = ~CLK;
  assign #(FRAME_DELAY, PHASE_TWO_FALL)    frame_drive = ~CLK;

  assign P1A = phase_one &  one_a;
  assign P1B = phase_one & ~one_a;
  assign P2A = phase_two &  two_a;
  assign P2B = phase_two & ~two_a;

  always_latch
    if (frame_drive) FRAME = two_a;

  // ---------------------------------------------------------------- frame number
  // -1 in reset, 0 from the first 1A with RUN high, one more at each A period
  always @(posedge CLK or negedge RST_N)
    if (!RST_N)          frame_number <= -1;
    else if (FRAME)      frame_number <= frame_number;
    else if (RUN)        frame_number <= frame_number + 1;
    else                 frame_number <= 0;

endmodule
