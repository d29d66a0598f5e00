v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -520 -590 0 0 {name=p1 lab=VDD}
C {iopin.sym} -520 -560 0 0 {name=p2 lab=VSS}
C {iopin.sym} -520 -530 0 0 {name=p3 lab=TOP}
C {opin.sym} -520 -500 0 0 {name=p4 lab=INP}
C {opin.sym} -520 -470 0 0 {name=p5 lab=INN}
C {ipin.sym} -520 -440 0 0 {name=p6 lab=VB}
C {ipin.sym} -520 -410 0 0 {name=p7 lab=CHGI}
C {ipin.sym} -520 -380 0 0 {name=p8 lab=CHGB}
T {Coupling capacitors} -240 -650 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} -240 -540 0 0 {name=C1 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N -240 -570 -240 -600 {lab=INP}
C {lab_pin.sym} -240 -600 0 1 {name=l1 sig_type=std_logic lab=INP}
N -240 -510 -240 -480 {lab=VDD}
C {lab_pin.sym} -240 -480 0 1 {name=l2 sig_type=std_logic lab=VDD}
T {1.5 pF, 1000 um2 at 1.5 fF/um2.
PLUS (top plate) on the high-impedance input.
C2's lower plate is TOP, on VSS through the test mux except in test mode,
so the test tone moves the inputs' common mode against the tail as the droop does.} -100 -570 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -240 -360 0 0 {name=C2 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N -240 -390 -240 -420 {lab=INN}
C {lab_pin.sym} -240 -420 0 1 {name=l3 sig_type=std_logic lab=INN}
N -240 -330 -240 -300 {lab=TOP}
C {lab_pin.sym} -240 -300 0 1 {name=l4 sig_type=std_logic lab=TOP}
T {Input bias} 520 -650 0 0 0.5 0.5 {}
C {sg13g2_pr/rhigh.sym} 520 -540 0 0 {name=R1 w=0.5e-6 l=47e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 520 -570 520 -600 {lab=INP}
C {lab_pin.sym} 520 -600 0 1 {name=l5 sig_type=std_logic lab=INP}
N 520 -510 520 -480 {lab=VB}
C {lab_pin.sym} 520 -480 0 1 {name=l6 sig_type=std_logic lab=VB}
T {152 kohm at tt. With Cc and 0.2 pF of amplifier input the
high-pass corner is 0.60 MHz at tt and 1.04 MHz at ff, 105 C.} 660 -570 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 520 -360 0 0 {name=R2 w=0.5e-6 l=47e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 520 -390 520 -420 {lab=INN}
C {lab_pin.sym} 520 -420 0 1 {name=l7 sig_type=std_logic lab=INN}
N 520 -330 520 -300 {lab=VB}
C {lab_pin.sym} 520 -300 0 1 {name=l8 sig_type=std_logic lab=VB}
T {Fast charge} -240 -200 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -40 0 0 {name=MNCHP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -220 -70 -220 -110 {lab=INP}
C {lab_pin.sym} -220 -110 0 1 {name=l9 sig_type=std_logic lab=INP}
C {lab_pin.sym} -260 -40 0 0 {name=l10 sig_type=std_logic lab=CHGI}
N -220 -10 -220 30 {lab=VB}
C {lab_pin.sym} -220 30 0 1 {name=l11 sig_type=std_logic lab=VB}
N -220 -40 -130 -40 {lab=VSS}
C {lab_pin.sym} -130 -40 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {Shorts R1 and R2 while CHGI is high. About 14 kohm at ss with VB at 0.6 V,
so INP settles to 3 mV of VB in 150 ns after a 0.3 V step.} -40 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 160 0 0 {name=MPCHP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -220 130 -220 90 {lab=INP}
C {lab_pin.sym} -220 90 0 1 {name=l13 sig_type=std_logic lab=INP}
C {lab_pin.sym} -260 160 0 0 {name=l14 sig_type=std_logic lab=CHGB}
N -220 190 -220 230 {lab=VB}
C {lab_pin.sym} -220 230 0 1 {name=l15 sig_type=std_logic lab=VB}
N -220 160 -130 160 {lab=VDD}
C {lab_pin.sym} -130 160 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 360 0 0 {name=MNCHN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -220 330 -220 290 {lab=INN}
C {lab_pin.sym} -220 290 0 1 {name=l17 sig_type=std_logic lab=INN}
C {lab_pin.sym} -260 360 0 0 {name=l18 sig_type=std_logic lab=CHGI}
N -220 390 -220 430 {lab=VB}
C {lab_pin.sym} -220 430 0 1 {name=l19 sig_type=std_logic lab=VB}
N -220 360 -130 360 {lab=VSS}
C {lab_pin.sym} -130 360 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 560 0 0 {name=MPCHN l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -220 530 -220 490 {lab=INN}
C {lab_pin.sym} -220 490 0 1 {name=l21 sig_type=std_logic lab=INN}
C {lab_pin.sym} -260 560 0 0 {name=l22 sig_type=std_logic lab=CHGB}
N -220 590 -220 630 {lab=VB}
C {lab_pin.sym} -220 630 0 1 {name=l23 sig_type=std_logic lab=VB}
N -220 560 -130 560 {lab=VDD}
C {lab_pin.sym} -130 560 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {Wire load estimates} 520 100 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cpara.sym} 520 240 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
N 520 210 520 180 {lab=INP}
C {lab_pin.sym} 520 180 0 1 {name=l25 sig_type=std_logic lab=INP}
N 520 270 520 300 {lab=VSS}
C {lab_pin.sym} 520 300 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {Routing to the amplifier gates} 660 210 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 520 420 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
N 520 390 520 360 {lab=INN}
C {lab_pin.sym} 520 360 0 1 {name=l27 sig_type=std_logic lab=INN}
N 520 450 520 480 {lab=VSS}
C {lab_pin.sym} 520 480 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 600 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
N 520 570 520 540 {lab=TOP}
C {lab_pin.sym} 520 540 0 1 {name=l29 sig_type=std_logic lab=TOP}
N 520 630 520 660 {lab=VSS}
C {lab_pin.sym} 520 660 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {Route from the mux to the capacitor} 660 570 0 0 0.25 0.25 {}
