# ----------------------------------------------------------------------------
# final_report.tcl : corner slacks into the metrics, derate into the log
# ----------------------------------------------------------------------------

# The flow's own metrics hold only the worst over all corners.
foreach corner $::env(CORNERS) {
    utl::metric_float "timing__setup__ws__corner:$corner" [worst_slack -max -corner $corner]
    utl::metric_float "timing__hold__ws__corner:$corner"  [worst_slack -min -corner $corner]
}

# OpenSTA has no command that reports a derate. The session's constraints
# are written to a scratch SDC instead, and its set_timing_derate lines are
# echoed with their count for flow/seq_flow.py to check.
set channel [file tempfile scratch .sdc]
close $channel
write_sdc -no_timestamp $scratch
set channel [open $scratch]
set derates [lsearch -all -inline -regexp [split [read $channel] \n] {^set_timing_derate\M}]
close $channel
file delete $scratch

puts "wake_seq derates: [llength $derates]"
foreach line $derates {
    puts "wake_seq derate: $line"
}
