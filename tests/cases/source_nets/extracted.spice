* hand-written extraction of a two-branch array, for tests/test_array.py
.subckt stepsine_array S1 S2 G GC OUT VDD VSS
X0 n1 G S1 VDD sg13_lv_pmos w=0.3u l=1.05u
Cw0 S1 S2 1.5e-15
Cw1 S1 VSS 2e-15
Cw2 G S2 0.25e-15
Cw3 G OUT 9e-15
.ends
