* zirc net reference of {net} driven by {driver}, input {pin} {edge}
{header}
.include {netlist}
.param slew=100p t0=20p
VDD vdd 0 {{vdd}}
VSS vss 0 0
VIN in 0 pwl(0 {start} {{t0}} {start} {{t0+slew/0.6}} {end})
{driver_line}
VNET pin root 0
{wire}
{sinks}
.end
