v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 160 300 300 300 {lab=CK}
N 300 200 300 300 {lab=CK}
N 300 300 300 400 {lab=CK}
N 300 200 380 200 {lab=CK}
N 300 400 380 400 {lab=CK}
N 420 230 420 300 {lab=PCK}
N 420 300 420 370 {lab=PCK}
N 420 300 560 300 {lab=PCK}
N 420 170 420 120 {lab=VDD}
N 420 200 460 200 {lab=VDD}
N 460 200 460 120 {lab=VDD}
N 420 120 460 120 {lab=VDD}
N 460 120 560 120 {lab=VDD}
N 420 430 420 480 {lab=VSS}
N 420 400 460 400 {lab=VSS}
N 460 400 460 480 {lab=VSS}
N 420 480 460 480 {lab=VSS}
N 460 480 560 480 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MP l=0.13u w=4.92u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MN l=0.13u w=3.44u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} 160 300 0 0 {name=p1 lab=CK}
C {opin.sym} 560 300 0 0 {name=p2 lab=PCK}
C {iopin.sym} 560 120 0 0 {name=p3 lab=VDD}
C {iopin.sym} 560 480 0 0 {name=p4 lab=VSS}
