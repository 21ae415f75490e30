puts "zirc calculator {calculator}"

# READ
read_liberty {liberty}
read_verilog {verilog}
link_design {design}
read_spef {spef}
foreach script [split "{sources}" ,] {{
  source $script
}}

# UNITS AND INPUT EDGE
report_units
set_input_transition {slew} [get_ports {port}]
set_delay_calculator {calculator}

# DRIVER ARC AND SINK PATHS
report_dcalc -from [get_pins {driver_input}] -to [get_pins {driver}] -max -digits 6
foreach edge [split {edges} ,] {{
  foreach sink [split {sinks} ,] {{
    puts "zirc path $edge $sink"
    report_checks -unconstrained -${{edge}}_from [get_ports {port}] -through [get_pins $sink] \
      -format full_clock_expanded -fields {{slew input_pins}} -digits 6
  }}
}}
