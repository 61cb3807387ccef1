set results build/flow/results/ihp-sg13g2/sequencer/base

read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
read_sdc flow/sequencer.sdc

# An unconstrained endpoint would hide its path from the slacks below.
if {![check_setup -verbose]} {
    puts "check_setup found unconstrained or unclocked paths"
    exit 1
}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
