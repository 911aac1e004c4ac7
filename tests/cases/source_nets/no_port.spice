* hand-written extraction whose subcircuit lacks S2, for tests/test_array.py
.subckt stepsine_array S1 G GC OUT VDD VSS
Cw0 S1 VSS 2e-15
.ends
