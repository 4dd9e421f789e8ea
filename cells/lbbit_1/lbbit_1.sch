v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 180 0 2090 0 {lab=VDD}
N 180 480 2090 480 {lab=VSS}
N 320 0 320 140 {lab=VDD}
N 320 200 320 240 {lab=an}
N 320 240 320 280 {lab=an}
N 320 340 320 480 {lab=VSS}
N 220 170 280 170 {lab=A}
N 220 310 280 310 {lab=A}
N 220 170 220 240 {lab=A}
N 220 240 220 310 {lab=A}
N 160 240 220 240 {lab=A}
N 320 170 410 170 {lab=VDD}
N 410 0 410 170 {lab=VDD}
N 320 310 410 310 {lab=VSS}
N 410 310 410 480 {lab=VSS}
N 320 240 460 240 {lab=an}
N 560 0 560 40 {lab=VDD}
N 560 100 560 140 {lab=gt_s}
N 560 200 560 240 {lab=gt}
N 560 240 560 280 {lab=gt}
N 560 340 560 480 {lab=VSS}
N 800 240 800 280 {lab=gt}
N 800 340 800 480 {lab=VSS}
N 560 240 800 240 {lab=gt}
N 800 240 940 240 {lab=gt}
N 460 170 520 170 {lab=an}
N 460 310 520 310 {lab=an}
N 460 170 460 240 {lab=an}
N 460 240 460 310 {lab=an}
N 560 70 650 70 {lab=VDD}
N 560 170 650 170 {lab=VDD}
N 650 0 650 170 {lab=VDD}
N 560 310 650 310 {lab=VSS}
N 650 310 650 480 {lab=VSS}
N 800 310 890 310 {lab=VSS}
N 890 310 890 480 {lab=VSS}
N 1040 0 1040 40 {lab=VDD}
N 1040 100 1040 140 {lab=eql_s}
N 1040 200 1040 240 {lab=eql}
N 1040 240 1040 280 {lab=eql}
N 1040 340 1040 480 {lab=VSS}
N 1280 240 1280 280 {lab=eql}
N 1280 340 1280 480 {lab=VSS}
N 1040 240 1280 240 {lab=eql}
N 1280 240 1420 240 {lab=eql}
N 940 170 1000 170 {lab=gt}
N 940 310 1000 310 {lab=gt}
N 940 170 940 240 {lab=gt}
N 940 240 940 310 {lab=gt}
N 1040 70 1130 70 {lab=VDD}
N 1040 170 1130 170 {lab=VDD}
N 1130 0 1130 170 {lab=VDD}
N 1040 310 1130 310 {lab=VSS}
N 1130 310 1130 480 {lab=VSS}
N 1280 310 1370 310 {lab=VSS}
N 1370 310 1370 480 {lab=VSS}
N 1520 0 1520 140 {lab=VDD}
N 1760 0 1760 140 {lab=VDD}
N 1520 200 1520 240 {lab=eqn}
N 1520 240 1520 280 {lab=eqn}
N 1760 200 1760 240 {lab=eqn}
N 1520 240 1760 240 {lab=eqn}
N 1760 240 1900 240 {lab=eqn}
N 1520 340 1520 380 {lab=eqn_s}
N 1520 440 1520 480 {lab=VSS}
N 1420 170 1480 170 {lab=eql}
N 1420 410 1480 410 {lab=eql}
N 1420 170 1420 240 {lab=eql}
N 1420 240 1420 410 {lab=eql}
N 1520 170 1610 170 {lab=VDD}
N 1610 0 1610 170 {lab=VDD}
N 1760 170 1850 170 {lab=VDD}
N 1850 0 1850 170 {lab=VDD}
N 1520 310 1610 310 {lab=VSS}
N 1520 410 1610 410 {lab=VSS}
N 1610 310 1610 480 {lab=VSS}
N 2000 0 2000 140 {lab=VDD}
N 2000 200 2000 240 {lab=EQO}
N 2000 240 2000 280 {lab=EQO}
N 2000 340 2000 480 {lab=VSS}
N 1900 170 1960 170 {lab=eqn}
N 1900 310 1960 310 {lab=eqn}
N 1900 170 1900 240 {lab=eqn}
N 1900 240 1900 310 {lab=eqn}
N 2000 240 2140 240 {lab=EQO}
N 2000 170 2090 170 {lab=VDD}
N 2090 0 2090 170 {lab=VDD}
N 2000 310 2090 310 {lab=VSS}
N 2090 310 2090 480 {lab=VSS}
N 180 700 1610 700 {lab=VDD}
N 180 1180 1610 1180 {lab=VSS}
N 320 700 320 840 {lab=VDD}
N 320 900 320 940 {lab=bn}
N 320 940 320 980 {lab=bn}
N 320 1040 320 1180 {lab=VSS}
N 220 870 280 870 {lab=B}
N 220 1010 280 1010 {lab=B}
N 220 870 220 940 {lab=B}
N 220 940 220 1010 {lab=B}
N 160 940 220 940 {lab=B}
N 320 870 410 870 {lab=VDD}
N 410 700 410 870 {lab=VDD}
N 320 1010 410 1010 {lab=VSS}
N 410 1010 410 1180 {lab=VSS}
N 320 940 460 940 {lab=bn}
N 460 770 520 770 {lab=bn}
N 460 1010 520 1010 {lab=bn}
N 460 770 460 940 {lab=bn}
N 460 940 460 1010 {lab=bn}
N 560 700 560 740 {lab=VDD}
N 560 800 560 840 {lab=lt_s}
N 560 900 560 940 {lab=lt}
N 560 940 560 980 {lab=lt}
N 560 1040 560 1180 {lab=VSS}
N 800 940 800 980 {lab=lt}
N 800 1040 800 1180 {lab=VSS}
N 560 940 800 940 {lab=lt}
N 800 940 940 940 {lab=lt}
N 560 770 650 770 {lab=VDD}
N 560 870 650 870 {lab=VDD}
N 650 700 650 870 {lab=VDD}
N 560 1010 650 1010 {lab=VSS}
N 650 1010 650 1180 {lab=VSS}
N 800 1010 890 1010 {lab=VSS}
N 890 1010 890 1180 {lab=VSS}
N 1040 700 1040 840 {lab=VDD}
N 1280 700 1280 840 {lab=VDD}
N 1040 900 1040 940 {lab=gn}
N 1040 940 1040 980 {lab=gn}
N 1280 900 1280 940 {lab=gn}
N 1040 940 1280 940 {lab=gn}
N 1280 940 1420 940 {lab=gn}
N 1040 1040 1040 1080 {lab=gn_s}
N 1040 1140 1040 1180 {lab=VSS}
N 940 870 1000 870 {lab=lt}
N 940 1110 1000 1110 {lab=lt}
N 940 870 940 940 {lab=lt}
N 940 940 940 1110 {lab=lt}
N 1040 870 1130 870 {lab=VDD}
N 1130 700 1130 870 {lab=VDD}
N 1280 870 1370 870 {lab=VDD}
N 1370 700 1370 870 {lab=VDD}
N 1040 1010 1130 1010 {lab=VSS}
N 1040 1110 1130 1110 {lab=VSS}
N 1130 1010 1130 1180 {lab=VSS}
N 1520 700 1520 840 {lab=VDD}
N 1520 900 1520 940 {lab=G}
N 1520 940 1520 980 {lab=G}
N 1520 1040 1520 1180 {lab=VSS}
N 1420 870 1480 870 {lab=gn}
N 1420 1010 1480 1010 {lab=gn}
N 1420 870 1420 940 {lab=gn}
N 1420 940 1420 1010 {lab=gn}
N 1520 940 1660 940 {lab=G}
N 1520 870 1610 870 {lab=VDD}
N 1610 700 1610 870 {lab=VDD}
N 1520 1010 1610 1010 {lab=VSS}
N 1610 1010 1610 1180 {lab=VSS}
C {ipin.sym} 160 240 0 0 {name=p1 lab=A}
C {ipin.sym} 160 940 0 0 {name=p2 lab=B}
C {ipin.sym} 1240 870 0 0 {name=p3 lab=EQI}
C {opin.sym} 1660 940 0 0 {name=p4 lab=G}
C {opin.sym} 2140 240 0 0 {name=p5 lab=EQO}
C {iopin.sym} 180 0 0 1 {name=p6 lab=VDD}
C {iopin.sym} 180 480 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 310 0 0 {name=N_AN l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 170 2 1 {name=P_AN l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1010 0 0 {name=N_BN l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 870 2 1 {name=P_BN l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1010 0 0 {name=N_LT_A l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1010 0 0 {name=N_LT_BN l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 770 2 1 {name=P_LT_BN l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 870 2 1 {name=P_LT_A l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 310 0 0 {name=N_GT_AN l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 310 0 0 {name=N_GT_B l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 70 2 1 {name=P_GT_B l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 170 2 1 {name=P_GT_AN l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 310 0 0 {name=N_EQL_LT l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 310 0 0 {name=N_EQL_GT l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 70 2 1 {name=P_EQL_LT l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 170 2 1 {name=P_EQL_GT l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1110 0 0 {name=N_GN_LT l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1010 0 0 {name=N_GN_EQI l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 870 2 1 {name=P_GN_LT l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 870 2 1 {name=P_GN_EQI l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1010 0 0 {name=N_G l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 870 2 1 {name=P_G l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 410 0 0 {name=N_EQN_EQL l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 310 0 0 {name=N_EQN_EQI l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 170 2 1 {name=P_EQN_EQL l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 170 2 1 {name=P_EQN_EQI l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 310 0 0 {name=N_EQO l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 170 2 1 {name=P_EQO l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 700 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 180 1180 0 0 {name=l2 lab=VSS}
C {lab_wire.sym} 380 240 0 0 {name=l3 lab=an}
C {lab_wire.sym} 380 940 0 0 {name=l4 lab=bn}
C {lab_wire.sym} 880 940 0 0 {name=l5 lab=lt}
C {lab_wire.sym} 880 240 0 0 {name=l6 lab=gt}
C {lab_wire.sym} 1360 240 0 0 {name=l7 lab=eql}
C {lab_wire.sym} 1360 940 0 0 {name=l8 lab=gn}
C {lab_wire.sym} 1840 240 0 0 {name=l9 lab=eqn}
C {lab_wire.sym} 560 820 0 1 {name=l10 lab=lt_s}
C {lab_wire.sym} 560 120 0 1 {name=l11 lab=gt_s}
C {lab_wire.sym} 1040 120 0 1 {name=l12 lab=eql_s}
C {lab_wire.sym} 1040 1060 0 1 {name=l13 lab=gn_s}
C {lab_wire.sym} 1520 360 0 1 {name=l14 lab=eqn_s}
C {lab_pin.sym} 520 870 0 0 {name=l15 lab=A}
C {lab_pin.sym} 760 1010 0 0 {name=l16 lab=A}
C {lab_pin.sym} 520 70 0 0 {name=l17 lab=B}
C {lab_pin.sym} 760 310 0 0 {name=l18 lab=B}
C {lab_pin.sym} 1000 70 0 0 {name=l19 lab=lt}
C {lab_pin.sym} 1240 310 0 0 {name=l20 lab=lt}
C {lab_pin.sym} 1000 1010 0 0 {name=l21 lab=EQI}
C {lab_pin.sym} 1480 310 0 0 {name=l22 lab=EQI}
C {lab_pin.sym} 1720 170 0 0 {name=l23 lab=EQI}
