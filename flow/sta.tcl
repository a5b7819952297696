# STA_LIB is the corner's Liberty, the only one read; STA_CHECK is setup or hold
foreach var {STA_RESULTS STA_LIB STA_CHECK} {
  if { ![info exists ::env($var)] } { error "sta.tcl: $var is not set" }
}
# The final database with the flow's own extraction (OpenRCX)
set results $::env(STA_RESULTS)
read_liberty $::env(STA_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Derates on cell and net delays, data and clock paths alike
switch -- $::env(STA_CHECK) {
  setup {
    set_timing_derate -late -cell_delay 1.05
    set_timing_derate -late -net_delay 1.05
    set path_delay max
  }
  hold {
    set_timing_derate -early -cell_delay 0.95
    set_timing_derate -early -net_delay 0.95
    set path_delay min
  }
  default { error "sta.tcl: STA_CHECK must be setup or hold, not $::env(STA_CHECK)" }
}

# Every register and port must be timed: an unclocked flop or an unconstrained endpoint would
# leave a path out of the worst slack.
check_setup -verbose -unconstrained_endpoints -no_clock
report_checks -path_delay $path_delay -group_path_count 5 -fields {slew cap input_pins} -digits 4
report_worst_slack -$path_delay -digits 4
