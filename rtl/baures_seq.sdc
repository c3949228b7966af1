# ------------------------------------------------------------------------------
# baures_seq.sdc    sequencer timing constraints
# ------------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

set events [get_ports {BIAS_EN CMFB_EN RELEASE READY}]

# ------------------------------------------------------------------------------
# Clock, drive and loads
# ------------------------------------------------------------------------------

create_clock -name CLK -period 25.0 [get_ports CLK]

set_input_transition 1.0  [get_ports {CLK PD}]
set_load             0.20 [get_ports CLKG]
set_load             0.02 $events

# The kit's Liberty sets no fanout limit.
set_max_fanout 10 [current_design]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------

set outside [at_mean_arrival CLK]

set_input_delay  {*}$outside -max 5.0 [get_ports PD]
set_input_delay  {*}$outside -min 0.0 [get_ports PD]
set_output_delay {*}$outside -max 5.0 $events
set_output_delay {*}$outside -min 0.0 $events

# CLKG only clocks the boost pump, which takes no data from the sequencer, so
# the port has no output delay. It is the one unconstrained endpoint that
# check_setup lists.

# ------------------------------------------------------------------------------
# Exceptions
# ------------------------------------------------------------------------------

# PD is asynchronous to CLK. It clears every flop through its reset pin and
# closes the clock gate, and its release is taken up by the two-stage
# synchroniser, so a late or metastable first capture upsets only sync_first.
# Recovery and the gate's setup keep the input budget as their bound. Removal
# and the gate's hold mean nothing for an edge with no fixed phase, so they are
# not checked.
set_false_path -hold -from [get_ports PD]
