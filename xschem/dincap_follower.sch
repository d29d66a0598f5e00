v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -340 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -310 0 0 {name=p3 lab=O1}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=OUT}
C {ipin.sym} -400 -250 0 0 {name=p5 lab=VPF}
C {ipin.sym} -400 -220 0 0 {name=p6 lab=VBF}
C {ipin.sym} -400 -190 0 0 {name=p7 lab=CHGI}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=CHGB}
T {Coupling} -200 -440 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} -200 -300 0 0 {name=CC2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -330 0 1 {name=l1 sig_type=std_logic lab=g}
C {lab_pin.sym} -200 -270 0 1 {name=l2 sig_type=std_logic lab=O1}
T {1 pF, top plate on the gate} -80 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} -200 -180 0 0 {name=RG w=0.5e-6 l=300e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -210 0 1 {name=l3 sig_type=std_logic lab=g}
C {lab_pin.sym} -200 -150 0 1 {name=l4 sig_type=std_logic lab=VBF}
T {0.9 Mohm, corner 0.18 MHz} -80 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -60 0 0 {name=MSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -90 0 1 {name=l5 sig_type=std_logic lab=g}
C {lab_pin.sym} -220 -60 0 0 {name=l6 sig_type=std_logic lab=CHGI}
C {lab_pin.sym} -180 -30 0 1 {name=l7 sig_type=std_logic lab=VBF}
C {lab_pin.sym} -180 -60 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {ties the gate to VBF under CHG} -80 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 60 0 0 {name=MSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 30 0 1 {name=l9 sig_type=std_logic lab=VBF}
C {lab_pin.sym} -220 60 0 0 {name=l10 sig_type=std_logic lab=CHGB}
C {lab_pin.sym} -180 90 0 1 {name=l11 sig_type=std_logic lab=g}
C {lab_pin.sym} -180 60 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {Follower} 400 -440 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MF l=0.13u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l15 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 380 -300 0 0 {name=l16 sig_type=std_logic lab=g}
C {lab_pin.sym} 420 -270 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -300 0 1 {name=l18 sig_type=std_logic lab=OUT}
T {well on OUT, drain on VSS, gm near 10 mS} 520 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -180 0 0 {name=MS l=0.5u w=360u ng=72 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -210 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -180 0 0 {name=l20 sig_type=std_logic lab=VPF}
C {lab_pin.sym} 420 -150 0 1 {name=l21 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 420 -180 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {Isrc, 0.7 mA at tt, L for low gds; wide for a low saturation voltage, since OUT swings 0.2 V toward VDD at a 30 mV droop} 520 -200 0 0 0.25 0.25 {}
