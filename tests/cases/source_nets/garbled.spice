* hand-written extraction with a broken capacitor line, for tests/test_array.py
.subckt stepsine_array S1 S2 G GC OUT VDD VSS
Cw0 S1 VSS two
.ends
