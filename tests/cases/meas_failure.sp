failed meas in ngspice: the vector keeps its old value, and a let that uses a new name defines nothing

V1 in 0 pwl(0 0 1n 1)
R1 in out 1k
C1 out 0 1p

.control
tran 10p 5n
let t_kept = -1
meas tran t_kept when v(out)=2 rise=1
meas tran t_new when v(out)=2 rise=1
let delay_ns = 1e9*t_new
echo "t_kept = $&t_kept"
echo "delay_ns = $&delay_ns"
.endc
.end
