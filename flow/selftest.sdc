# ----------------------------------------------------------------------------
# selftest.sdc  clock and port budgets of the self-test
# ----------------------------------------------------------------------------
# The period comes from PERIOD_NS, set by flow/run.sh, so that a sweep can
# move it. It is the self-test's own clock, which the macro's cycle at ss
# must not exceed.
if {![info exists ::env(PERIOD_NS)]} {
  error "selftest.sdc: PERIOD_NS is not set"
}
set period $::env(PERIOD_NS)

# ----------------------------------------------------------------------------
# Budgets (ns)
# ----------------------------------------------------------------------------
# Q is valid by the macro's read access at ss plus a margin, so a faster
# macro only adds slack. Q holds until the next read's sense enable, and
# half of the access at ff is claimed.
set q_access_ss     2.54
set q_margin        0.5
set q_access_max    [expr {$q_access_ss + $q_margin}]
set q_change_min    0.5

# The macro's input flip-flops are not characterised for setup and hold.
# They get 1 ns of setup ahead of the edge and 0.2 ns of hold after it.
set macro_setup     1.0
set macro_hold      0.2

# Ports to the rest of the chip get a fifth of the cycle on each side
set chip_budget     [expr {0.2 * $period}]

set macro_inputs [get_ports {CE WE A[*] B[*] D[*] TRIM[*]}]
set macro_output [get_ports {Q[*]}]
set chip_inputs  [get_ports {RST_N START}]
set chip_outputs [get_ports {DONE FAIL FUSE[*]}]

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.10 [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

# Derated in the flow as in the final timing, so that repair sees it
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drive and load
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Port delays
# ----------------------------------------------------------------------------
set_input_delay  -clock CLK -max $q_access_max    $macro_output
set_input_delay  -clock CLK -min $q_change_min    $macro_output
set_output_delay -clock CLK -max $macro_setup     $macro_inputs
set_output_delay -clock CLK -min [expr {-$macro_hold}] $macro_inputs

set_input_delay  -clock CLK -max $chip_budget     $chip_inputs
set_input_delay  -clock CLK -min 0.0              $chip_inputs
set_output_delay -clock CLK -max $chip_budget     $chip_outputs
set_output_delay -clock CLK -min 0.0              $chip_outputs
