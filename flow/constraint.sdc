# ------------------------------------------------------------------------------
# constraint.sdc   timing constraints of sokbias_seq
# ------------------------------------------------------------------------------

set tclk_period 1000
set io_delay    200

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

create_clock -name tclk -period $tclk_period [get_ports TCLK]

# Each DIR line clocks its own capture flop. A direction pulse is 100 ns
# wide and comes at most once per TCLK cycle, so it is timed as a clock of
# the TCLK period with a 100 ns high phase.
set dir_groups {}
for {set k 0} {$k < 16} {incr k} {
    create_clock -name dir$k -period $tclk_period -waveform {0 100} [get_ports "DIR[$k]"]
    lappend dir_groups -group [get_clocks dir$k]
}

# The pixels fire with no relation to TCLK or to each other. The clear of
# the capture flops and the read of their outputs are ordered by the
# sequence, which waits whole TCLK cycles on either side.
set_clock_groups -asynchronous -group [get_clocks tclk] {*}$dir_groups

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The tester drives RST_N from TCLK as it does TEST_EN. Its release is
# therefore timed by recovery and removal checks against tclk instead of
# being cut, although the registers would also tolerate a release at any
# phase while TEST_EN is low.
set_input_delay  -clock tclk -max $io_delay [get_ports {TEST_EN RST_N}]
set_input_delay  -clock tclk -min 0         [get_ports {TEST_EN RST_N}]
set_output_delay -clock tclk -max $io_delay [all_outputs]
set_output_delay -clock tclk -min 0         [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
