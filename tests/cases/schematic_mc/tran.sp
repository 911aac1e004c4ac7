* tran.sp  Clocked run of the record tests

XDUT VDD VDDD 0 IREF CLK RST_N OUT stepsine
VDD   VDD   0 {vdd}
VDDD  VDDD  0 {vdd}
IREF  VDD   IREF 2u
RL    OUT   0 10k
VRST  RST_N 0 {vdd}
VCLK  CLK   0 PULSE(0 {vdd} 156.25n 100p 100p
+ 156.15n 312.5n)

.control
set num_threads=1
tran 1n 10u
wrdata tran.data v(out)
.endc
.end
