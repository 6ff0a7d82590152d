ug_hdr_x4 header: on resistance from VDD to VDDV, and off leakage into a grounded VDDV

VVDD vdd 0 {vdd}

* on, VDDV held 10 mV below VDD
VSLEEPON sleep_on 0 0
VDROP vdd drop 10m
VMEASON vddv_on drop 0
XON sleep_on sleepout_on vdd vddv_on 0 ug_hdr_x4

* off, VDDV held at 0 V
* nothing else joins vddv_off, and VMEASOFF carries the channel, junction and gate leakage into VDDV
VSLEEPOFF sleep_off 0 {vdd}
VMEASOFF vddv_off 0 0
XOFF sleep_off sleepout_off vdd vddv_off 0 ug_hdr_x4

.control
op
let ron_ohm = (v(vdd) - v(vddv_on))/i(vmeason)
let ioff_na = 1e9*i(vmeasoff)
echo "ron_ohm = $&ron_ohm"
echo "ioff_na = $&ioff_na"
.endc
.end
