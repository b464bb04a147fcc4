# LOAD
read_db $::env(FINAL_ODB)
read_liberty $::env(TYPICAL_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)

# ACTIVITY
# The thermometer bits switch as the near-Nyquist sine of the sine bench makes them, in
# transitions per clock period. The reset is held released.
source $::env(ACTIVITY_TCL)
set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1

# POWER
report_power -digits 6
