sleep back-power of ug_sync2rbp_1 in the switched region with its inputs held high

* trapezoidal integration rings on the nA probe currents once the region has settled
.options method=gear

* supplies and the sleep header
VVDD vdd 0 {vdd}
VSLEEP sleep 0 pwl(0 0 50n 0 51n {vdd})
XHEADER vddv sleep vdd vdd sg13_hv_pmos w=28.8u l=0.45u ng=8

* rest of the region
CREGION vddv 0 1p
RREGION vddv 0 1meg

* inputs from the permanent domain through current probes
VD d_source 0 {vdd}
VRESET reset_source 0 pwl(0 0 5n 0 6n {vdd})
VCLK clk_source 0 pwl(0 0 10n 0 11n {vdd} 20n {vdd} 21n 0 30n 0 31n {vdd} 40n {vdd} 41n 0)
VMD d_source d 0
VMRESET reset_source reset_b 0
VMCLK clk_source clk 0

XSYNC clk d reset_b q vddv vdd 0 ug_sync2rbp_1

.control
tran 5n 20u
meas tran vddv_end find v(vddv) at=20u
meas tran q_late find v(q) at=45n
meas tran vdd_level find v(vdd) at=45n
meas tran i_d find i(vmd) at=20u
meas tran i_clk find i(vmclk) at=20u
meas tran i_reset find i(vmreset) at=20u
let vddv_mv = vddv_end*1000
let input_pa = 1e12*max(abs(i_d), max(abs(i_clk), abs(i_reset)))
let captured = q_late gt 0.5*vdd_level
echo "vddv_mv = $&vddv_mv"
echo "input_pa = $&input_pa"
echo "captured = $&captured"
.endc
.end
