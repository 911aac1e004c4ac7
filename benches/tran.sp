* ----------------------------------------------------------------------
* tran.sp  One period of the generator from the all-on word
* ----------------------------------------------------------------------

* ---------------------------------------------------------------- timing
* The clock's rising edges cross half supply at first + k * step. The
* window is one period from the third edge.

.param frequency = 100k
.param period    = {1 / frequency}
.param step      = {period / 32}
.param first     = {step / 2}
.param stop      = {first + 34.1 * step}

* ---------------------------------------------------------------- circuit

XDUT VDD VDDD 0 IREF CLK RST_N OUT stepsine

VDD   VDD   0 {vdd}
VDDD  VDDD  0 {vdd}
VREF  BIAS  0 {vdd}
IREF  BIAS  IREF 2u
VMID  MID   0 {vdd / 2}
RL    OUT   MID 10k
VRST  RST_N 0 {vdd}
* The clock has 100 ps edges. Its flat parts carry vertices 0.2 to 1.6 ns
* after each edge, which are breakpoints, so that the time steps stay at
* most 0.2 ns while the flip-flops switch (design review R17,
* doc/benches.rst section 4).
VCLK  CLK   0 PWL(0 0 100p {vdd} 250p {vdd} 450p {vdd} 650p {vdd} 850p {vdd} 1050p {vdd}
+ 1250p {vdd} 1450p {vdd} 1650p {vdd} {step / 2} {vdd} {step / 2 + 100p} 0 {step / 2 + 250p} 0
+ {step / 2 + 450p} 0 {step / 2 + 650p} 0 {step / 2 + 850p} 0 {step / 2 + 1050p} 0
+ {step / 2 + 1250p} 0 {step / 2 + 1450p} 0 {step / 2 + 1650p} 0 {step} 0) r=0 td={first - 50p}

* ---------------------------------------------------------------- all-on word
* Every stage holds a one at the operating point; .ic without uic
* releases them at the first time step.

.ic v(xdut.q1)={vdd}  v(xdut.q2)={vdd}  v(xdut.q3)={vdd}  v(xdut.q4)={vdd}
.ic v(xdut.q5)={vdd}  v(xdut.q6)={vdd}  v(xdut.q7)={vdd}  v(xdut.q8)={vdd}
.ic v(xdut.q9)={vdd}  v(xdut.q10)={vdd} v(xdut.q11)={vdd} v(xdut.q12)={vdd}
.ic v(xdut.q13)={vdd} v(xdut.q14)={vdd} v(xdut.q15)={vdd} v(xdut.q16)={vdd}

* ---------------------------------------------------------------- run
* KLU takes about 8 % off a run with the figures unchanged
* (doc/ci_budget.rst, section 3).
* nodes.data holds the source net of branch 8 and the bias nodes, whose
* figures mark the corner for the prediction check (doc/benches.rst).

.options klu
.tran 15n {stop}

.control
set num_threads=1
run
let load = (v(out) - v(mid)) / 10k
let supply_vdd = -i(vdd)
let supply_vddd = -i(vddd)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata tran.data load supply_vdd supply_vddd v(clk)
wrdata nodes.data v(vdd) v(xdut.xcore.s8) v(xdut.xcore.xbias.rs) v(xdut.xcore.g) v(iref)
set fourgridsize=8192
fourier 100k load > fourier.txt
.endc
.end
