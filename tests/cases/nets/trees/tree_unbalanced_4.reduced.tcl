# OpenSTA 3.1 keeps the pi and Elmore delays of an *R_NET under the rising edge of max analysis
# alone. Source this file after read_spef to give the falling edge and min analysis the same
# values. The rising edge of max analysis is left as the SPEF sets it, so a fault in the SPEF
# still shows there. Values are in F, ohm and s, the units of the sta::*_cmd procs.

# TREE_UNBALANCED_4
set driver [get_pins drv/Y]
foreach {edge analysis} {fall max rise min fall min} {
    sta::set_pi_model_cmd $driver $edge $analysis 1.35824182776e-14 223.651403814 1.09086665722e-13
    sta::set_elmore_cmd $driver [get_pins s1/A2] $edge $analysis 2.66189155334e-11
    sta::set_elmore_cmd $driver [get_pins s2/A1] $edge $analysis 2.72503491261e-11
    sta::set_elmore_cmd $driver [get_pins s3/C] $edge $analysis 2.66835989813e-11
    sta::set_elmore_cmd $driver [get_pins s4/A] $edge $analysis 2.67672187856e-11
}
