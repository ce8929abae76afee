# ----------------------------------------------------------------------------
# constraint.sdc : wake sequencer timing for the ihp-sg13g2 flow
# ----------------------------------------------------------------------------

# Port delays count from the mean clock arrival at the registers once the
# tree is built, as sign-off times them.
source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------- clock --

set clk_period 250.0
set io_budget  [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

# ------------------------------------------------------------------ derate --

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------- ports --

set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs

# en and boost each drive one level shifter (a 6 um x 1 um thick-oxide gate
# and a source), and ready leaves the macro. 50 fF covers either with its wire.
set_load 0.05 $outputs

# The clock and every pin come from outside the macro, so a fifth of the
# period is given to the drivers and wires beyond each port. en_req and rst_n
# are asynchronous clears. They are timed against clk all the same, so that
# their release stays bounded (recovery and removal), while the two-flop
# synchroniser takes care of the phase.
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside $io_budget $inputs
set_output_delay {*}$outside $io_budget $outputs
