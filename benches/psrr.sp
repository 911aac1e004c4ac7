psrr bench of the stepped-sine generator
* ----------------------------------------------------------------------
* psrr.sp  Supply-to-output transadmittance in both stopped states
* ----------------------------------------------------------------------

* ---------------------------------------------------------------- circuit
* Both supplies carry the AC source; the mid-supply source of the load is
* quiet. The clock stays low. Reset holds the all-off word, and with
* hold = 1 it is released and the all-on word is set by nodesets.

.param hold = 0

XDUT VDD VDDD 0 IREF CLK RST_N OUT stepsine

VDD   VDD   0 DC {vdd} AC 1
VDDD  VDDD  0 DC {vdd} AC 1
VREF  BIAS  0 {vdd}
IREF  BIAS  IREF 2u
VMID  MID   0 {vdd / 2}
RL    OUT   MID 10k
VRST  RST_N 0 {hold * vdd}
VCLK  CLK   0 0

* ---------------------------------------------------------------- stopped word
* Every latch node of every stage starts at its level in the word, because
* with the stage outputs alone the operating point of the all-on word fell
* into other words at ff and on samples. With the clock low each master
* follows its input: QB16 for stage 1, and the stage before it for the
* others (the correction gate gives Q6 to stage 7 in both words).

.nodeset v(xdut.q1)={hold * vdd}  v(xdut.q2)={hold * vdd}  v(xdut.q3)={hold * vdd}  v(xdut.q4)={hold * vdd}
.nodeset v(xdut.q5)={hold * vdd}  v(xdut.q6)={hold * vdd}  v(xdut.q7)={hold * vdd}  v(xdut.q8)={hold * vdd}
.nodeset v(xdut.q9)={hold * vdd}  v(xdut.q10)={hold * vdd} v(xdut.q11)={hold * vdd} v(xdut.q12)={hold * vdd}
.nodeset v(xdut.q13)={hold * vdd} v(xdut.q14)={hold * vdd} v(xdut.q15)={hold * vdd} v(xdut.q16)={hold * vdd}
.nodeset v(xdut.xsequencer.qb1)={(1 - hold) * vdd} v(xdut.xsequencer.xff1.slave)={(1 - hold) * vdd} v(xdut.xsequencer.xff1.master)={(1 - hold) * vdd} v(xdut.xsequencer.xff1.master_b)={hold * vdd} v(xdut.xsequencer.xff1.master_fb)={(1 - hold) * vdd}
.nodeset v(xdut.xsequencer.qb2)={(1 - hold) * vdd} v(xdut.xsequencer.xff2.slave)={(1 - hold) * vdd} v(xdut.xsequencer.xff2.master)={hold * vdd} v(xdut.xsequencer.xff2.master_b)={(1 - hold) * vdd} v(xdut.xsequencer.xff2.master_fb)={hold * vdd}
.nodeset v(xdut.xsequencer.qb3)={(1 - hold) * vdd} v(xdut.xsequencer.xff3.slave)={(1 - hold) * vdd} v(xdut.xsequencer.xff3.master)={hold * vdd} v(xdut.xsequencer.xff3.master_b)={(1 - hold) * vdd} v(xdut.xsequencer.xff3.master_fb)={hold * vdd}
.nodeset v(xdut.xsequencer.qb4)={(1 - hold) * vdd} v(xdut.xsequencer.xff4.slave)={(1 - hold) * vdd} v(xdut.xsequencer.xff4.master)={hold * vdd} v(xdut.xsequencer.xff4.master_b)={(1 - hold) * vdd} v(xdut.xsequencer.xff4.master_fb)={hold * vdd}
.nodeset v(xdut.xsequencer.qb5)={(1 - hold) * vdd} v(xdut.xsequencer.xff5.slave)={(1 - hold) * vdd} v(xdut.xsequencer.xff5.master)={hold * vdd} v(xdut.xsequencer.xff5.master_b)={(1 - hold) * vdd} v(xdut.xsequencer.xff5.master_fb)={hold * vdd}
.nodeset v(xdut.xsequencer.qb6)={(1 - hold) * vdd} v(xdut.xsequencer.xff6.slave)={(1 - hold) * vdd} v(xdut.xsequencer.xff6.master)={hold * vdd} v(xdut.xsequencer.xff6.master_b)={(1 - hold) * vdd} v(xdut.xsequencer.xff6.master_fb)={hold * vdd}
.nodeset v(xdut.xsequencer.qb7)={(1 - hold) * vdd} v(xdut.xsequencer.xff7.slave)={(1 - hold) * vdd} v(xdut.xsequencer.xff7.master)={hold * vdd} v(xdut.xsequencer.xff7.master_b)={(1 - hold) * vdd} v(xdut.xsequencer.xff7.master_fb)={hold * vdd}
.nodeset v(xdut.xsequencer.qb8)={(1 - hold) * vdd} v(xdut.xsequencer.xff8.slave)={(1 - hold) * vdd} v(xdut.xsequencer.xff8.master)={hold * vdd} v(xdut.xsequencer.xff8.master_b)={(1 - hold) * vdd} v(xdut.xsequencer.xff8.master_fb)={hold * vdd}
.nodeset v(xdut.xsequencer.qb9)={(1 - hold) * vdd} v(xdut.xsequencer.xff9.slave)={(1 - hold) * vdd} v(xdut.xsequencer.xff9.master)={hold * vdd} v(xdut.xsequencer.xff9.master_b)={(1 - hold) * vdd} v(xdut.xsequencer.xff9.master_fb)={hold * vdd}
.nodeset v(xdut.xsequencer.qb10)={(1 - hold) * vdd} v(xdut.xsequencer.xff10.slave)={(1 - hold) * vdd} v(xdut.xsequencer.xff10.master)={hold * vdd} v(xdut.xsequencer.xff10.master_b)={(1 - hold) * vdd} v(xdut.xsequencer.xff10.master_fb)={hold * vdd}
.nodeset v(xdut.xsequencer.qb11)={(1 - hold) * vdd} v(xdut.xsequencer.xff11.slave)={(1 - hold) * vdd} v(xdut.xsequencer.xff11.master)={hold * vdd} v(xdut.xsequencer.xff11.master_b)={(1 - hold) * vdd} v(xdut.xsequencer.xff11.master_fb)={hold * vdd}
.nodeset v(xdut.xsequencer.qb12)={(1 - hold) * vdd} v(xdut.xsequencer.xff12.slave)={(1 - hold) * vdd} v(xdut.xsequencer.xff12.master)={hold * vdd} v(xdut.xsequencer.xff12.master_b)={(1 - hold) * vdd} v(xdut.xsequencer.xff12.master_fb)={hold * vdd}
.nodeset v(xdut.xsequencer.qb13)={(1 - hold) * vdd} v(xdut.xsequencer.xff13.slave)={(1 - hold) * vdd} v(xdut.xsequencer.xff13.master)={hold * vdd} v(xdut.xsequencer.xff13.master_b)={(1 - hold) * vdd} v(xdut.xsequencer.xff13.master_fb)={hold * vdd}
.nodeset v(xdut.xsequencer.qb14)={(1 - hold) * vdd} v(xdut.xsequencer.xff14.slave)={(1 - hold) * vdd} v(xdut.xsequencer.xff14.master)={hold * vdd} v(xdut.xsequencer.xff14.master_b)={(1 - hold) * vdd} v(xdut.xsequencer.xff14.master_fb)={hold * vdd}
.nodeset v(xdut.xsequencer.qb15)={(1 - hold) * vdd} v(xdut.xsequencer.xff15.slave)={(1 - hold) * vdd} v(xdut.xsequencer.xff15.master)={hold * vdd} v(xdut.xsequencer.xff15.master_b)={(1 - hold) * vdd} v(xdut.xsequencer.xff15.master_fb)={hold * vdd}
.nodeset v(xdut.xsequencer.qb16)={(1 - hold) * vdd} v(xdut.xsequencer.xff16.slave)={(1 - hold) * vdd} v(xdut.xsequencer.xff16.master)={hold * vdd} v(xdut.xsequencer.xff16.master_b)={(1 - hold) * vdd} v(xdut.xsequencer.xff16.master_fb)={hold * vdd}

* ---------------------------------------------------------------- start
* Each state's operating point starts near that state. Without a start
* the all-off point at tt and on samples 1 and 2 failed gmin stepping and
* took source stepping (doc/ci_budget.rst, section 3). The gate line sits
* about 0.44 V under VDD. A branch source net sits 10 mV under VDD behind
* its on switch and floats about 60 mV over the gate line when its switch
* is off.

.param source_start = {vdd - 0.38 + 0.37 * hold}
.nodeset v(xdut.xcore.g)={vdd - 0.44}
.nodeset v(xdut.xcore.s1)={source_start} v(xdut.xcore.s2)={source_start} v(xdut.xcore.s3)={source_start} v(xdut.xcore.s4)={source_start}
.nodeset v(xdut.xcore.s5)={source_start} v(xdut.xcore.s6)={source_start} v(xdut.xcore.s7)={source_start} v(xdut.xcore.s8)={source_start}
.nodeset v(xdut.xcore.s9)={source_start} v(xdut.xcore.s10)={source_start} v(xdut.xcore.s11)={source_start} v(xdut.xcore.s12)={source_start}
.nodeset v(xdut.xcore.s13)={source_start} v(xdut.xcore.s14)={source_start} v(xdut.xcore.s15)={source_start} v(xdut.xcore.s16)={source_start}

* ---------------------------------------------------------------- run
* One AC point at the ripple frequency in each state. keepopinfo keeps the
* operating point of each AC analysis as its own plot (op1, op2), from
* which the stage outputs are printed to show the stopped word.

.options keepopinfo

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

ac lin 1 100k 100k
let gy = mag((v(out) - v(mid)) / 10k)
wrdata psrr_off.data gy
setplot op1
print v(vdd) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(xdut.q5) v(xdut.q6) v(xdut.q7) v(xdut.q8) v(xdut.q9) v(xdut.q10) v(xdut.q11) v(xdut.q12) v(xdut.q13) v(xdut.q14) v(xdut.q15) v(xdut.q16) > psrr_off_op.data

alterparam hold = 1
reset
ac lin 1 100k 100k
let gy = mag((v(out) - v(mid)) / 10k)
wrdata psrr_on.data gy
setplot op2
print v(vdd) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(xdut.q5) v(xdut.q6) v(xdut.q7) v(xdut.q8) v(xdut.q9) v(xdut.q10) v(xdut.q11) v(xdut.q12) v(xdut.q13) v(xdut.q14) v(xdut.q15) v(xdut.q16) > psrr_on_op.data
.endc

.end
