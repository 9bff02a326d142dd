# the engine's leakage at tt; env ODB LIB SPEF SDC
read_db $env(ODB)
read_liberty $env(LIB)
read_spef $env(SPEF)
read_sdc $env(SDC)
set_propagated_clock [all_clocks]
report_power -digits 6
