v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -340 0 0 {name=p2 lab=VSS}
T {Port decap} -200 -440 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=MD l=1u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 -300 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -270 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {gate on VSS, channel inverted; PMOS for a tenth of the NMOS gate leakage} -80 -340 0 0 0.25 0.25 {}
T {about 5 pF at 12.4 fF/um2; L = 1 um keeps the channel's RC corner near 7 GHz by hand (PSP shows none)} -80 -310 0 0 0.25 0.25 {}
