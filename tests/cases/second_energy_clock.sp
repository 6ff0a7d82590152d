second simulation of the energy of Q rising on a CLK edge of $cell
.lib $models mos_$process
.temp $temp
.include $netlist

.param vdd=$vdd slew=$slew load=$load
.param quick={0.1/0.6} ramp={slew/0.6}

* supplies, and D high where the cell has a D pin
VDD vdd 0 {vdd}
VNW vnw 0 {vdd}
VD d 0 {vdd}

* reset released at 1 ns and stage 1 filled by a CLK pulse at 4 ns; the measured CLK edge starts at $edge ns
VRESET_B reset_b 0 pwl(0 0 1n 0 {1e-9*(1 + quick)} {vdd})
VCLK clk 0 pwl(0 0 4n 0 {1e-9*(4 + quick)} {vdd} 7n {vdd} {1e-9*(7 + quick)} 0
+ {1e-9*$edge} 0 {1e-9*($edge + ramp)} {vdd})

XDUT $nodes $cell
CQ q 0 {1e-12*load}

.tran 5p {1e-9*$stop} 0 10p
.control
set wr_singlescale
run
wrdata wave.txt v(clk) v(q) v(xdut.q1) i(vdd) i(vnw)
.endc
.end
