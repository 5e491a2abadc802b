# ------------------------------------------------------------------------------
# constraint.sdc: timing constraints of krihad_seq
# ------------------------------------------------------------------------------

current_design krihad_seq

# ------------------------------------------------------------------ clock

set period 100.0

create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.20 [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

# ------------------------------------------------------------------ derate

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------ ports

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# FRAME is launched by the macro's clock generator and settles within 5 ns
# after CLK falls.
set_input_delay -clock CLK -clock_fall -max 5.0 [get_ports FRAME]
set_input_delay -clock CLK -clock_fall -min 0.0 [get_ports FRAME]

set_output_delay -clock CLK -max 20.0 [get_ports READY]
set_output_delay -clock CLK -min  0.0 [get_ports READY]

# ------------------------------------------------------------------ reset
# RST_N is asynchronous. Its release is bounded and has no hold check,
# because the synchroniser takes it into CLK and the frame registers see
# their reset value at D while clockgen is in reset.
set_input_delay 0.0 -clock CLK [get_ports RST_N]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# ------------------------------------------------------------------ sample strobe
# SAMPLE is CLK gated by the latched enable, a clock that leaves the block.
# OpenSTA infers no gating check on the AND gate that drives it, so SAMPLE
# carries output delays against CLK instead. Its enable must settle before CLK rises and may
# change only after CLK falls, which keeps the strobe free of glitches.
set_output_delay -clock CLK -max 0.0 [get_ports SAMPLE]
set_output_delay -clock CLK -clock_fall -min 0.0 -add_delay [get_ports SAMPLE]
