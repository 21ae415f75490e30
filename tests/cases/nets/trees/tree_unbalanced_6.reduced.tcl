# OpenSTA 3.1 keeps the pi and Elmore delays of an *R_NET under the rising edge of max analysis
# alone. Source this file after read_spef to give the falling edge and min analysis the same
# values. The rising edge of max analysis is left as the SPEF sets it, so a fault in the SPEF
# still shows there. Values are in F, ohm and s, the units of the sta::*_cmd procs.

# TREE_UNBALANCED_6
set driver [get_pins drv/Y]
foreach {edge analysis} {fall max rise min fall min} {
    sta::set_pi_model_cmd $driver $edge $analysis 1.31116396098e-14 106.161633237 1.4149166039e-13
    sta::set_elmore_cmd $driver [get_pins s1/B] $edge $analysis 1.69574680072e-11
    sta::set_elmore_cmd $driver [get_pins s2/A1] $edge $analysis 9.72240833685e-12
    sta::set_elmore_cmd $driver [get_pins s3/A0] $edge $analysis 1.41277606276e-11
    sta::set_elmore_cmd $driver [get_pins s4/B] $edge $analysis 1.55278958491e-11
    sta::set_elmore_cmd $driver [get_pins s5/B1] $edge $analysis 7.16126006319e-12
    sta::set_elmore_cmd $driver [get_pins s6/A] $edge $analysis 1.98289621365e-11
}
