* ----------------------------------------------------------------------
* period.sp  One period of the generator from reset
* ----------------------------------------------------------------------

.param period=10u step={period / 32} lead={2.5 * step}

XDUT VDD VDDD 0 IREF CLK RST_N OUT stepsine

VDD   VDD   0 {vdd}
VDDD  VDDD  0 {vdd}
IREF  VDD   IREF 2u
VMID  MID   0 {vdd / 2}
RL    OUT   MID 10k

* reset for the first 50 ns, then a clock edge in the middle of each step
VRST  RST_N 0 PWL(0 0 50n 0 50.1n {vdd})
* The clock has 100 ps edges. Its flat parts carry vertices 0.2 to 1.6 ns
* after each edge, which are breakpoints, so that the time steps stay at
* most 0.2 ns while the flip-flops switch (design review R17,
* doc/benches.rst section 4).
VCLK  CLK   0 PWL(0 0 100p {vdd} 250p {vdd} 450p {vdd} 650p {vdd} 850p {vdd} 1050p {vdd}
+ 1250p {vdd} 1450p {vdd} 1650p {vdd} {step / 2} {vdd} {step / 2 + 100p} 0 {step / 2 + 250p} 0
+ {step / 2 + 450p} 0 {step / 2 + 650p} 0 {step / 2 + 850p} 0 {step / 2 + 1050p} 0
+ {step / 2 + 1250p} 0 {step / 2 + 1450p} 0 {step / 2 + 1650p} 0 {step} 0) r=0 td={step / 2 - 50p}

.control
set num_threads=1
tran 15n 10.8u
let load = (v(out) - v(mid)) / 10k
wrdata $ROOT/build/period/load.data load
set hcopydevtype = svg
hardcopy $ROOT/build/period/load.svg load
.endc
.end
