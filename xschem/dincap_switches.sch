v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -520 -590 0 0 {name=p1 lab=VDD}
C {iopin.sym} -520 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -520 -530 0 0 {name=p3 lab=EN}
C {ipin.sym} -520 -500 0 0 {name=p4 lab=TEST}
C {ipin.sym} -520 -470 0 0 {name=p5 lab=CHG}
C {iopin.sym} -520 -440 0 0 {name=p6 lab=TIN}
C {iopin.sym} -520 -410 0 0 {name=p7 lab=TOP}
C {ipin.sym} -520 -380 0 0 {name=p8 lab=OUT}
C {iopin.sym} -520 -350 0 0 {name=p9 lab=ATEST}
C {opin.sym} -520 -320 0 0 {name=p10 lab=ENI}
C {opin.sym} -520 -290 0 0 {name=p11 lab=ENB}
C {opin.sym} -520 -260 0 0 {name=p12 lab=CHGI}
C {opin.sym} -520 -230 0 0 {name=p13 lab=CHGB}
T {Decode} -240 -650 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -520 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -220 -550 -220 -590 {lab=VDD}
C {lab_pin.sym} -220 -590 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -260 -520 0 0 {name=l2 sig_type=std_logic lab=EN}
N -220 -490 -220 -450 {lab=ENB}
C {lab_pin.sym} -220 -450 0 1 {name=l3 sig_type=std_logic lab=ENB}
N -220 -520 -130 -520 {lab=VDD}
C {lab_pin.sym} -130 -520 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -320 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -220 -350 -220 -390 {lab=ENB}
C {lab_pin.sym} -220 -390 0 1 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -260 -320 0 0 {name=l6 sig_type=std_logic lab=EN}
N -220 -290 -220 -250 {lab=VSS}
C {lab_pin.sym} -220 -250 0 1 {name=l7 sig_type=std_logic lab=VSS}
N -220 -320 -130 -320 {lab=VSS}
C {lab_pin.sym} -130 -320 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -520 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 40 -550 40 -590 {lab=VDD}
C {lab_pin.sym} 40 -590 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -520 0 0 {name=l10 sig_type=std_logic lab=ENB}
N 40 -490 40 -450 {lab=ENI}
C {lab_pin.sym} 40 -450 0 1 {name=l11 sig_type=std_logic lab=ENI}
N 40 -520 130 -520 {lab=VDD}
C {lab_pin.sym} 130 -520 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -320 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 40 -350 40 -390 {lab=ENI}
C {lab_pin.sym} 40 -390 0 1 {name=l13 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 0 -320 0 0 {name=l14 sig_type=std_logic lab=ENB}
N 40 -290 40 -250 {lab=VSS}
C {lab_pin.sym} 40 -250 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 40 -320 130 -320 {lab=VSS}
C {lab_pin.sym} 130 -320 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -520 0 0 {name=MP3A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 300 -550 300 -590 {lab=VDD}
C {lab_pin.sym} 300 -590 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -520 0 0 {name=l18 sig_type=std_logic lab=TEST}
N 300 -490 300 -450 {lab=testb}
C {lab_pin.sym} 300 -450 0 1 {name=l19 sig_type=std_logic lab=testb}
N 300 -520 390 -520 {lab=VDD}
C {lab_pin.sym} 390 -520 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -520 0 0 {name=MP3B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 560 -550 560 -590 {lab=VDD}
C {lab_pin.sym} 560 -590 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -520 0 0 {name=l22 sig_type=std_logic lab=EN}
N 560 -490 560 -450 {lab=testb}
C {lab_pin.sym} 560 -450 0 1 {name=l23 sig_type=std_logic lab=testb}
N 560 -520 650 -520 {lab=VDD}
C {lab_pin.sym} 650 -520 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -320 0 0 {name=MN3A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 300 -350 300 -390 {lab=testb}
C {lab_pin.sym} 300 -390 0 1 {name=l25 sig_type=std_logic lab=testb}
C {lab_pin.sym} 260 -320 0 0 {name=l26 sig_type=std_logic lab=TEST}
N 300 -290 300 -250 {lab=test_stack}
C {lab_pin.sym} 300 -250 0 1 {name=l27 sig_type=std_logic lab=test_stack}
N 300 -320 390 -320 {lab=VSS}
C {lab_pin.sym} 390 -320 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -140 0 0 {name=MN3B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 300 -170 300 -210 {lab=test_stack}
C {lab_pin.sym} 300 -210 0 1 {name=l29 sig_type=std_logic lab=test_stack}
C {lab_pin.sym} 260 -140 0 0 {name=l30 sig_type=std_logic lab=EN}
N 300 -110 300 -70 {lab=VSS}
C {lab_pin.sym} 300 -70 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 300 -140 390 -140 {lab=VSS}
C {lab_pin.sym} 390 -140 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -520 0 0 {name=MP4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 -550 820 -590 {lab=VDD}
C {lab_pin.sym} 820 -590 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -520 0 0 {name=l34 sig_type=std_logic lab=testb}
N 820 -490 820 -450 {lab=testi}
C {lab_pin.sym} 820 -450 0 1 {name=l35 sig_type=std_logic lab=testi}
N 820 -520 910 -520 {lab=VDD}
C {lab_pin.sym} 910 -520 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -320 0 0 {name=MN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 -350 820 -390 {lab=testi}
C {lab_pin.sym} 820 -390 0 1 {name=l37 sig_type=std_logic lab=testi}
C {lab_pin.sym} 780 -320 0 0 {name=l38 sig_type=std_logic lab=testb}
N 820 -290 820 -250 {lab=VSS}
C {lab_pin.sym} 820 -250 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 820 -320 910 -320 {lab=VSS}
C {lab_pin.sym} 910 -320 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -520 0 0 {name=MP5A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1080 -550 1080 -590 {lab=VDD}
C {lab_pin.sym} 1080 -590 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 -520 0 0 {name=l42 sig_type=std_logic lab=CHG}
N 1080 -490 1080 -450 {lab=CHGB}
C {lab_pin.sym} 1080 -450 0 1 {name=l43 sig_type=std_logic lab=CHGB}
N 1080 -520 1170 -520 {lab=VDD}
C {lab_pin.sym} 1170 -520 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -520 0 0 {name=MP5B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1340 -550 1340 -590 {lab=VDD}
C {lab_pin.sym} 1340 -590 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 -520 0 0 {name=l46 sig_type=std_logic lab=EN}
N 1340 -490 1340 -450 {lab=CHGB}
C {lab_pin.sym} 1340 -450 0 1 {name=l47 sig_type=std_logic lab=CHGB}
N 1340 -520 1430 -520 {lab=VDD}
C {lab_pin.sym} 1430 -520 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -320 0 0 {name=MN5A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1080 -350 1080 -390 {lab=CHGB}
C {lab_pin.sym} 1080 -390 0 1 {name=l49 sig_type=std_logic lab=CHGB}
C {lab_pin.sym} 1040 -320 0 0 {name=l50 sig_type=std_logic lab=CHG}
N 1080 -290 1080 -250 {lab=charge_stack}
C {lab_pin.sym} 1080 -250 0 1 {name=l51 sig_type=std_logic lab=charge_stack}
N 1080 -320 1170 -320 {lab=VSS}
C {lab_pin.sym} 1170 -320 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -140 0 0 {name=MN5B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1080 -170 1080 -210 {lab=charge_stack}
C {lab_pin.sym} 1080 -210 0 1 {name=l53 sig_type=std_logic lab=charge_stack}
C {lab_pin.sym} 1040 -140 0 0 {name=l54 sig_type=std_logic lab=EN}
N 1080 -110 1080 -70 {lab=VSS}
C {lab_pin.sym} 1080 -70 0 1 {name=l55 sig_type=std_logic lab=VSS}
N 1080 -140 1170 -140 {lab=VSS}
C {lab_pin.sym} 1170 -140 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -520 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1600 -550 1600 -590 {lab=VDD}
C {lab_pin.sym} 1600 -590 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 -520 0 0 {name=l58 sig_type=std_logic lab=CHGB}
N 1600 -490 1600 -450 {lab=CHGI}
C {lab_pin.sym} 1600 -450 0 1 {name=l59 sig_type=std_logic lab=CHGI}
N 1600 -520 1690 -520 {lab=VDD}
C {lab_pin.sym} 1690 -520 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -320 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1600 -350 1600 -390 {lab=CHGI}
C {lab_pin.sym} 1600 -390 0 1 {name=l61 sig_type=std_logic lab=CHGI}
C {lab_pin.sym} 1560 -320 0 0 {name=l62 sig_type=std_logic lab=CHGB}
N 1600 -290 1600 -250 {lab=VSS}
C {lab_pin.sym} 1600 -250 0 1 {name=l63 sig_type=std_logic lab=VSS}
N 1600 -320 1690 -320 {lab=VSS}
C {lab_pin.sym} 1690 -320 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {Static CMOS, so no current flows while the inputs sit at the rails.
testi drives MNTIN and MNATEST, and testb the 16 um MNTOP.} -240 -40 0 0 0.25 0.25 {}
T {Test mux} -240 20 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 180 0 0 {name=MNTOP l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -220 150 -220 110 {lab=VSS}
C {lab_pin.sym} -220 110 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -260 180 0 0 {name=l66 sig_type=std_logic lab=testb}
N -220 210 -220 250 {lab=TOP}
C {lab_pin.sym} -220 250 0 1 {name=l67 sig_type=std_logic lab=TOP}
N -220 180 -130 180 {lab=VSS}
C {lab_pin.sym} -130 180 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {TOP to VSS except in test mode, and in standby. NMOS, since TOP sits at VSS;
16 um keeps it well inside 100 ohm at ss, 1.08 V, -20 C.} -40 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 400 0 0 {name=MPTIN l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -220 370 -220 330 {lab=TIN}
C {lab_pin.sym} -220 330 0 1 {name=l69 sig_type=std_logic lab=TIN}
C {lab_pin.sym} -260 400 0 0 {name=l70 sig_type=std_logic lab=testb}
N -220 430 -220 470 {lab=TOP}
C {lab_pin.sym} -220 470 0 1 {name=l71 sig_type=std_logic lab=TOP}
N -220 400 -130 400 {lab=VDD}
C {lab_pin.sym} -130 400 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {TIN to TOP in test mode. TIN idles at VSS, so the NMOS carries the tone.} -40 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 600 0 0 {name=MNTIN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -220 570 -220 530 {lab=TOP}
C {lab_pin.sym} -220 530 0 1 {name=l73 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -260 600 0 0 {name=l74 sig_type=std_logic lab=testi}
N -220 630 -220 670 {lab=TIN}
C {lab_pin.sym} -220 670 0 1 {name=l75 sig_type=std_logic lab=TIN}
N -220 600 -130 600 {lab=VSS}
C {lab_pin.sym} -130 600 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {Analog test output} 780 20 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 180 0 0 {name=MPATEST l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 800 150 800 110 {lab=OUT}
C {lab_pin.sym} 800 110 0 1 {name=l77 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 760 180 0 0 {name=l78 sig_type=std_logic lab=testb}
N 800 210 800 250 {lab=ATEST}
C {lab_pin.sym} 800 250 0 1 {name=l79 sig_type=std_logic lab=ATEST}
N 800 180 890 180 {lab=VDD}
C {lab_pin.sym} 890 180 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {OUT near 0.8 V, so the PMOS carries the signal.
640 ohm at ss, pole with the 2 pF pad at 125 MHz.} 980 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MNATEST l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 800 370 800 330 {lab=ATEST}
C {lab_pin.sym} 800 330 0 1 {name=l81 sig_type=std_logic lab=ATEST}
C {lab_pin.sym} 760 400 0 0 {name=l82 sig_type=std_logic lab=testi}
N 800 430 800 470 {lab=OUT}
C {lab_pin.sym} 800 470 0 1 {name=l83 sig_type=std_logic lab=OUT}
N 800 400 890 400 {lab=VSS}
C {lab_pin.sym} 890 400 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {Minimum L on purpose. The lv NMOS of this kit leaks more at longer L,
and this device sets the off leakage (3 nA at ff, 105 C).} 980 370 0 0 0.25 0.25 {}
