* psrr.sp  Supply ripple of the record tests

XDUT VDD VDDD 0 IREF CLK RST_N OUT stepsine
VDD   VDD   0 SIN({vdd} 10m 100k)
VDDD  VDDD  0 SIN({vdd} 10m 100k)
IREF  VDD   IREF 2u
RL    OUT   0 10k
VRST  RST_N 0 0
VCLK  CLK   0 0

.control
set num_threads=1
tran 50n 20u
wrdata psrr_off.data v(out)
.endc
.end
