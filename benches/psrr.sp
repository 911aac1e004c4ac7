* psrr.sp  Supply-to-output transadmittance with the clock stopped

* ---------------------------------------------------------------- circuit
* A 10 mV, 100 kHz ripple rides on both supplies; the mid-supply source of
* the load is quiet. The clock stays low. Reset holds the all-off word, and
* with hold = 1 it is released and the all-on word is set by .ic.

.param hold   = 0
.param ripple = 10m

XDUT VDD VDDD 0 IREF CLK RST_N OUT stepsine

VDD   VDD   0 SIN({vdd} {ripple} 100k)
VDDD  VDDD  0 SIN({vdd} {ripple} 100k)
VREF  BIAS  0 {vdd}
IREF  BIAS  IREF 2u
VMID  MID   0 {vdd / 2}
RL    OUT   MID 10k
VRST  RST_N 0 {hold * vdd}
VCLK  CLK   0 0

.ic v(xdut.q1)={hold * vdd}  v(xdut.q2)={hold * vdd}  v(xdut.q3)={hold * vdd}  v(xdut.q4)={hold * vdd}
.ic v(xdut.q5)={hold * vdd}  v(xdut.q6)={hold * vdd}  v(xdut.q7)={hold * vdd}  v(xdut.q8)={hold * vdd}
.ic v(xdut.q9)={hold * vdd}  v(xdut.q10)={hold * vdd} v(xdut.q11)={hold * vdd} v(xdut.q12)={hold * vdd}
.ic v(xdut.q13)={hold * vdd} v(xdut.q14)={hold * vdd} v(xdut.q15)={hold * vdd} v(xdut.q16)={hold * vdd}

* ---------------------------------------------------------------- run
* Two periods of the ripple in each state; the figure is taken from the
* second.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

tran 50n 20u
let load = (v(out) - v(mid)) / 10k
wrdata psrr_off.data load v(vdd) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(xdut.q5) v(xdut.q6) v(xdut.q7) v(xdut.q8) v(xdut.q9) v(xdut.q10) v(xdut.q11) v(xdut.q12) v(xdut.q13) v(xdut.q14) v(xdut.q15) v(xdut.q16)

alterparam hold = 1
reset
tran 50n 20u
let load = (v(out) - v(mid)) / 10k
wrdata psrr_on.data load v(vdd) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(xdut.q5) v(xdut.q6) v(xdut.q7) v(xdut.q8) v(xdut.q9) v(xdut.q10) v(xdut.q11) v(xdut.q12) v(xdut.q13) v(xdut.q14) v(xdut.q15) v(xdut.q16)
.endc
.end
