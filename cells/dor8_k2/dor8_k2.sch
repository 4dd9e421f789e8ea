v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M0 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l1 lab=x}
C {lab_pin.sym} 180 300 0 0 {name=l2 lab=D0}
C {lab_pin.sym} 220 330 0 0 {name=l3 lab=f}
C {lab_pin.sym} 220 300 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 300 0 0 {name=M1 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 270 0 0 {name=l5 lab=x}
C {lab_pin.sym} 340 300 0 0 {name=l6 lab=D1}
C {lab_pin.sym} 380 330 0 0 {name=l7 lab=f}
C {lab_pin.sym} 380 300 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 300 0 0 {name=M2 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 270 0 0 {name=l9 lab=x}
C {lab_pin.sym} 500 300 0 0 {name=l10 lab=D2}
C {lab_pin.sym} 540 330 0 0 {name=l11 lab=f}
C {lab_pin.sym} 540 300 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 300 0 0 {name=M3 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 270 0 0 {name=l13 lab=x}
C {lab_pin.sym} 660 300 0 0 {name=l14 lab=D3}
C {lab_pin.sym} 700 330 0 0 {name=l15 lab=f}
C {lab_pin.sym} 700 300 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 300 0 0 {name=M4 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 270 0 0 {name=l17 lab=x}
C {lab_pin.sym} 820 300 0 0 {name=l18 lab=D4}
C {lab_pin.sym} 860 330 0 0 {name=l19 lab=f}
C {lab_pin.sym} 860 300 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M5 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l21 lab=x}
C {lab_pin.sym} 980 300 0 0 {name=l22 lab=D5}
C {lab_pin.sym} 1020 330 0 0 {name=l23 lab=f}
C {lab_pin.sym} 1020 300 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 300 0 0 {name=M6 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 270 0 0 {name=l25 lab=x}
C {lab_pin.sym} 1140 300 0 0 {name=l26 lab=D6}
C {lab_pin.sym} 1180 330 0 0 {name=l27 lab=f}
C {lab_pin.sym} 1180 300 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=M7 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l29 lab=x}
C {lab_pin.sym} 180 500 0 0 {name=l30 lab=D7}
C {lab_pin.sym} 220 530 0 0 {name=l31 lab=f}
C {lab_pin.sym} 220 500 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 500 0 0 {name=MF l=0.13u w=2.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 470 0 0 {name=l33 lab=f}
C {lab_pin.sym} 340 500 0 0 {name=l34 lab=PCK}
C {lab_pin.sym} 380 530 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 380 500 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 500 0 0 {name=MP l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 530 0 0 {name=l37 lab=x}
C {lab_pin.sym} 500 500 0 0 {name=l38 lab=PCK}
C {lab_pin.sym} 540 470 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 540 500 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 500 0 0 {name=MK l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 530 0 0 {name=l41 lab=x}
C {lab_pin.sym} 660 500 0 0 {name=l42 lab=Z}
C {lab_pin.sym} 700 470 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 700 500 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 500 0 0 {name=MIP l=0.13u w=1.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 530 0 0 {name=l45 lab=Z}
C {lab_pin.sym} 820 500 0 0 {name=l46 lab=x}
C {lab_pin.sym} 860 470 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 860 500 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=MIN l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l49 lab=Z}
C {lab_pin.sym} 980 500 0 0 {name=l50 lab=x}
C {lab_pin.sym} 1020 530 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1020 500 0 0 {name=l52 lab=VSS}
C {ipin.sym} 50 50 0 0 {name=p1 lab=D0}
C {ipin.sym} 50 80 0 0 {name=p2 lab=D1}
C {ipin.sym} 50 110 0 0 {name=p3 lab=D2}
C {ipin.sym} 50 140 0 0 {name=p4 lab=D3}
C {ipin.sym} 50 170 0 0 {name=p5 lab=D4}
C {ipin.sym} 50 200 0 0 {name=p6 lab=D5}
C {ipin.sym} 50 230 0 0 {name=p7 lab=D6}
C {ipin.sym} 50 260 0 0 {name=p8 lab=D7}
C {ipin.sym} 50 290 0 0 {name=p9 lab=PCK}
C {opin.sym} 50 320 0 0 {name=p10 lab=Z}
C {iopin.sym} 50 350 0 0 {name=p11 lab=VDD}
C {iopin.sym} 50 380 0 0 {name=p12 lab=VSS}
