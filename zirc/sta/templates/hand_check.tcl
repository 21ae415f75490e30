# READ
read_liberty {liberty}
read_verilog {verilog}
link_design {design}
read_spef {spef}

# FIGURES
set scene [sta::cmd_scene]
set net [get_nets {net}]
puts "zirc wire_capacitance [$net wire_capacitance $scene max]"
puts "zirc pin_capacitance [$net pin_capacitance $scene max]"
puts "zirc elmore [sta::find_elmore [get_pins {driver}] [get_pins {sink}] rise max]"
