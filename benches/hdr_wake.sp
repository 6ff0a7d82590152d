ug_hdr_x4 header: wake-up of VDDV after SLEEP falls, and the SLEEP to SLEEPOUT delay of both edges

VVDD vdd 0 {vdd}
VSLEEP sleep 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 20n 0 20.1n {vdd})
XDUT sleep sleepout vdd vddv 0 ug_hdr_x4

* switched region
* RLOAD draws about 10 uA at 3.3 V, the current that drops 10 mV across about 1 kOhm of header
CLOAD vddv 0 1p
RLOAD vddv 0 330k
CSLEEPOUT sleepout 0 10f

.control
tran 5p 30n

* thresholds from the supply, because .param values are not seen here
let half = 0.5*v(vdd)[0]
let awake = 0.9*v(vdd)[0]

* a failed meas leaves its vector untouched. Each crossing starts at -1, which no real crossing
* gives, and a figure with a crossing still at -1 is printed as "failed" rather than as a number
let t_sleep_fall = -1
let t_sleep_rise = -1
let t_vddv_awake = -1
let t_sleepout_fall = -1
let t_sleepout_rise = -1
meas tran t_sleep_fall when v(sleep)=half fall=1
meas tran t_sleep_rise when v(sleep)=half rise=1
meas tran t_vddv_awake when v(vddv)=awake rise=1 from=t_sleep_fall
meas tran t_sleepout_fall when v(sleepout)=half fall=1 from=t_sleep_fall
meas tran t_sleepout_rise when v(sleepout)=half rise=1 from=t_sleep_rise

if t_sleep_fall lt 0 or t_vddv_awake lt 0
  echo "wake_ns = failed"
else
  let wake_ns = 1e9*(t_vddv_awake - t_sleep_fall)
  echo "wake_ns = $&wake_ns"
end
if t_sleep_fall lt 0 or t_sleep_rise lt 0 or t_sleepout_fall lt 0 or t_sleepout_rise lt 0
  echo "sleepout_ns = failed"
else
  let sleepout_ns = 1e9*max(t_sleepout_fall - t_sleep_fall, t_sleepout_rise - t_sleep_rise)
  echo "sleepout_ns = $&sleepout_ns"
end
.endc
.end
