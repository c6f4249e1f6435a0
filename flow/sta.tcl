# Worst setup and hold slack of the routed logic at one Liberty corner, with parasitics
# extracted from the routing. Run by flow/run.py: openroad -no_init -exit sta.tcl, with
# TEMTRIM_ODB, TEMTRIM_SDC, TEMTRIM_LIBS and TEMTRIM_RCX set.
read_db $::env(TEMTRIM_ODB)
foreach lib $::env(TEMTRIM_LIBS) {
    read_liberty $lib
}
read_sdc $::env(TEMTRIM_SDC)
source $::env(PLATFORM_DIR)/setRC.tcl
extract_parasitics -ext_model_file $::env(TEMTRIM_RCX)
# prints 'worst slack max N' and 'worst slack min N', in ns
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
