v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock inverter} 150 70 0 0 0.3 0.3 {}
T {input stage} 450 20 0 0 0.3 0.3 {}
T {output inverter} 960 130 0 0 0.3 0.3 {}
T {hold stage} 620 560 0 0 0.3 0.3 {}
T {feedback inverter} 960 640 0 0 0.3 0.3 {}
N 120 300 180 300 {lab=GN}
N 180 220 180 300 {lab=GN}
N 180 300 180 380 {lab=GN}
N 220 250 220 300 {lab=enable}
N 220 300 220 350 {lab=enable}
N 220 300 280 300 {lab=enable}
N 380 300 420 300 {lab=D}
N 420 130 420 300 {lab=D}
N 420 300 420 470 {lab=D}
N 420 130 500 130 {lab=D}
N 420 470 500 470 {lab=D}
N 540 160 540 175 {lab=input_p}
N 540 175 540 190 {lab=input_p}
N 540 250 540 300 {lab=state}
N 540 300 540 350 {lab=state}
N 540 410 540 425 {lab=input_n}
N 540 425 540 440 {lab=input_n}
N 540 300 680 300 {lab=state}
N 680 300 860 300 {lab=state}
N 860 300 1020 300 {lab=state}
N 680 300 680 800 {lab=state}
N 1020 220 1020 300 {lab=state}
N 1020 300 1020 380 {lab=state}
N 1020 380 1020 720 {lab=state}
N 1020 720 1020 800 {lab=state}
N 1020 800 1020 880 {lab=state}
N 1060 250 1060 300 {lab=Q}
N 1060 300 1060 350 {lab=Q}
N 1060 300 1140 300 {lab=Q}
N 680 800 740 800 {lab=state}
N 740 750 740 800 {lab=state}
N 740 800 740 850 {lab=state}
N 740 660 740 675 {lab=hold_p}
N 740 675 740 690 {lab=hold_p}
N 740 910 740 925 {lab=hold_n}
N 740 925 740 940 {lab=hold_n}
N 980 750 980 800 {lab=feedback}
N 980 800 980 850 {lab=feedback}
N 900 800 940 800 {lab=feedback}
N 940 800 980 800 {lab=feedback}
N 900 630 900 800 {lab=feedback}
N 900 800 900 970 {lab=feedback}
N 780 630 900 630 {lab=feedback}
N 780 970 900 970 {lab=feedback}
N 780 720 800 720 {lab=enable}
N 780 880 800 880 {lab=GN}
C {ipin.sym} 120 300 0 0 {name=p1 lab=GN}
C {ipin.sym} 380 300 0 0 {name=p2 lab=D}
C {opin.sym} 1140 300 0 0 {name=p3 lab=Q}
C {iopin.sym} 60 80 0 1 {name=p4 lab=VDD}
C {iopin.sym} 60 120 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 220 0 0 {name=P_EN l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 220 220 0 1 {name=l2 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 380 0 0 {name=N_EN l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 410 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 380 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 280 300 0 1 {name=l5 lab=enable}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 130 0 0 {name=P_D l=0.13u w=1.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 100 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 540 130 0 1 {name=l7 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=P_IN l=0.13u w=1.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 220 0 0 {name=l8 lab=GN}
C {lab_pin.sym} 540 220 0 1 {name=l9 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 380 0 0 {name=N_IN l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 380 0 0 {name=l10 lab=enable}
C {lab_pin.sym} 540 380 0 1 {name=l11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 470 0 0 {name=N_D l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 500 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 540 470 0 1 {name=l13 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=P_Q l=0.13u w=1.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 1060 220 0 1 {name=l15 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 380 0 0 {name=N_Q l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 1060 380 0 1 {name=l17 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 630 0 1 {name=P_FB l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 600 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 740 630 0 0 {name=l19 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 720 0 1 {name=P_HOLD l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 720 0 1 {name=l20 lab=enable}
C {lab_pin.sym} 740 720 0 0 {name=l21 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 880 0 1 {name=N_HOLD l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 880 0 1 {name=l22 lab=GN}
C {lab_pin.sym} 740 880 0 0 {name=l23 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 970 0 1 {name=N_FB l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1000 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 740 970 0 0 {name=l25 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 720 0 1 {name=P_FI l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 980 720 0 0 {name=l27 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 880 0 1 {name=N_FI l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 910 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 980 880 0 0 {name=l29 lab=VSS}
C {lab_wire.sym} 860 300 0 0 {name=l30 lab=state}
C {lab_wire.sym} 940 800 0 0 {name=l31 lab=feedback}
C {lab_wire.sym} 540 175 0 1 {name=l32 lab=input_p}
C {lab_wire.sym} 540 425 0 1 {name=l33 lab=input_n}
C {lab_wire.sym} 740 675 0 0 {name=l34 lab=hold_p}
C {lab_wire.sym} 740 925 0 0 {name=l35 lab=hold_n}
