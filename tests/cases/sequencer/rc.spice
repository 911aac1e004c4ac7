* one stage of a sequencer as Magic extracts it with wire resistance
.subckt stepsine_sequencer CLK RST_N Q1 VDDD VSS
X0 xff1_master__a_1t0 ck__a_2t0 d1__a_3t0 VDDD__label1xt0 sg13_lv_pmos ad=0.4p pd=2u as=0.4p ps=2u w=1u l=0.13u
X1 xff1_master__a_1t1 ck__a_2t1 VSS__label2xt0 VSS__label2xt1 sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=0.5u l=0.13u
Rw0 ck__a_2t0 ck__a_2n0 12.5
Rw1 ck__a_2n0 ck__a_2t1 30.0
Rw2 VSS__label2xt0 VSS__label2xt1 1e14
Rw3 VSS VSS__label2xt0 0.01
Rw4 xff1_master__a_1t0 xff1_master__a_1t1 5.0
Cw0 ck__a_2n0 VSS__label2xt1 1e-15
Cw1 VSS__label2xt0 VSS__label2xt1 2e-16
Cw2 xff1_master__a_1t0 ck__a_2t1 3e-17
.ends
