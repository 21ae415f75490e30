* zirc input injection of {cell}, input {pin} {edge}, output and internal nets held
{header}
{probe}
.param t0=10p tau=20p
VDD vdd 0 {{vdd}}
VSS vss 0 0
VIN in 0 pwl(0 {start} {{t0}} {start} {{t0+tau}} {end})
VOUT out 0 {vout}
{holds}
{sides}
XDUT {ports} {nodes} zirc_probe
{extra}
.end
