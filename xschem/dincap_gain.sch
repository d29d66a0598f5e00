v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -340 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -310 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -250 0 0 {name=p5 lab=O1}
C {ipin.sym} -400 -220 0 0 {name=p6 lab=VPT}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=VCAS}
C {iopin.sym} -400 -130 0 0 {name=p9 lab=ISH}
C {ipin.sym} -400 -100 0 0 {name=p10 lab=CHGI}
T {Tail and pair} -200 -440 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=MT l=2u w=960u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 -300 0 0 {name=l2 sig_type=std_logic lab=VPT}
C {lab_pin.sym} -180 -270 0 1 {name=l3 sig_type=std_logic lab=ts}
C {lab_pin.sym} -180 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {10 um fingers like MPTD, 0.44 mA at code 4; no cascode, so the stack is four high; 2 um long to halve the common-mode current of its gds, which leaves 50 mV at code 7 at 105 C and 1.08 V} -80 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -60 0 0 {name=M1 l=0.13u w=192u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -90 0 1 {name=l9 sig_type=std_logic lab=ts}
C {lab_pin.sym} -220 -60 0 0 {name=l10 sig_type=std_logic lab=INP}
C {lab_pin.sym} -180 -30 0 1 {name=l11 sig_type=std_logic lab=d1}
C {lab_pin.sym} -180 -60 0 1 {name=l12 sig_type=std_logic lab=ts}
T {near weak inversion at 0.22 mA, so G follows the trim current; wider costs h_in as much as it gains gm} -80 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 60 0 0 {name=M2 l=0.13u w=192u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 30 0 1 {name=l13 sig_type=std_logic lab=ts}
C {lab_pin.sym} -220 60 0 0 {name=l14 sig_type=std_logic lab=INN}
C {lab_pin.sym} -180 90 0 1 {name=l15 sig_type=std_logic lab=d2}
C {lab_pin.sym} -180 60 0 1 {name=l16 sig_type=std_logic lab=ts}
T {matches M1} -80 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 180 0 0 {name=MC1 l=0.13u w=80u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 150 0 1 {name=l17 sig_type=std_logic lab=d1}
C {lab_pin.sym} -220 180 0 0 {name=l18 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} -180 210 0 1 {name=l19 sig_type=std_logic lab=O1}
C {lab_pin.sym} -180 180 0 1 {name=l20 sig_type=std_logic lab=d1}
T {own well on d1 for a low VSG, small drain on O1} -80 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 300 0 0 {name=MC2 l=0.13u w=80u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 270 0 1 {name=l21 sig_type=std_logic lab=d2}
C {lab_pin.sym} -220 300 0 0 {name=l22 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} -180 330 0 1 {name=l23 sig_type=std_logic lab=o2}
C {lab_pin.sym} -180 300 0 1 {name=l24 sig_type=std_logic lab=d2}
T {matches MC1} -80 280 0 0 0.25 0.25 {}
T {Loads, bleed and common-mode servo} 400 -440 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=RL1 w=1e-6 l=6.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 1 {name=l25 sig_type=std_logic lab=O1}
C {lab_pin.sym} 400 -270 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {rppd like Rs, so gm RL holds over process; 6.8 um puts the extracted typical die at 12.0 pF between codes 3 and 4} 520 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 400 -180 0 0 {name=RL2 w=1e-6 l=6.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -210 0 1 {name=l27 sig_type=std_logic lab=o2}
C {lab_pin.sym} 400 -150 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {matches RL1} 520 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=MB1 l=1u w=360u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l29 sig_type=std_logic lab=d1}
C {lab_pin.sym} 380 -60 0 0 {name=l30 sig_type=std_logic lab=ISH}
C {lab_pin.sym} 420 -30 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -60 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {bleed on the cascode source, off O1} 520 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MB2 l=1u w=360u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l33 sig_type=std_logic lab=d2}
C {lab_pin.sym} 380 60 0 0 {name=l34 sig_type=std_logic lab=ISH}
C {lab_pin.sym} 420 90 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 60 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {matches MB1} 520 40 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 400 180 0 0 {name=RS1 w=0.5e-6 l=60e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 150 0 1 {name=l37 sig_type=std_logic lab=O1}
C {lab_pin.sym} 400 210 0 1 {name=l38 sig_type=std_logic lab=ISH}
T {mean of O1 and O2 onto the bleed gates} 520 160 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 400 300 0 0 {name=RS2 w=0.5e-6 l=60e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 1 {name=l39 sig_type=std_logic lab=o2}
C {lab_pin.sym} 400 330 0 1 {name=l40 sig_type=std_logic lab=ISH}
T {matches RS1} 520 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=MCS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 390 0 1 {name=l41 sig_type=std_logic lab=O1}
C {lab_pin.sym} 380 420 0 0 {name=l42 sig_type=std_logic lab=CHGI}
C {lab_pin.sym} 420 450 0 1 {name=l43 sig_type=std_logic lab=ISH}
C {lab_pin.sym} 420 420 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {settles the bleed gates under CHG} 520 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 540 0 0 {name=MCS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 510 0 1 {name=l45 sig_type=std_logic lab=o2}
C {lab_pin.sym} 380 540 0 0 {name=l46 sig_type=std_logic lab=CHGI}
C {lab_pin.sym} 420 570 0 1 {name=l47 sig_type=std_logic lab=ISH}
C {lab_pin.sym} 420 540 0 1 {name=l48 sig_type=std_logic lab=VSS}
