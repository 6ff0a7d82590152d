ug_hdr_x4 and ug_hdr_x16 headers: wake-up of VDDV after SLEEP falls, and the SLEEP to SLEEPOUT delay of both edges

VVDD vdd 0 {vdd}
VSLEEP sleep 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 40n 0 40.1n {vdd})
XDUT4 sleep sleepout4 vdd vddv4 0 ug_hdr_x4
XDUT16 sleep sleepout16 vdd vddv16 0 ug_hdr_x16

* switched region of each header, four times the x4's load on the x16
* RLOAD4 draws about 10 uA at 3.3 V, the current that drops 10 mV across about 1 kOhm of header
CLOAD4 vddv4 0 1p
RLOAD4 vddv4 0 330k
CLOAD16 vddv16 0 4p
RLOAD16 vddv16 0 82.5k
CSLEEPOUT4 sleepout4 0 10f
CSLEEPOUT16 sleepout16 0 10f

.control
tran 5p 50n

* thresholds from the supply, because .param values are not seen here
let half = 0.5*v(vdd)[0]
let awake = 0.99*v(vdd)[0]

* a failed meas leaves its vector untouched. Each crossing starts at -1, which no real crossing
* gives, and a figure with a crossing still at -1 is printed as "failed" rather than as a number
let t_sleep_fall = -1
let t_sleep_rise = -1
meas tran t_sleep_fall when v(sleep)=half fall=1
meas tran t_sleep_rise when v(sleep)=half rise=1

let t_vddv_awake = -1
let t_sleepout_fall = -1
let t_sleepout_rise = -1
meas tran t_vddv_awake when v(vddv4)=awake rise=1 from=t_sleep_fall
meas tran t_sleepout_fall when v(sleepout4)=half fall=1 from=t_sleep_fall
meas tran t_sleepout_rise when v(sleepout4)=half rise=1 from=t_sleep_rise
if t_sleep_fall lt 0 or t_vddv_awake lt 0
  echo "wake_x4_ns = failed"
else
  let wake_x4_ns = 1e9*(t_vddv_awake - t_sleep_fall)
  echo "wake_x4_ns = $&wake_x4_ns"
end
if t_sleep_fall lt 0 or t_sleep_rise lt 0 or t_sleepout_fall lt 0 or t_sleepout_rise lt 0
  echo "sleepout_x4_ns = failed"
else
  let sleepout_x4_ns = 1e9*max(t_sleepout_fall - t_sleep_fall, t_sleepout_rise - t_sleep_rise)
  echo "sleepout_x4_ns = $&sleepout_x4_ns"
end

let t_vddv_awake = -1
let t_sleepout_fall = -1
let t_sleepout_rise = -1
meas tran t_vddv_awake when v(vddv16)=awake rise=1 from=t_sleep_fall
meas tran t_sleepout_fall when v(sleepout16)=half fall=1 from=t_sleep_fall
meas tran t_sleepout_rise when v(sleepout16)=half rise=1 from=t_sleep_rise
if t_sleep_fall lt 0 or t_vddv_awake lt 0
  echo "wake_x16_ns = failed"
else
  let wake_x16_ns = 1e9*(t_vddv_awake - t_sleep_fall)
  echo "wake_x16_ns = $&wake_x16_ns"
end
if t_sleep_fall lt 0 or t_sleep_rise lt 0 or t_sleepout_fall lt 0 or t_sleepout_rise lt 0
  echo "sleepout_x16_ns = failed"
else
  let sleepout_x16_ns = 1e9*max(t_sleepout_fall - t_sleep_fall, t_sleepout_rise - t_sleep_rise)
  echo "sleepout_x16_ns = $&sleepout_x16_ns"
end
.endc
.end
