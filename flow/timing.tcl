# ------------------------------------------------------------------------------
# timing.tcl  routed slack of bounce_logic at one corner
# ------------------------------------------------------------------------------
set results $::env(RESULTS)

read_liberty $::env(LIBERTY)
read_db      $results/6_final.odb
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef

# unclocked or unconstrained endpoints would hide a path
puts CHECK_SETUP_BEGIN
check_setup -verbose
puts CHECK_SETUP_END

report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
