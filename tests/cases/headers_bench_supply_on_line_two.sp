ug_hdr_x4 and ug_hdr_x16 on resistance, with the supply on the line after the title
VVDD vdd 0 {vdd}
VSLEEPON sleep_on 0 0
VDROP vdd drop 10m
VMEASON4 vddv_on4 drop 0
XON4 sleep_on sleepout_on4 vdd vddv_on4 0 ug_hdr_x4
VMEASON16 vddv_on16 drop 0
XON16 sleep_on sleepout_on16 vdd vddv_on16 0 ug_hdr_x16
.control
op
let ron_x4_ohm = (v(vdd) - v(vddv_on4))/i(vmeason4)
let ron_x16_ohm = (v(vdd) - v(vddv_on16))/i(vmeason16)
echo "ron_x4_ohm = $&ron_x4_ohm"
echo "ron_x16_ohm = $&ron_x16_ohm"
.endc
.end
