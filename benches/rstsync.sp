reset synchroniser: assertion with the clock stopped, release on the second rising edge

* RESET_B rises at 15 ns, before the rising CLK edges at 30 and 50 ns; it falls at 120 ns with CLK
* stopped low, rises at 140 ns before edges at 150 and 170 ns, and falls at 210 ns with CLK stopped high
VVDD vdd 0 {vdd}
VCLK clk 0 pwl(0 0 30n 0 31n {vdd} 40n {vdd} 41n 0 50n 0 51n {vdd} 60n {vdd} 61n 0 70n 0 71n {vdd} 80n {vdd} 81n 0 90n 0 91n {vdd} 100n {vdd} 101n 0 150n 0 151n {vdd} 160n {vdd} 161n 0 170n 0 171n {vdd} 180n {vdd} 181n 0 190n 0 191n {vdd})
VRESET reset_b 0 pwl(0 0 15n 0 16n {vdd} 120n {vdd} 121n 0 140n 0 141n {vdd} 210n {vdd} 211n 0)
XDUT clk reset_b q vdd vdd 0 ug_rstsync_1
CLOAD q 0 10f

.control
tran 20p 240n
meas tran q_rise when v(q)=0.5*{vdd} rise=1 from=16n to=100n
meas tran low_fall when v(reset_b)=0.5*{vdd} fall=1 from=100n
meas tran q_fall_low when v(q)=0.5*{vdd} fall=1 from=100n to=140n
meas tran high_fall when v(reset_b)=0.5*{vdd} fall=1 from=200n
meas tran q_fall_high when v(q)=0.5*{vdd} fall=1 from=200n
meas tran q_rise_again when v(q)=0.5*{vdd} rise=1 from=141n
let release_edge = floor((q_rise - 30.5n)/20n) + 1
let release_edge_again = floor((q_rise_again - 150.5n)/20n) + 1
let assert_ns = 1e9*max(q_fall_low - low_fall, q_fall_high - high_fall)
echo "release_edge = $&release_edge"
echo "release_edge = $&release_edge_again"
echo "assert_ns = $&assert_ns"
.endc
.end
