# OpenSTA 3.1 keeps the pi and Elmore delays of an *R_NET under the rising edge of max analysis
# alone. Source this file after read_spef to give the falling edge and min analysis the same
# values. The rising edge of max analysis is left as the SPEF sets it, so a fault in the SPEF
# still shows there. Values are in F, ohm and s, the units of the sta::*_cmd procs.

# TREE_UNBALANCED_2
set driver [get_pins drv/Y]
foreach {edge analysis} {fall max rise min fall min} {
    sta::set_pi_model_cmd $driver $edge $analysis 7.8317000871e-15 109.162683599 6.41791619129e-14
    sta::set_elmore_cmd $driver [get_pins s1/C] $edge $analysis 6.49007753656e-12
    sta::set_elmore_cmd $driver [get_pins s2/A] $edge $analysis 8.93357121845e-12
}
