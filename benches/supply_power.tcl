# ------------------------------------------------------------------------------
# supply_power.tcl  power of the routed logic over one integration
# ------------------------------------------------------------------------------
set results $::env(RESULTS)

read_liberty $::env(LIBERTY)
read_db      $results/6_final.odb
read_spef    $results/6_final.spef

# SW is left to the dump, because a clock's activity would come from its
# period in the SDC (200 ns) and not from the bounces of the conversion.
create_clock -name CLK -period 50.0 [get_ports CLK]
set_propagated_clock [all_clocks]

read_vcd -scope supply_activity/dut $::env(VCD)
report_power -digits 6
