# OpenSTA 3.1 keeps the pi and Elmore delays of an *R_NET under the rising edge of max analysis
# alone. Source this file after read_spef to give the falling edge and min analysis the same
# values. The rising edge of max analysis is left as the SPEF sets it, so a fault in the SPEF
# still shows there. Values are in F, ohm and s, the units of the sta::*_cmd procs.

# TREE_UNBALANCED_5
set driver [get_pins drv/Y]
foreach {edge analysis} {fall max rise min fall min} {
    sta::set_pi_model_cmd $driver $edge $analysis 1.2511651907e-14 116.166343069 1.37165808093e-13
    sta::set_elmore_cmd $driver [get_pins s1/A] $edge $analysis 1.97713318185e-11
    sta::set_elmore_cmd $driver [get_pins s2/A2] $edge $analysis 1.68068137315e-11
    sta::set_elmore_cmd $driver [get_pins s3/B] $edge $analysis 1.00759317966e-11
    sta::set_elmore_cmd $driver [get_pins s4/A] $edge $analysis 1.83984360635e-11
    sta::set_elmore_cmd $driver [get_pins s5/B1] $edge $analysis 1.09980753518e-11
}
