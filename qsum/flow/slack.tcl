# qsum worst slack of the routed design at one corner
# Each corner is loaded alone, so that no clock latency mixes the two.
read_liberty $::env(QSUM_LIBERTY)
read_db $::env(QSUM_RESULTS)/6_final.odb
read_sdc $::env(QSUM_RESULTS)/6_final.sdc
read_spef $::env(QSUM_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# setup, then hold
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
