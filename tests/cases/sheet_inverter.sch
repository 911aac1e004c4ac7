v {xschem version=3.4.8RC file_version=1.2 hand-drawn inverter for tests/test_drawing.py}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -80 20 -150 {}
N -100 -150 100 -150 {}
N 20 80 20 150 {}
N -100 150 100 150 {}
N 20 -50 20 50 {}
N -20 -80 -20 80 {}
N 20 0 100 0 {}
C {lab_pin.sym} -100 -150 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 150 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=Y}
T {inverter  Hand-drawn check case} -100 -250 0 0 0.6 0.6 {}
