v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 0 0 0 {name=p0 lab=ib_tia}
C {opin.sym} -400 40 0 0 {name=p1 lab=ib_int}
C {opin.sym} -400 80 0 0 {name=p2 lab=iref_trim}
C {opin.sym} -400 120 0 0 {name=p3 lab=vcm1}
C {opin.sym} -400 160 0 0 {name=p4 lab=vcm2}
C {opin.sym} -400 200 0 0 {name=p5 lab=vg}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vss}
T {constant-gm core} 0 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M3 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l2 lab=vbn}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {mirror top, 10 uA at tt} 60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M4 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 420 -270 0 1 {name=l6 lab=vbp}
C {lab_pin.sym} 380 -300 0 0 {name=l7 lab=vbp}
C {lab_pin.sym} 420 -300 0 1 {name=l8 lab=vdd}
T {PMOS master of every output} 460 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=vbn}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
T {W/L 2 keeps the core in strong inversion} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=vbp}
C {lab_pin.sym} 420 30 0 1 {name=l14 lab=source}
C {lab_pin.sym} 380 0 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=vss}
T {four times M1} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 200 0 0 {name=RS w=1e-6 l=43e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 170 0 1 {name=l17 lab=source}
C {lab_pin.sym} 420 230 0 1 {name=l18 lab=vss}
T {11 kohm gives 10 uA at tt} 460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -300 0 0 {name=C4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -330 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 700 -270 0 1 {name=l20 lab=vbp}
T {holds vbp to vdd against supply tones} 740 -310 0 0 0.2 0.2 {}
T {start-up} 800 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MS1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 920 -270 0 1 {name=l22 lab=start}
C {lab_pin.sym} 880 -300 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 920 -300 0 1 {name=l24 lab=vdd}
T {weak pull-up, well under 1 uA} 960 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MS2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l25 lab=start}
C {lab_pin.sym} 920 30 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l27 lab=vbn}
C {lab_pin.sym} 920 0 0 1 {name=l28 lab=vss}
T {holds start low once the core runs} 960 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MS3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l29 lab=vbp}
C {lab_pin.sym} 1320 30 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l31 lab=start}
C {lab_pin.sym} 1320 0 0 1 {name=l32 lab=vss}
T {pulls vbp down from a dead core} 1360 -10 0 0 0.2 0.2 {}
T {common-mode references, vcm1 from a vdd divider and vcm2 from a copy of the core's diode} 1700 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1720 -300 0 0 {name=RA w=0.5e-6 l=165.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 -330 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1720 -270 0 1 {name=l34 lab=vcm1}
T {450 kohm} 1760 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1720 -100 0 0 {name=RC w=0.5e-6 l=55e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 -130 0 1 {name=l37 lab=vcm1}
C {lab_pin.sym} 1720 -70 0 1 {name=l38 lab=vss}
T {150 kohm, vcm1 at vdd / 4} 1760 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2020 -100 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 1 {name=l39 lab=vcm1}
C {lab_pin.sym} 2020 -70 0 1 {name=l40 lab=vss}
T {filters vcm1} 2060 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 100 0 0 {name=MCP l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1720 130 0 1 {name=l36 lab=vcm2}
C {lab_pin.sym} 1680 100 0 0 {name=l200 lab=vbp}
C {lab_pin.sym} 1720 100 0 1 {name=l201 lab=vdd}
T {copy of M3, the core current} 1760 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1720 300 0 0 {name=RCM w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 270 0 1 {name=l202 lab=vcm2}
C {lab_pin.sym} 1720 330 0 1 {name=l203 lab=cm_diode}
T {5 kohm, lifts vcm2 more at hot, where the core current is larger} 1760 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 500 0 0 {name=MCD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 470 0 1 {name=l204 lab=cm_diode}
C {lab_pin.sym} 1720 530 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 1680 500 0 0 {name=l206 lab=cm_diode}
C {lab_pin.sym} 1720 500 0 1 {name=l207 lab=vss}
T {matches M1} 1760 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2020 300 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l41 lab=vcm2}
C {lab_pin.sym} 2020 330 0 1 {name=l42 lab=vss}
T {filters vcm2} 2060 290 0 0 0.2 0.2 {}
T {squarer gate bias from a replica on its own source node} 2500 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -300 0 0 {name=MP3 l=1u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -330 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2520 -270 0 1 {name=l44 lab=vg}
C {lab_pin.sym} 2480 -300 0 0 {name=l45 lab=vbp}
C {lab_pin.sym} 2520 -300 0 1 {name=l46 lab=vdd}
T {2 uA} 2560 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=MR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l47 lab=vg}
C {lab_pin.sym} 2520 30 0 1 {name=l48 lab=replica_source}
C {lab_pin.sym} 2480 0 0 0 {name=l49 lab=vg}
C {lab_pin.sym} 2520 0 0 1 {name=l50 lab=vss}
T {squarer device scaled to 2 uA, V_GT about 50 mV at tt} 2560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 -300 0 0 {name=RT w=1e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 -330 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 2900 -270 0 1 {name=l52 lab=replica_source}
T {52 kohm} 2940 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 0 0 0 {name=RR w=1e-6 l=47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 -30 0 1 {name=l53 lab=replica_source}
C {lab_pin.sym} 2900 30 0 1 {name=l54 lab=vss}
T {12 kohm, with RT and the replica current holds the channel level of the squarer} 2940 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 200 0 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 170 0 1 {name=l55 lab=vg}
C {lab_pin.sym} 2500 230 0 1 {name=l56 lab=vss}
T {filters vg} 2540 190 0 0 0.2 0.2 {}
T {OTA references} 3200 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l57 lab=ib_tia}
C {lab_pin.sym} 3220 30 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 3180 0 0 0 {name=l59 lab=vbn}
C {lab_pin.sym} 3220 0 0 1 {name=l60 lab=vss}
T {copy of M1, 10 uA to ota_tia} 3260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=MN2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l61 lab=ib_int}
C {lab_pin.sym} 3620 30 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 3580 0 0 0 {name=l63 lab=vbn}
C {lab_pin.sym} 3620 0 0 1 {name=l64 lab=vss}
T {copy of M1, 10 uA to ota_int} 3660 -10 0 0 0.2 0.2 {}
T {trim unit reference, V_GS of MTH across rppd, independent of vdd} 4000 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -300 0 0 {name=MTP1 l=4u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -330 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 4020 -270 0 1 {name=l82 lab=trim_top}
C {lab_pin.sym} 3980 -300 0 0 {name=l83 lab=trim_top}
C {lab_pin.sym} 4020 -300 0 1 {name=l84 lab=vdd}
T {diode of the loop current, 2.1 uA at tt} 4060 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -300 0 0 {name=MTP2 l=4u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -330 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 4420 -270 0 1 {name=l86 lab=follow}
C {lab_pin.sym} 4380 -300 0 0 {name=l87 lab=trim_top}
C {lab_pin.sym} 4420 -300 0 1 {name=l88 lab=vdd}
T {copies it into MTH} 4460 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=MTF l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=l89 lab=trim_top}
C {lab_pin.sym} 4020 30 0 1 {name=l90 lab=xref}
C {lab_pin.sym} 3980 0 0 0 {name=l91 lab=follow}
C {lab_pin.sym} 4020 0 0 1 {name=l92 lab=vss}
T {follower, holds V_GS(MTH) across RTR} 4060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 0 0 0 {name=MTH l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 1 {name=l93 lab=follow}
C {lab_pin.sym} 4420 30 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 4380 0 0 0 {name=l95 lab=xref}
C {lab_pin.sym} 4420 0 0 1 {name=l96 lab=vss}
T {V_GS at 2 uA per square, 0.35 V at tt, spreads over the corners as RTR x CINT does} 4460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4000 200 0 0 {name=RTR w=0.5e-6 l=265e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 170 0 1 {name=l97 lab=xref}
C {lab_pin.sym} 4000 230 0 1 {name=l98 lab=vss}
T {133 kohm, the same poly as RIN; a step of about 9% of the signal keeps the offset spread inside the range} 4040 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -300 0 0 {name=MS4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -330 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 4820 -270 0 1 {name=l100 lab=trim_start}
C {lab_pin.sym} 4780 -300 0 0 {name=l101 lab=vbp}
C {lab_pin.sym} 4820 -300 0 1 {name=l102 lab=vdd}
T {weak pull-up mirrored from the core, under 0.1 uA} 4860 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 0 0 0 {name=MS5 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 1 {name=l103 lab=trim_start}
C {lab_pin.sym} 4820 30 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 4780 0 0 0 {name=l105 lab=xref}
C {lab_pin.sym} 4820 0 0 1 {name=l106 lab=vss}
T {holds trim_start low once the loop runs} 4860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 0 0 0 {name=MS6 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 -30 0 1 {name=l107 lab=trim_top}
C {lab_pin.sym} 5220 30 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 5180 0 0 0 {name=l109 lab=trim_start}
C {lab_pin.sym} 5220 0 0 1 {name=l110 lab=vss}
T {pulls trim_top down from a dead loop} 5260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -300 0 0 {name=MTO l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -330 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 5620 -270 0 1 {name=l112 lab=mirror_top}
C {lab_pin.sym} 5580 -300 0 0 {name=l113 lab=trim_top}
C {lab_pin.sym} 5620 -300 0 1 {name=l114 lab=vdd}
T {a sixteenth of the loop current} 5660 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -100 0 0 {name=MTOC l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -130 0 1 {name=l115 lab=mirror_top}
C {lab_pin.sym} 5620 -70 0 1 {name=l116 lab=trim_mirror}
C {lab_pin.sym} 5580 -100 0 0 {name=l117 lab=trim_top}
C {lab_pin.sym} 5620 -100 0 1 {name=l118 lab=vdd}
T {cascode in weak inversion on trim_top, so MTO's drain keeps a fixed distance to vdd} 5660 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 100 0 0 {name=MTM l=2u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 70 0 1 {name=l119 lab=trim_mirror}
C {lab_pin.sym} 5620 130 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 5580 100 0 0 {name=l121 lab=trim_mirror}
C {lab_pin.sym} 5620 100 0 1 {name=l122 lab=vss}
T {diode of the output mirror, eight fingers like MTS} 5660 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 100 0 0 {name=MTS l=2u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 70 0 1 {name=l123 lab=sink_cascode}
C {lab_pin.sym} 6020 130 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 5980 100 0 0 {name=l125 lab=trim_mirror}
C {lab_pin.sym} 6020 100 0 1 {name=l126 lab=vss}
T {iref_trim, 150 nA at tt for a 13.5 mV step} 6060 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 -100 0 0 {name=MTSC l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 -130 0 1 {name=l127 lab=iref_trim}
C {lab_pin.sym} 6020 -70 0 1 {name=l128 lab=sink_cascode}
C {lab_pin.sym} 5980 -100 0 0 {name=l129 lab=follow}
C {lab_pin.sym} 6020 -100 0 1 {name=l130 lab=vss}
T {cascode on follow, the DAC's gate moves with vdd} 6060 -110 0 0 0.2 0.2 {}
T {trim DAC start-up kick: pulls the DAC's mirror gate down until the units reach about 84% of their current} 6600 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 -300 0 0 {name=MKS l=4u w=14u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6620 -330 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 6620 -270 0 1 {name=l132 lab=sense}
C {lab_pin.sym} 6580 -300 0 0 {name=l133 lab=iref_trim}
C {lab_pin.sym} 6620 -300 0 1 {name=l134 lab=vdd}
T {fourteen copies of a DAC unit} 6660 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 -100 0 0 {name=MKRC l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 -130 0 1 {name=l135 lab=sense}
C {lab_pin.sym} 6620 -70 0 1 {name=l136 lab=compare_cascode}
C {lab_pin.sym} 6580 -100 0 0 {name=l137 lab=follow}
C {lab_pin.sym} 6620 -100 0 1 {name=l138 lab=vss}
T {cascode on follow} 6660 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 100 0 0 {name=MKR l=2u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 70 0 1 {name=l139 lab=compare_cascode}
C {lab_pin.sym} 6620 130 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 6580 100 0 0 {name=l141 lab=trim_mirror}
C {lab_pin.sym} 6620 100 0 1 {name=l142 lab=vss}
T {two fingers of MTS, 0.89 of what MKS carries once settled} 6660 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 -300 0 0 {name=MKD l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 -330 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 7020 -270 0 1 {name=l144 lab=sense}
C {lab_pin.sym} 6980 -300 0 0 {name=l145 lab=sense}
C {lab_pin.sym} 7020 -300 0 1 {name=l146 lab=vdd}
T {carries what MKS falls short of MKR} 7060 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7400 -300 0 0 {name=MKC l=0.5u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7420 -330 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 7420 -270 0 1 {name=l148 lab=kick}
C {lab_pin.sym} 7380 -300 0 0 {name=l149 lab=sense}
C {lab_pin.sym} 7420 -300 0 1 {name=l150 lab=vdd}
T {eight times the shortfall} 7460 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 100 0 0 {name=MKZ l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 70 0 1 {name=l151 lab=kick}
C {lab_pin.sym} 7020 130 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 6980 100 0 0 {name=l153 lab=trim_mirror}
C {lab_pin.sym} 7020 100 0 1 {name=l154 lab=vss}
T {one finger of MTS, holds kick at vss while MKC gives less, so MKK releases fully} 7060 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7400 100 0 0 {name=MKN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7420 70 0 1 {name=l155 lab=kick}
C {lab_pin.sym} 7420 130 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 7380 100 0 0 {name=l157 lab=kick}
C {lab_pin.sym} 7420 100 0 1 {name=l158 lab=vss}
T {diode for MKK} 7460 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7800 100 0 0 {name=MKK l=0.45u w=1.5u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7820 70 0 1 {name=l159 lab=iref_trim}
C {lab_pin.sym} 7820 130 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 7780 100 0 0 {name=l161 lab=kick}
C {lab_pin.sym} 7820 100 0 1 {name=l162 lab=vss}
T {pulls up to 1.4 uA from the DAC gate, thick oxide so it leaks nothing once released} 7860 90 0 0 0.2 0.2 {}
