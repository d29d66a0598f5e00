v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -340 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -310 0 0 {name=p3 lab=ENI}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=ENB}
C {ipin.sym} -400 -250 0 0 {name=p5 lab=CHGI}
C {ipin.sym} -400 -220 0 0 {name=p6 lab=CHGB}
C {ipin.sym} -400 -190 0 0 {name=p7 lab=TRIM0}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=TRIM1}
C {ipin.sym} -400 -130 0 0 {name=p9 lab=TRIM2}
C {opin.sym} -400 -100 0 0 {name=p10 lab=VPT}
C {opin.sym} -400 -40 0 0 {name=p12 lab=VPF}
C {opin.sym} -400 -10 0 0 {name=p13 lab=VB}
C {opin.sym} -400 20 0 0 {name=p14 lab=VCAS}
C {opin.sym} -400 50 0 0 {name=p15 lab=VBF}
T {Beta multiplier} -200 -440 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=MPA l=1u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 -300 0 0 {name=l2 sig_type=std_logic lab=vp}
C {lab_pin.sym} -180 -270 0 1 {name=l3 sig_type=std_logic lab=vp}
C {lab_pin.sym} -180 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {diode side, about 33 uA at tt} -80 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -180 0 0 {name=MPB l=1u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -210 0 1 {name=l5 sig_type=std_logic lab=sb}
C {lab_pin.sym} -220 -180 0 0 {name=l6 sig_type=std_logic lab=vp}
C {lab_pin.sym} -180 -150 0 1 {name=l7 sig_type=std_logic lab=vn}
C {lab_pin.sym} -180 -180 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {K = 4, so gm of MPA is 1/Rs} -80 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -200 -60 0 0 {name=RS w=1e-6 l=6.82e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -90 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -200 -30 0 1 {name=l10 sig_type=std_logic lab=sx}
T {Rs, rppd like the loads} -80 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} -200 60 0 0 {name=RST w=2e-6 l=1.1e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 30 0 1 {name=l11 sig_type=std_logic lab=sx}
C {lab_pin.sym} -200 90 0 1 {name=l12 sig_type=std_logic lab=sb}
T {a third of Rs in rhigh, so the current rises when hot} -80 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 180 0 0 {name=MNAC l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 150 0 1 {name=l13 sig_type=std_logic lab=vp}
C {lab_pin.sym} -220 180 0 0 {name=l14 sig_type=std_logic lab=vcg}
C {lab_pin.sym} -180 210 0 1 {name=l15 sig_type=std_logic lab=vpa}
C {lab_pin.sym} -180 180 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {cascode: vp follows VDD, the drain of MNA does not} -80 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 300 0 0 {name=MNA l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 270 0 1 {name=l17 sig_type=std_logic lab=vpa}
C {lab_pin.sym} -220 300 0 0 {name=l18 sig_type=std_logic lab=vn}
C {lab_pin.sym} -180 330 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 300 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {twin of MNB} -80 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 420 0 0 {name=MNB l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 390 0 1 {name=l21 sig_type=std_logic lab=vn}
C {lab_pin.sym} -220 420 0 0 {name=l22 sig_type=std_logic lab=vn}
C {lab_pin.sym} -180 450 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 420 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {1u/2u units like every vn sink, low VGS leaves MPB in saturation when hot} -80 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 540 0 0 {name=MPX l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 510 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 540 0 0 {name=l26 sig_type=std_logic lab=vp}
C {lab_pin.sym} -180 570 0 1 {name=l27 sig_type=std_logic lab=vcg}
C {lab_pin.sym} -180 540 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {Iref/6 for the cascode bias} -80 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 660 0 0 {name=MNCD l=3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 630 0 1 {name=l29 sig_type=std_logic lab=vcg}
C {lab_pin.sym} -220 660 0 0 {name=l30 sig_type=std_logic lab=vcg}
C {lab_pin.sym} -180 690 0 1 {name=l31 sig_type=std_logic lab=vcx}
C {lab_pin.sym} -180 660 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {vcg is a unit VGS above vcx} -80 640 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} -200 780 0 0 {name=RX w=1e-6 l=30e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 750 0 1 {name=l33 sig_type=std_logic lab=vcx}
C {lab_pin.sym} -200 810 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {lifts vcg so MNA and the sinks keep about 0.3 V, less when hot as rhigh falls} -80 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 900 0 0 {name=MOFG l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 870 0 1 {name=l35 sig_type=std_logic lab=vcg}
C {lab_pin.sym} -220 900 0 0 {name=l36 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -180 930 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 900 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {cascode bias to VSS in standby} -80 880 0 0 0.25 0.25 {}
T {Start-up and power-down} 400 -440 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MSIP l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l40 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 420 -270 0 1 {name=l41 sig_type=std_logic lab=su}
C {lab_pin.sym} 420 -300 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {weak pull-up} 520 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -180 0 0 {name=MSIN l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -210 0 1 {name=l43 sig_type=std_logic lab=su}
C {lab_pin.sym} 380 -180 0 0 {name=l44 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 420 -150 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -180 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {senses the string, so the injector is off hard once current flows} 520 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=MSU1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l47 sig_type=std_logic lab=vp}
C {lab_pin.sym} 380 -60 0 0 {name=l48 sig_type=std_logic lab=su}
C {lab_pin.sym} 420 -30 0 1 {name=l49 sig_type=std_logic lab=sux}
C {lab_pin.sym} 420 -60 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {injector pulls vp down} 520 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MSU2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l51 sig_type=std_logic lab=sux}
C {lab_pin.sym} 380 60 0 0 {name=l52 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 420 90 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 60 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {no injector current in standby} 520 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 180 0 0 {name=MOFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 150 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 180 0 0 {name=l56 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 420 210 0 1 {name=l57 sig_type=std_logic lab=vp}
C {lab_pin.sym} 420 180 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {clamp vp to VDD in standby} 520 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MOFN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l59 sig_type=std_logic lab=vn}
C {lab_pin.sym} 380 300 0 0 {name=l60 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 420 330 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {clamp vn to VSS in standby} 520 280 0 0 0.25 0.25 {}
T {Tail line with trim} 1000 -440 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MPTD l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -300 0 0 {name=l64 sig_type=std_logic lab=vptr}
C {lab_pin.sym} 1020 -270 0 1 {name=l65 sig_type=std_logic lab=tcr}
C {lab_pin.sym} 1020 -300 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {1/8 of the tail, same L and 10 um fingers} 1120 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -180 0 0 {name=MPTDC l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -210 0 1 {name=l67 sig_type=std_logic lab=tcr}
C {lab_pin.sym} 980 -180 0 0 {name=l68 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1020 -150 0 1 {name=l69 sig_type=std_logic lab=vptr}
C {lab_pin.sym} 1020 -180 0 1 {name=l70 sig_type=std_logic lab=tcr}
T {a quarter of M1 on VB, well on its source, so tcr copies ts and MPTD works at the tail VSD} 1120 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -60 0 0 {name=MNTC l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -90 0 1 {name=l71 sig_type=std_logic lab=vptr}
C {lab_pin.sym} 980 -60 0 0 {name=l72 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 1020 -30 0 1 {name=l73 sig_type=std_logic lab=xs}
C {lab_pin.sym} 1020 -60 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {holds the sink VDS off VDD; on vcg, since vnc leaves the sinks in triode when cold} 1120 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=MTB l=2u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l75 sig_type=std_logic lab=xs}
C {lab_pin.sym} 980 60 0 0 {name=l76 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1020 90 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 60 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {base, 3 units of 1u/2u, so codes 1 to 6 span 2.25 in current} 1120 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 180 0 0 {name=MT0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 150 0 1 {name=l79 sig_type=std_logic lab=xs}
C {lab_pin.sym} 980 180 0 0 {name=l80 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1020 210 0 1 {name=l81 sig_type=std_logic lab=t0}
C {lab_pin.sym} 1020 180 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {bit 0, 1 unit} 1120 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MT0S l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l83 sig_type=std_logic lab=t0}
C {lab_pin.sym} 980 300 0 0 {name=l84 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1020 330 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 300 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 420 0 0 {name=MT1 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 390 0 1 {name=l87 sig_type=std_logic lab=xs}
C {lab_pin.sym} 980 420 0 0 {name=l88 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1020 450 0 1 {name=l89 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1020 420 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {bit 1, 2 units} 1120 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 540 0 0 {name=MT1S l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 510 0 1 {name=l91 sig_type=std_logic lab=t1}
C {lab_pin.sym} 980 540 0 0 {name=l92 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1020 570 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 540 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 660 0 0 {name=MT2 l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l95 sig_type=std_logic lab=xs}
C {lab_pin.sym} 980 660 0 0 {name=l96 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1020 690 0 1 {name=l97 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1020 660 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {bit 2, 4 units} 1120 640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 780 0 0 {name=MT2S l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 750 0 1 {name=l99 sig_type=std_logic lab=t2}
C {lab_pin.sym} 980 780 0 0 {name=l100 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1020 810 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 780 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 1000 900 0 0 {name=RTF w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 870 0 1 {name=l103 sig_type=std_logic lab=vptr}
C {lab_pin.sym} 1000 930 0 1 {name=l104 sig_type=std_logic lab=VPT}
T {filter, 120 kohm, against low-frequency ripple through the tail line} 1120 880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1020 0 0 {name=MCT l=5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 990 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 1020 0 0 {name=l106 sig_type=std_logic lab=VPT}
C {lab_pin.sym} 1020 1050 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1020 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {0.7 pF to VDD, tail gate holds its VGS} 1120 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1140 0 0 {name=MCHT l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1110 0 1 {name=l109 sig_type=std_logic lab=VPT}
C {lab_pin.sym} 980 1140 0 0 {name=l110 sig_type=std_logic lab=CHGB}
C {lab_pin.sym} 1020 1170 0 1 {name=l111 sig_type=std_logic lab=vptr}
C {lab_pin.sym} 1020 1140 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {shorts the filter under CHG; 16 um, since the 1 um tail gate holds four times the charge} 1120 1120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1260 0 0 {name=MOFT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 1260 0 0 {name=l114 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1020 1290 0 1 {name=l115 sig_type=std_logic lab=VPT}
C {lab_pin.sym} 1020 1260 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {tail off in standby} 1120 1240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1380 0 0 {name=MOFTR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1350 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 1380 0 0 {name=l118 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1020 1410 0 1 {name=l119 sig_type=std_logic lab=vptr}
C {lab_pin.sym} 1020 1380 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {Replica chains switch} 1600 -440 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MENB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -300 0 0 {name=l122 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1620 -270 0 1 {name=l123 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1620 -300 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {opens the chains from VDD in standby} 1720 -320 0 0 0.25 0.25 {}
T {Follower source line} 2200 -440 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -300 0 0 {name=MPSD l=0.5u w=18u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 -300 0 0 {name=l144 sig_type=std_logic lab=vpfr}
C {lab_pin.sym} 2220 -270 0 1 {name=l145 sig_type=std_logic lab=vpfr}
C {lab_pin.sym} 2220 -300 0 1 {name=l146 sig_type=std_logic lab=VDD}
T {1/20 of Isrc} 2320 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -180 0 0 {name=MPSN l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -210 0 1 {name=l147 sig_type=std_logic lab=vpfr}
C {lab_pin.sym} 2180 -180 0 0 {name=l148 sig_type=std_logic lab=vn}
C {lab_pin.sym} 2220 -150 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 -180 0 1 {name=l150 sig_type=std_logic lab=VSS}
T {Iref into the diode} 2320 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2200 -60 0 0 {name=RFF w=0.5e-6 l=10e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -90 0 1 {name=l151 sig_type=std_logic lab=vpfr}
C {lab_pin.sym} 2200 -30 0 1 {name=l152 sig_type=std_logic lab=VPF}
T {filter, 30 kohm, settles within the enable time} 2320 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 60 0 0 {name=MCF l=5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 60 0 0 {name=l154 sig_type=std_logic lab=VPF}
C {lab_pin.sym} 2220 90 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 60 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {3 pF to VDD, swamps Isrc Cgd} 2320 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 180 0 0 {name=MCHF l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 150 0 1 {name=l157 sig_type=std_logic lab=VPF}
C {lab_pin.sym} 2180 180 0 0 {name=l158 sig_type=std_logic lab=CHGB}
C {lab_pin.sym} 2220 210 0 1 {name=l159 sig_type=std_logic lab=vpfr}
C {lab_pin.sym} 2220 180 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {shorts the filter under CHG} 2320 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 300 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 270 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 300 0 0 {name=l162 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 2220 330 0 1 {name=l163 sig_type=std_logic lab=VPF}
C {lab_pin.sym} 2220 300 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {Isrc off in standby} 2320 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 420 0 0 {name=MOFFR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 390 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 420 0 0 {name=l166 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 2220 450 0 1 {name=l167 sig_type=std_logic lab=vpfr}
C {lab_pin.sym} 2220 420 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {Input and cascode bias string} 2800 -440 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -300 0 0 {name=MPS l=1u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -330 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 -300 0 0 {name=l170 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2820 -270 0 1 {name=l171 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 2820 -300 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {Iref copy, a twin of MPA so vp stays lightly loaded} 2920 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2800 -180 0 0 {name=R0 w=1e-6 l=54.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -210 0 1 {name=l173 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 2800 -150 0 1 {name=l174 sig_type=std_logic lab=VB}
T {top of the string, which the start-up senses; takes up what RC gives away} 2920 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2800 -60 0 0 {name=RB w=1e-6 l=4.15e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -90 0 1 {name=l175 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2800 -30 0 1 {name=l176 sig_type=std_logic lab=VCAS}
T {pair VSD, rhigh so the drop holds over temperature} 2920 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2800 60 0 0 {name=RC w=1e-6 l=9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 30 0 1 {name=l177 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 2800 90 0 1 {name=l178 sig_type=std_logic lab=VSS}
T {cascode gate, about 0.07 V at tt, low enough to leave the pair 13 mV at code 0 at slow, fast passives, 105 C and 1.08 V} 2920 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 180 0 0 {name=MOFB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 150 0 1 {name=l179 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2780 180 0 0 {name=l180 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2820 210 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 180 0 1 {name=l182 sig_type=std_logic lab=VSS}
T {inputs to VSS in standby} 2920 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MOFC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l183 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 2780 300 0 0 {name=l184 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2820 330 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 300 0 1 {name=l186 sig_type=std_logic lab=VSS}
T {Follower bias replica} 3400 -440 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 3400 -300 0 0 {name=RFB w=1e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 -330 0 1 {name=l187 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 3400 -270 0 1 {name=l188 sig_type=std_logic lab=sf}
T {VDD-OUT at Isrc VDSAT plus the 0.2 V that OUT moves against VDD under a 30 mV droop} 3520 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -180 0 0 {name=MPF l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -210 0 1 {name=l189 sig_type=std_logic lab=sf}
C {lab_pin.sym} 3380 -180 0 0 {name=l190 sig_type=std_logic lab=VBF}
C {lab_pin.sym} 3420 -150 0 1 {name=l191 sig_type=std_logic lab=VBF}
C {lab_pin.sym} 3420 -180 0 1 {name=l192 sig_type=std_logic lab=sf}
T {follower replica, well on its source} 3520 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -60 0 0 {name=MNF l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -90 0 1 {name=l193 sig_type=std_logic lab=VBF}
C {lab_pin.sym} 3380 -60 0 0 {name=l194 sig_type=std_logic lab=vn}
C {lab_pin.sym} 3420 -30 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 -60 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {Iref sink} 3520 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 60 0 0 {name=MOFBF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 30 0 1 {name=l197 sig_type=std_logic lab=VBF}
C {lab_pin.sym} 3380 60 0 0 {name=l198 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3420 90 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 60 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {follower gate to VSS in standby} 3520 40 0 0 0.25 0.25 {}
