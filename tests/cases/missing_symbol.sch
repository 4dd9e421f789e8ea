v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nosuchdevice.sym} 400 300 0 0 {name=M2 l=0.13u w=0.74u ng=1 m=1}
C {lab_pin.sym} 220 270 0 0 {name=l1 lab=Y}
C {lab_pin.sym} 180 300 0 0 {name=l2 lab=A}
C {lab_pin.sym} 220 330 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 300 0 0 {name=l4 lab=VSS}
C {ipin.sym} 50 50 0 0 {name=p1 lab=A}
C {opin.sym} 50 80 0 0 {name=p2 lab=Y}
C {iopin.sym} 50 140 0 0 {name=p4 lab=VSS}
