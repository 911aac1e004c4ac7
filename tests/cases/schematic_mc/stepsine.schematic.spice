* stepsine
.subckt stepsine_unit S G GC D VDD
XM1 mid G S VDD sg13_lv_pmos w=0.3u l=1.05u ng=1 m=1
XM2 D GC mid VDD sg13_lv_pmos w=0.3u l=0.4u ng=1 m=1
.ends stepsine_unit

.subckt stepsine VDD VDDD VSS IREF CLK RST_N OUT
xu1 S1 G G OUT VDD stepsine_unit
xu2 S1 G G OUT VDD stepsine_unit
XMS S1 CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMR IREF IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=2 m=1
.ends stepsine
