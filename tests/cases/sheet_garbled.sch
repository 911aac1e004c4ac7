v {xschem version=3.4.8RC file_version=1.2 hand-drawn inverter cut short and garbled, for tests/test_drawing.py}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M1 l=0.13u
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
N 20 -N 20 -80 20 x150 {}
