* zirc stage {index} of {cell}, input {pin}, net {net_in} to net {net_out}
{header}
{probe}
.param t0=10p tau=20p
VDD vdd 0 {{vdd}}
VSS vss 0 0
{sources}
XDUT {ports} {nodes} zirc_probe
{extra}
.end
