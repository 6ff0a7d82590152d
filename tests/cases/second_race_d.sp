second simulation of one race of D against CLK on $cell
.lib $models mos_$process
.temp $temp
.include $netlist

* sign is -1 when D leads CLK by offset (setup) and +1 when it lags (hold)
.param vdd=$vdd offset=$offset sign=$sign clock_slew=$clock_slew pin_slew=$pin_slew
.param stored=$stored before=$before after=$after
.param quick={0.05/0.6} clock_ramp={clock_slew/0.6} pin_ramp={pin_slew/0.6}
.param clock_time={$start + max(clock_ramp/2, pin_ramp/2 - sign*offset)}
.param pin_time={clock_time + sign*offset}
.param stop={max(clock_time + clock_ramp/2, pin_time + pin_ramp/2) + $settle}

* supplies
VDD vdd 0 {vdd}
VNW vnw 0 {vdd}

* reset released at 1 ns, stored value clocked in at 4 ns, D moved to its level before the race at 10 ns
VRESET_B reset_b 0 pwl(0 0 1n 0 {1e-9*(1 + quick)} {vdd})
VCLK clk 0 pwl(0 0 4n 0 {1e-9*(4 + quick)} {vdd} 7n {vdd} {1e-9*(7 + quick)} 0
+ {1e-9*(clock_time - clock_ramp/2)} 0 {1e-9*(clock_time + clock_ramp/2)} {vdd})
VD d 0 pwl(0 {stored*vdd} 10n {stored*vdd} {1e-9*(10 + quick)} {before*vdd}
+ {1e-9*(pin_time - pin_ramp/2)} {before*vdd} {1e-9*(pin_time + pin_ramp/2)} {after*vdd})

XDUT $nodes $cell
CQ q 0 2f

.tran 5p {1e-9*stop} 0 10p
.control
set wr_singlescale
run
wrdata wave.txt v(clk) v(d) v(reset_b) v(xdut.q1)
.endc
.end
