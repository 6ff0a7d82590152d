second simulation of one race of RESET_B against CLK on $cell
.lib $models mos_$process
.temp $temp
.include $netlist

* sign is -1 when RESET_B leads CLK by offset (recovery) and +1 when it lags (removal)
.param vdd=$vdd offset=$offset sign=$sign clock_slew=$clock_slew pin_slew=$pin_slew
.param clock_ramp={clock_slew/0.6} pin_ramp={pin_slew/0.6}
.param clock_time={$start + max(clock_ramp/2, pin_ramp/2 - sign*offset)}
.param pin_time={clock_time + sign*offset}
.param stop={max(clock_time + clock_ramp/2, pin_time + pin_ramp/2) + $settle}

* supplies, and D high where the cell has a D pin
VDD vdd 0 {vdd}
VNW vnw 0 {vdd}
VD d 0 {vdd}

* the cell is in reset from the start with CLK low
VRESET_B reset_b 0 pwl(0 0 {1e-9*(pin_time - pin_ramp/2)} 0 {1e-9*(pin_time + pin_ramp/2)} {vdd})
VCLK clk 0 pwl(0 0 {1e-9*(clock_time - clock_ramp/2)} 0 {1e-9*(clock_time + clock_ramp/2)} {vdd})

XDUT $nodes $cell
CQ q 0 2f

.tran 5p {1e-9*stop} 0 10p
.control
set wr_singlescale
run
wrdata wave.txt v(clk) v(d) v(reset_b) v(xdut.q1)
.endc
.end
