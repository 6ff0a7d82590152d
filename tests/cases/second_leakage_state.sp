second simulation: $cell brought into the state $when
.lib $models mos_$process
.temp $temp
.include $netlist

.param vdd=$vdd clock=$clock data=$data reset=$reset first=$first second=$second
.param quick={0.1/0.6}

* supplies
VDD vdd 0 {vdd}
VNW vnw 0 {vdd}

* D takes stage 2's value at 2 ns, clocked in at 4 ns, then stage 1's value at 8 ns, clocked in at 10 ns;
* every input is at its final level by 15 ns
VRESET_B reset_b 0 pwl(0 0 1n 0 {1e-9*(1 + quick)} {reset*vdd})
VD d 0 pwl(0 0 2n 0 {1e-9*(2 + quick)} {second*vdd} 8n {second*vdd} {1e-9*(8 + quick)} {first*vdd}
+ 14n {first*vdd} {1e-9*(14 + quick)} {data*vdd})
VCLK clk 0 pwl(0 0 4n 0 {1e-9*(4 + quick)} {vdd} 6n {vdd} {1e-9*(6 + quick)} 0
+ 10n 0 {1e-9*(10 + quick)} {vdd} 12n {vdd} {1e-9*(12 + quick)} {clock*vdd})

XDUT $nodes $cell
CQ q 0 2f

* only the last nanosecond is written, for its final point
.tran 10p 25n 24n 20p
.control
set filetype=ascii
run
write state.raw
.endc
.end
