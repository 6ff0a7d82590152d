second simulation of the leakage of $cell in the state $when
.lib $models mos_$process
.temp $temp
.include $netlist

.param vdd=$vdd clock=$clock data=$data reset=$reset

* supplies and inputs at their levels
VDD vdd 0 {vdd}
VNW vnw 0 {vdd}
VRESET_B reset_b 0 {reset*vdd}
VD d 0 {data*vdd}
VCLK clk 0 {clock*vdd}

XDUT $nodes $cell
CQ q 0 2f

* the node voltages at the end of the transient that set the state
$nodesets

.control
op
print i(vdd) i(vnw) v(q) v(xdut.q1)
$probes
.endc
.end
