v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 180 0 2450 0 {lab=VDD}
N 180 580 2450 580 {lab=VSS}
N 320 0 320 70 {lab=VDD}
N 320 130 320 200 {lab=x}
N 320 200 2260 200 {lab=x}
N 320 380 2080 380 {lab=f}
N 320 380 320 440 {lab=f}
N 320 500 320 580 {lab=VSS}
N 220 100 280 100 {lab=PCK}
N 220 470 280 470 {lab=PCK}
N 220 100 220 290 {lab=PCK}
N 220 290 220 470 {lab=PCK}
N 160 290 220 290 {lab=PCK}
N 320 100 410 100 {lab=VDD}
N 410 0 410 100 {lab=VDD}
N 320 470 410 470 {lab=VSS}
N 410 470 410 580 {lab=VSS}
N 540 0 540 70 {lab=VDD}
N 540 130 540 200 {lab=x}
N 540 100 630 100 {lab=VDD}
N 630 0 630 100 {lab=VDD}
N 540 200 540 260 {lab=x}
N 540 320 540 380 {lab=f}
N 540 290 630 290 {lab=VSS}
N 630 290 630 350 {lab=VSS}
N 760 200 760 260 {lab=x}
N 760 320 760 380 {lab=f}
N 760 290 850 290 {lab=VSS}
N 850 290 850 350 {lab=VSS}
N 980 200 980 260 {lab=x}
N 980 320 980 380 {lab=f}
N 980 290 1070 290 {lab=VSS}
N 1070 290 1070 350 {lab=VSS}
N 1200 200 1200 260 {lab=x}
N 1200 320 1200 380 {lab=f}
N 1200 290 1290 290 {lab=VSS}
N 1290 290 1290 350 {lab=VSS}
N 1420 200 1420 260 {lab=x}
N 1420 320 1420 380 {lab=f}
N 1420 290 1510 290 {lab=VSS}
N 1510 290 1510 350 {lab=VSS}
N 1640 200 1640 260 {lab=x}
N 1640 320 1640 380 {lab=f}
N 1640 290 1730 290 {lab=VSS}
N 1730 290 1730 350 {lab=VSS}
N 1860 200 1860 260 {lab=x}
N 1860 320 1860 380 {lab=f}
N 1860 290 1950 290 {lab=VSS}
N 1950 290 1950 350 {lab=VSS}
N 2080 200 2080 260 {lab=x}
N 2080 320 2080 380 {lab=f}
N 2080 290 2170 290 {lab=VSS}
N 2170 290 2170 350 {lab=VSS}
N 2360 0 2360 70 {lab=VDD}
N 2360 130 2360 200 {lab=Z}
N 2360 200 2360 260 {lab=Z}
N 2360 320 2360 580 {lab=VSS}
N 2260 100 2320 100 {lab=x}
N 2260 290 2320 290 {lab=x}
N 2260 100 2260 200 {lab=x}
N 2260 200 2260 290 {lab=x}
N 2360 200 2480 200 {lab=Z}
N 2360 100 2450 100 {lab=VDD}
N 2450 0 2450 100 {lab=VDD}
N 2360 290 2450 290 {lab=VSS}
N 2450 290 2450 580 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 290 0 0 {name=M0 l=0.13u w=1.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 290 0 0 {name=M1 l=0.13u w=1.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 290 0 0 {name=M2 l=0.13u w=1.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 290 0 0 {name=M3 l=0.13u w=1.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 290 0 0 {name=M4 l=0.13u w=1.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 290 0 0 {name=M5 l=0.13u w=1.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 290 0 0 {name=M6 l=0.13u w=1.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 290 0 0 {name=M7 l=0.13u w=1.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 470 0 0 {name=MF l=0.13u w=7.28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MP l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 100 0 0 {name=MK l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 100 0 0 {name=MIP l=0.13u w=3.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 290 0 0 {name=MIN l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} 500 290 0 0 {name=p1 lab=D0}
C {ipin.sym} 720 290 0 0 {name=p2 lab=D1}
C {ipin.sym} 940 290 0 0 {name=p3 lab=D2}
C {ipin.sym} 1160 290 0 0 {name=p4 lab=D3}
C {ipin.sym} 1380 290 0 0 {name=p5 lab=D4}
C {ipin.sym} 1600 290 0 0 {name=p6 lab=D5}
C {ipin.sym} 1820 290 0 0 {name=p7 lab=D6}
C {ipin.sym} 2040 290 0 0 {name=p8 lab=D7}
C {ipin.sym} 160 290 0 0 {name=p9 lab=PCK}
C {opin.sym} 2480 200 0 0 {name=p10 lab=Z}
C {iopin.sym} 180 0 0 1 {name=p11 lab=VDD}
C {iopin.sym} 180 580 0 1 {name=p12 lab=VSS}
C {lab_wire.sym} 460 200 0 0 {name=l1 lab=x}
C {lab_wire.sym} 460 380 0 0 {name=l2 lab=f}
C {lab_pin.sym} 500 100 0 0 {name=l3 lab=Z}
C {lab_pin.sym} 630 350 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 850 350 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 1070 350 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 1290 350 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 1510 350 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 1730 350 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 1950 350 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 2170 350 0 1 {name=l11 lab=VSS}
