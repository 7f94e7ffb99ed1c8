# ftr_sar or ftr_bank_sar routed timing at one corner

foreach name {STA_LIBERTY STA_ODB STA_SDC STA_SPEF} {
  if {![info exists ::env($name)] || ![file exists $::env($name)]} {
    puts "sta: missing $name"
    exit 1
  }
}

# load the routed design
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

# derate early and late paths by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# list constraint gaps
check_setup -verbose

# report slack
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
