Second simulation of Q and Q_N on one rising CLK edge of $cell
.lib $models mos_$process
.temp $temp
.include $netlist

.param vdd=$vdd slew=$slew load=$load
.param quick={0.1/0.6} ramp={slew/0.6}

* supplies, D high and reset released at 1 ns, so the measured CLK edge at $edge ns takes Q up and Q_N down
VDD vdd 0 {vdd}
VNW vnw 0 {vdd}
VD d 0 {vdd}
VRESET_B reset_b 0 pwl(0 0 1n 0 {1e-9*(1 + quick)} {vdd})
VCLK clk 0 pwl(0 0 {1e-9*$edge} 0 {1e-9*($edge + ramp)} {vdd})

XDUT $nodes $cell
CQN q_n 0 {1e-12*load}

.tran 1p {1e-9*$stop} 0 $step
.control
set wr_singlescale
run
wrdata wave.txt v(clk) v(q) v(q_n)
.endc
.end
