v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 320 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} 920 -300 0 1 {name=p2 lab=inn}
C {opin.sym} 1260 -220 0 0 {name=p3 lab=outp}
C {opin.sym} 100 -220 0 0 {name=p4 lab=outn}
C {opin.sym} 3000 -200 0 0 {name=p5 lab=cmc_out}
C {ipin.sym} -500 780 0 0 {name=p6 lab=cmc_in}
C {ipin.sym} -500 840 0 0 {name=p7 lab=vcm}
C {iopin.sym} -500 600 0 1 {name=p8 lab=ib}
C {iopin.sym} -500 -500 0 1 {name=p9 lab=vdd}
C {iopin.sym} -500 200 0 1 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 460 0 0 {name=M_bias_diode l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 460 0 0 {name=M_nbias_source l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 650 0 0 {name=M_nbias_replica_cascode l=0.8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 800 0 0 {name=M_nbias_replica l=4u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 510 460 0 0 {name=M_ncascode_source l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 510 700 0 0 {name=M_ncascode_diode l=0.9u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 460 0 0 {name=M_pcascode_diode l=1u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 800 0 0 {name=M_pcascode_sink l=4u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -440 0 0 {name=M_tail l=1u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M_input_p l=0.4u w=96u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -300 0 1 {name=M_input_n l=0.4u w=96u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=M_top_source_n l=1u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M_pcascode_n l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -130 0 0 {name=M_ncascode_n l=0.8u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M_sink_n l=4u w=84u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 60 0 0 {name=M_sink_cm_n l=1u w=7.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -440 0 1 {name=M_top_source_p l=1u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 1 {name=M_pcascode_p l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -130 0 1 {name=M_ncascode_p l=0.8u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 1 {name=M_sink_p l=4u w=84u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 60 0 1 {name=M_sink_cm_p l=1u w=7.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 -440 0 0 {name=M_cm_tail_a l=1u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -300 0 0 {name=M_cm_sense_a l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -300 0 1 {name=M_cm_reference_a l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 -440 0 0 {name=M_cm_tail_b l=1u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -300 0 0 {name=M_cm_reference_b l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -300 0 1 {name=M_cm_sense_b l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -60 0 1 {name=M_cm_dump l=1u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2370 -60 0 0 {name=M_cm_load l=1u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -500 400 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -500 1100 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -320 460 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 560 0 1 {name=l4 lab=nbias}
C {lab_pin.sym} 120 730 0 1 {name=l5 lab=nbias_replica}
C {lab_pin.sym} 0 460 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 0 650 0 0 {name=l7 lab=ncascode}
C {lab_pin.sym} 0 800 0 0 {name=l8 lab=nbias}
C {lab_pin.sym} 80 460 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 80 650 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 80 800 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 570 560 0 1 {name=l12 lab=ncascode}
C {lab_pin.sym} 450 460 0 0 {name=l13 lab=ib}
C {lab_pin.sym} 530 460 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 530 700 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 650 0 1 {name=l16 lab=pcascode}
C {lab_pin.sym} 1100 800 0 0 {name=l17 lab=nbias}
C {lab_pin.sym} 1180 460 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1180 800 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 540 -440 0 0 {name=l20 lab=ib}
C {lab_pin.sym} 620 -440 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 520 -370 0 1 {name=l22 lab=tail}
C {lab_pin.sym} 420 -300 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 820 -300 0 0 {name=l24 lab=tail}
C {lab_pin.sym} 60 -370 0 1 {name=l25 lab=top_n}
C {lab_pin.sym} 340 -40 0 1 {name=l26 lab=fold_n}
C {lab_pin.sym} -60 -440 0 0 {name=l27 lab=ib}
C {lab_pin.sym} -60 -300 0 0 {name=l28 lab=pcascode}
C {lab_pin.sym} -60 -130 0 0 {name=l29 lab=ncascode}
C {lab_pin.sym} -60 60 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 180 60 0 0 {name=l31 lab=cmc_in}
C {lab_pin.sym} 20 -440 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 20 -130 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 260 60 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1140 -370 0 0 {name=l37 lab=top_p}
C {lab_pin.sym} 880 -40 0 0 {name=l38 lab=fold_p}
C {lab_pin.sym} 1260 -440 0 1 {name=l39 lab=ib}
C {lab_pin.sym} 1260 -300 0 1 {name=l40 lab=pcascode}
C {lab_pin.sym} 1260 -130 0 1 {name=l41 lab=ncascode}
C {lab_pin.sym} 1260 60 0 1 {name=l42 lab=nbias}
C {lab_pin.sym} 1020 60 0 1 {name=l43 lab=cmc_in}
C {lab_pin.sym} 1180 -440 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 1180 -300 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1180 -130 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1180 60 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 940 60 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 1990 -440 0 0 {name=l49 lab=ib}
C {lab_pin.sym} 2070 -440 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1960 -370 0 1 {name=l51 lab=cm_tail_a}
C {lab_pin.sym} 1920 -300 0 1 {name=l52 lab=cm_tail_a}
C {lab_pin.sym} 2180 -300 0 0 {name=l53 lab=cm_tail_a}
C {lab_pin.sym} 2590 -440 0 0 {name=l54 lab=ib}
C {lab_pin.sym} 2670 -440 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 2560 -370 0 1 {name=l56 lab=cm_tail_b}
C {lab_pin.sym} 2520 -300 0 1 {name=l57 lab=cm_tail_b}
C {lab_pin.sym} 2780 -300 0 0 {name=l58 lab=cm_tail_b}
C {lab_pin.sym} 1840 -300 0 0 {name=l59 lab=outp}
C {lab_pin.sym} 2260 -300 0 1 {name=l60 lab=vcm}
C {lab_pin.sym} 2440 -300 0 0 {name=l61 lab=vcm}
C {lab_pin.sym} 2860 -300 0 1 {name=l62 lab=outn}
C {lab_pin.sym} 2780 -240 0 1 {name=l63 lab=cm_sense}
C {lab_pin.sym} 1920 -160 0 0 {name=l64 lab=cm_sense}
C {lab_pin.sym} 1920 -60 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 2390 -60 0 1 {name=l66 lab=vss}
N -500 -500 20 -500 {}
N 20 -500 620 -500 {}
N 620 -500 1180 -500 {}
N 1180 -500 2070 -500 {}
N 2070 -500 2670 -500 {}
N 2670 -500 3100 -500 {}
N -500 200 20 200 {}
N 20 200 260 200 {}
N 260 200 940 200 {}
N 940 200 1180 200 {}
N 1180 200 1920 200 {}
N 1920 200 2390 200 {}
N 2390 200 3100 200 {}
N -500 400 -320 400 {}
N -320 400 80 400 {}
N 80 400 530 400 {}
N 530 400 1180 400 {}
N 1180 400 1300 400 {}
N -500 1100 80 1100 {}
N 80 1100 530 1100 {}
N 530 1100 1180 1100 {}
N 1180 1100 1300 1100 {}
N -320 400 -320 430 {}
N -380 460 -360 460 {}
N -380 460 -380 520 {}
N -380 520 -320 520 {}
N -320 490 -320 520 {}
N -320 520 -320 600 {}
N -500 600 -320 600 {}
N 80 400 80 430 {}
N 80 830 80 1100 {}
N 80 490 80 560 {}
N 80 560 80 620 {}
N 80 560 120 560 {}
N 80 680 80 730 {}
N 80 730 80 770 {}
N 80 730 120 730 {}
N 0 460 40 460 {}
N 0 650 40 650 {}
N 0 800 40 800 {}
N 530 400 530 430 {}
N 530 730 530 1100 {}
N 530 490 530 560 {}
N 530 560 530 610 {}
N 530 610 530 670 {}
N 470 700 490 700 {}
N 470 610 470 700 {}
N 470 610 530 610 {}
N 530 560 570 560 {}
N 450 460 490 460 {}
N 1180 400 1180 430 {}
N 1180 830 1180 1100 {}
N 1180 490 1180 550 {}
N 1180 550 1180 650 {}
N 1180 650 1180 770 {}
N 1120 460 1140 460 {}
N 1120 460 1120 550 {}
N 1120 550 1180 550 {}
N 1180 650 1220 650 {}
N 1100 800 1140 800 {}
N 620 -500 620 -470 {}
N 540 -440 580 -440 {}
N 620 -410 620 -370 {}
N 420 -370 520 -370 {}
N 520 -370 620 -370 {}
N 620 -370 820 -370 {}
N 420 -370 420 -330 {}
N 820 -370 820 -330 {}
N 320 -300 380 -300 {}
N 860 -300 920 -300 {}
N 20 -500 20 -470 {}
N 20 90 20 200 {}
N 260 90 260 200 {}
N 20 -410 20 -370 {}
N 20 -370 20 -330 {}
N 20 -370 60 -370 {}
N 20 -270 20 -220 {}
N 20 -220 20 -160 {}
N 20 -100 20 -40 {}
N 20 -40 20 30 {}
N 420 -270 420 -40 {}
N 260 -40 340 -40 {}
N 340 -40 420 -40 {}
N 20 -40 260 -40 {}
N 260 -40 260 30 {}
N 20 -220 100 -220 {}
N -60 -440 -20 -440 {}
N -60 -300 -20 -300 {}
N -60 -130 -20 -130 {}
N -60 60 -20 60 {}
N 180 60 220 60 {}
N 1180 -500 1180 -470 {}
N 1180 90 1180 200 {}
N 940 90 940 200 {}
N 1180 -410 1180 -370 {}
N 1180 -370 1180 -330 {}
N 1140 -370 1180 -370 {}
N 1180 -270 1180 -220 {}
N 1180 -220 1180 -160 {}
N 1180 -100 1180 -40 {}
N 1180 -40 1180 30 {}
N 820 -270 820 -40 {}
N 820 -40 880 -40 {}
N 880 -40 940 -40 {}
N 940 -40 1180 -40 {}
N 940 -40 940 30 {}
N 1180 -220 1260 -220 {}
N 1220 -440 1260 -440 {}
N 1220 -300 1260 -300 {}
N 1220 -130 1260 -130 {}
N 1220 60 1260 60 {}
N 980 60 1020 60 {}
N 2070 -500 2070 -470 {}
N 1990 -440 2030 -440 {}
N 2070 -410 2070 -370 {}
N 1920 -370 1920 -330 {}
N 1920 -370 1960 -370 {}
N 1960 -370 2070 -370 {}
N 2070 -370 2180 -370 {}
N 2180 -370 2180 -330 {}
N 2670 -500 2670 -470 {}
N 2590 -440 2630 -440 {}
N 2670 -410 2670 -370 {}
N 2520 -370 2520 -330 {}
N 2520 -370 2560 -370 {}
N 2560 -370 2670 -370 {}
N 2670 -370 2780 -370 {}
N 2780 -370 2780 -330 {}
N 1840 -300 1880 -300 {}
N 2220 -300 2260 -300 {}
N 2440 -300 2480 -300 {}
N 2820 -300 2860 -300 {}
N 1920 -270 1920 -160 {}
N 1920 -160 1920 -120 {}
N 1920 -120 1920 -90 {}
N 1960 -120 1960 -60 {}
N 1920 -120 1960 -120 {}
N 2780 -270 2780 -240 {}
N 2180 -270 2180 -200 {}
N 2180 -200 2390 -200 {}
N 2390 -200 2520 -200 {}
N 2520 -200 3000 -200 {}
N 2520 -270 2520 -200 {}
N 2390 -200 2390 -120 {}
N 2390 -120 2390 -90 {}
N 2330 -60 2350 -60 {}
N 2330 -120 2330 -60 {}
N 2330 -120 2390 -120 {}
N 1920 -30 1920 200 {}
N 2390 -30 2390 200 {}
T {takes the 10 uA bias current, unit pmos of every mirror} -300 540 0 0 0.2 0.2 {}
T {one unit into the nmos replica stack} 170 450 0 0 0.2 0.2 {}
T {nmos cascode at 10 uA, same current density} 170 640 0 0 0.2 0.2 {}
T {one finger of the sink at the folding node level} 170 790 0 0 0.2 0.2 {}
T {one unit into the cascode diode} 620 450 0 0 0.2 0.2 {}
T {narrow diode, puts the folding node 25 to 40 mV above the sink saturation voltage} 620 690 0 0 0.2 0.2 {}
T {narrow diode, leaves 60 mV of margin on the top sources} 1270 450 0 0 0.2 0.2 {}
T {one sink unit, 10 uA} 1270 790 0 0 0.2 0.2 {}
T {12 units, 120 uA} 710 -450 0 0 0.2 0.2 {}
T {weak inversion for gm 1.1 mS, 38 um2 for offset, body on source for headroom} 450 -250 0 0 0.2 0.2 {}
T {matched to M_input_p} 450 -225 0 0 0.2 0.2 {}
T {3 units, 30 uA} -240 -450 0 1 0.2 0.2 {}
T {short for a high pole, gm/gds above 50} -240 -310 0 1 0.2 0.2 {}
T {weak inversion for a low floor, gm 0.5 mS for the folding pole} -240 -140 0 1 0.2 0.2 {}
T {7 units, 72 uA, long for gain and offset} -240 50 0 1 0.2 0.2 {}
T {7.5/12 of M_cm_load, about 17 uA, short to keep the control pole high} 180 110 0 0 0.2 0.2 {}
T {3 units, 30 uA} 1440 -450 0 0 0.2 0.2 {}
T {short for a high pole, gm/gds above 50} 1440 -310 0 0 0.2 0.2 {}
T {weak inversion for a low floor, gm 0.5 mS for the folding pole} 1440 -140 0 0 0.2 0.2 {}
T {7 units, 72 uA, long for gain and offset} 1440 50 0 0 0.2 0.2 {}
T {7.5/12 of M_cm_load, about 17 uA, short to keep the control pole high} 700 130 0 0 0.2 0.2 {}
T {3 units, 30 uA} 2160 -450 0 0 0.2 0.2 {}
T {3 units, 30 uA} 2760 -450 0 0 0.2 0.2 {}
T {wide for a low source voltage, keeps the tail saturated at slow} 1540 -360 0 0 0.2 0.2 {}
T {matched to the sense device} 2080 -250 0 0 0.2 0.2 {}
T {matched to the sense device} 2480 -250 0 0 0.2 0.2 {}
T {wide for a low source voltage, keeps the tail saturated at slow} 2910 -310 0 0 0.2 0.2 {}
T {matched to M_cm_load} 1720 -70 0 0 0.2 0.2 {}
T {30 uA at balance, mirrored into both controlled sinks} 2480 -70 0 0 0.2 0.2 {}
