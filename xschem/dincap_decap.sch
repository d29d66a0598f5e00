v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -340 0 0 {name=p2 lab=VSS}
T {Port decap} -200 -440 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=MD l=1u w=338.08u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 -300 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -270 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {gate on VSS, channel inverted; PMOS for a tenth of the NMOS gate leakage} -80 -340 0 0 0.25 0.25 {}
T {16 fingers of 21.13 um: 338 um2 of gate, 4.00 pF extracted at tt, with 0.95 pF more from the Metal1 to Metal4 comb drawn over it and 58 fF of well junction} -80 -310 0 0 0.25 0.25 {}
T {The comb does not move with process or temperature, which narrows the spread to -3.2 to +2.9% of 5.0 pF (the gate alone moves -4.0 to +3.6%)} -80 -290 0 0 0.25 0.25 {}
T {RC corner by hand, as PSP is quasi-static: a finger's channel is 740 ohm end to end at tt (1038 ohm at slow, 105 C, 1.08 V) and, fed from both sides, acts as a twelfth of that} -80 -260 0 0 0.25 0.25 {}
T {on 0.26 pF: 16 ps (22 ps), and the gate's 21 squares of poly at 7 ohm, contacted at both ends, add 3 ps. Corner 8 GHz at tt, 6 GHz at worst} -80 -240 0 0 0.25 0.25 {}
