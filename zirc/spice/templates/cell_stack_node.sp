* zirc stack node charge of {cell}, input {pin} held, net {net} driven from {v0} V to {v1} V
{header}
{probe}
.param t0=10p tau=20p
VDD vdd 0 {{vdd}}
VSS vss 0 0
VIN in 0 {vin}
VOUT out 0 {vout}
VNODE n_{net} 0 pwl(0 {v0} {{t0}} {v0} {{t0+tau}} {v1})
VFAR far {far} 0
{holds}
{sides}
XDUT {ports} {nodes} far zirc_probe
{extra}
.end
