# one corner a session, on the flow's own extraction
read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)
set_cmd_units -time ns

set report $::env(STA_REPORT)
report_checks -path_delay max -format full_clock_expanded -digits 4 > $report
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report
check_setup -verbose >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
