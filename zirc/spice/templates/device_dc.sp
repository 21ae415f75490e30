* zirc dc sweep of {device}, one finger, l={length}
{header}
.param wf=1u vsb=0
VS s 0 0
VG {gate} 0
VD {drain} 0
VB {bulk} {{vsb}}
XM d g s b {device} w={{wf}} l={length} ng=1
.end
