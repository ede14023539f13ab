# Timing constraints of slice_logic, in ps and fF as the ASAP7 Liberty has them.

# Clocks: the controller's word clock and the demux's two read clocks
create_clock -name clock -period 1250 [get_ports clock]
create_clock -name ck_rd2 -period 625 [get_ports ck_rd2]
# ck_rd4 rises with ck_rd2's rising edge, as the demux divides it
create_clock -name ck_rd4 -period 1250 -waveform {0 625} [get_ports ck_rd4]

# 5 % derate on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# rx_data from the demux, launched on the rising ck_rd2 edge and captured on the falling one.
# Valid window from benches/demux.py (doc/block_benches.md, retimer and demux): setup to the
# falling edge 276 ps at ss and 296 ps at ff, hold from it 338 ps at ss and 324 ps at ff.
# The latest change is 312.5 - 276 = 36.5 ps after the rising edge (ss), the earliest
# 312.5 + 324 - 625 = 11.5 ps after it (ff), and both corners take that envelope.
set_input_delay -max 36.5 -clock ck_rd2 [get_ports rx_data*]
set_input_delay -min 11.5 -clock ck_rd2 [get_ports rx_data*]

# Register bus and reset from the controller's word clock registers: a fifth of the
# period for their clock to output and wires
set_input_delay 250 -clock clock [get_ports {reset_n reg_write reg_address* reg_write_data*}]
set_output_delay 250 -clock clock [get_ports {reg_read_data* word_checked word_error}]

# Lane controls: a fifth of the word clock to the lane's blocks
set_output_delay 250 -clock clock [get_ports {bias_enable strobe_enable divider_reset cal local_clock half \
    delay_code* trim_sign* trim_code* segment*}]

# Crossings between the word clock and the demux clocks, data path only.
# Gray write pointer into the word clock's two flip-flops: one ck_rd4 period, so that
# at most one bit is in flight at each word clock edge.
set_max_delay 1250 -ignore_clock_latency -from [get_clocks ck_rd4] \
    -to [get_pins fifo.write_gray_meta*/D]
# FIFO entries: read two word clocks after the first edge that can take their pointer
set_max_delay 2500 -ignore_clock_latency -from [get_clocks ck_rd4] \
    -to [get_pins fifo.read_data*/D]
# divider_reset's release of the ck_rd2 and ck_rd4 registers: both clocks are stopped
# while it is high, and the demux's first edge after release comes 11.51 UI after p0's
# first rise at ff (benches/demux.py), so the release has 11 UI (859 ps)
set_max_delay 859 -ignore_clock_latency -from [get_clocks clock] -to [get_clocks {ck_rd2 ck_rd4}]
# Any arrival is safe at the crossings' first flip-flops
set_min_delay 0 -ignore_clock_latency -from [get_clocks ck_rd4] -to [get_clocks clock]
set_min_delay 0 -ignore_clock_latency -from [get_clocks clock] -to [get_clocks {ck_rd2 ck_rd4}]
