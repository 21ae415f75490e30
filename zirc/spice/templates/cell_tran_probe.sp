* zirc transient of {cell} with its internal nets brought out, input {pin} {edge}
{header}
{probe}
.param slew=20p load=1f t0=20p
VDD vdd 0 {{vdd}}
VSS vss 0 0
VIN in 0 pwl(0 {start} {{t0}} {start} {{t0+slew/0.6}} {end})
{sides}
XDUT {ports} {nodes} zirc_probe
CLOAD out 0 {{load}}
.end
