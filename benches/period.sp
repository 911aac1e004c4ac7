* period.sp  One period of the stepped-sine generator from reset

.param period=10u step={period / 32} lead={2.5 * step}

XDUT VDD VDDD 0 IREF CLK RST_N OUT stepsine

VDD   VDD   0 {vdd}
VDDD  VDDD  0 {vdd}
IREF  VDD   IREF 2u
VMID  MID   0 {vdd / 2}
RL    OUT   MID 10k

* reset for the first 50 ns, then a clock edge in the middle of each step
VRST  RST_N 0 PWL(0 0 50n 0 50.1n {vdd})
VCLK  CLK   0 PULSE(0 {vdd} {step / 2} 100p 100p {step / 2 - 100p} {step})

.control
set num_threads=1
tran 15n 10.8u
let load = (v(out) - v(mid)) / 10k
wrdata $ROOT/build/period/load.data load
set hcopydevtype = svg
hardcopy $ROOT/build/period/load.svg load
.endc
.end
