ug_hdr_x4 and ug_hdr_x16 headers: on resistance from VDD to VDDV, and off leakage into a grounded VDDV

VVDD vdd 0 {vdd}

* on, VDDV held 10 mV below VDD
VSLEEPON sleep_on 0 0
VDROP vdd drop 10m
VMEASON4 vddv_on4 drop 0
XON4 sleep_on sleepout_on4 vdd vddv_on4 0 ug_hdr_x4
VMEASON16 vddv_on16 drop 0
XON16 sleep_on sleepout_on16 vdd vddv_on16 0 ug_hdr_x16

* off, VDDV held at 0 V
* nothing else joins a vddv_off node, so each probe carries the channel, junction and gate leakage into VDDV
VSLEEPOFF sleep_off 0 {vdd}
VMEASOFF4 vddv_off4 0 0
XOFF4 sleep_off sleepout_off4 vdd vddv_off4 0 ug_hdr_x4
VMEASOFF16 vddv_off16 0 0
XOFF16 sleep_off sleepout_off16 vdd vddv_off16 0 ug_hdr_x16

.control
op
let ron_x4_ohm = (v(vdd) - v(vddv_on4))/i(vmeason4)
let ron_x16_ohm = (v(vdd) - v(vddv_on16))/i(vmeason16)
let ioff_x4_na = 1e9*i(vmeasoff4)
let ioff_x16_na = 1e9*i(vmeasoff16)
echo "ron_x4_ohm = $&ron_x4_ohm"
echo "ron_x16_ohm = $&ron_x16_ohm"
echo "ioff_x4_na = $&ioff_x4_na"
echo "ioff_x16_na = $&ioff_x16_na"
.endc
.end
