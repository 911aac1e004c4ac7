psrr ripple transient of the stepped-sine generator
* ----------------------------------------------------------------------
* psrr_ripple.sp  Supply ripple in the all-on state, a transient
* ----------------------------------------------------------------------

* ---------------------------------------------------------------- circuit
* The transient form that the AC bench replaced: a 10 mV, 100 kHz ripple
* rides on both supplies, with the mid-supply source of the load quiet.
* Reset is released and the all-on word is set by .ic.

.param hold   = 1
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

* ---------------------------------------------------------------- start
* Each state's operating point starts near that state. Without a start
* the all-off point at tt and on samples 1 and 2 failed gmin stepping and
* took source stepping, 40 % of the run (doc/ci_budget.rst, section 3).
* The gate line sits about 0.44 V under VDD. A branch source net sits
* 10 mV under VDD behind its on switch and floats about 60 mV over the
* gate line when its switch is off.

.param source_start = {vdd - 0.38 + 0.37 * hold}
.nodeset v(xdut.xcore.g)={vdd - 0.44}
.nodeset v(xdut.xcore.s1)={source_start} v(xdut.xcore.s2)={source_start} v(xdut.xcore.s3)={source_start} v(xdut.xcore.s4)={source_start}
.nodeset v(xdut.xcore.s5)={source_start} v(xdut.xcore.s6)={source_start} v(xdut.xcore.s7)={source_start} v(xdut.xcore.s8)={source_start}
.nodeset v(xdut.xcore.s9)={source_start} v(xdut.xcore.s10)={source_start} v(xdut.xcore.s11)={source_start} v(xdut.xcore.s12)={source_start}
.nodeset v(xdut.xcore.s13)={source_start} v(xdut.xcore.s14)={source_start} v(xdut.xcore.s15)={source_start} v(xdut.xcore.s16)={source_start}

* ---------------------------------------------------------------- run
* Two periods of the ripple; the figure is taken from the second.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 50n 20u
let load = (v(out) - v(mid)) / 10k
wrdata ripple.data load v(vdd) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(xdut.q5) v(xdut.q6) v(xdut.q7) v(xdut.q8) v(xdut.q9) v(xdut.q10) v(xdut.q11) v(xdut.q12) v(xdut.q13) v(xdut.q14) v(xdut.q15) v(xdut.q16)
.endc
.end
