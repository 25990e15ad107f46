v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -760 1610 0 0 {name=p1 lab=inp}
C {ipin.sym} -160 1610 0 1 {name=p2 lab=inn}
C {opin.sym} 180 1690 0 0 {name=p3 lab=outp}
C {opin.sym} -980 1690 0 0 {name=p4 lab=outn}
C {opin.sym} 2020 1710 0 0 {name=p5 lab=cmc_out}
C {ipin.sym} -1580 2690 0 0 {name=p6 lab=cmc_in}
C {ipin.sym} -1580 2750 0 0 {name=p7 lab=vcm}
C {iopin.sym} -1580 2510 0 1 {name=p8 lab=ib}
C {iopin.sym} -1580 1410 0 1 {name=p9 lab=vdd}
C {iopin.sym} -1580 2110 0 1 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1420 2370 0 0 {name=Mbias l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1070 2370 0 0 {name=Mnbias_mirror l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1070 2560 0 0 {name=Mnbias_cascode l=0.5u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1070 2710 0 0 {name=Mnbias l=0.7u w=14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 2370 0 0 {name=Mncas_mirror l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 2560 0 0 {name=Mncas l=0.5u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -700 2660 0 0 {name=Rncas w=0.5e-6 l=32e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -370 2370 0 0 {name=Mpcas_top l=1.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -370 2510 0 0 {name=Mpcas l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -370 2710 0 0 {name=Mpcas_mirror l=0.7u w=14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 1470 0 0 {name=Mtail l=1u w=128u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -680 1610 0 0 {name=Minput_p l=0.3u w=800u ng=160 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 1610 0 1 {name=Minput_n l=0.3u w=800u ng=160 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1080 1470 0 0 {name=Mtop_n l=1u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1080 1610 0 0 {name=Mpcascode_n l=0.3u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1080 1780 0 0 {name=Mncascode_n l=0.5u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1080 1970 0 0 {name=Msink_n l=0.7u w=490u ng=35 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -840 1970 0 0 {name=Mcontrol_n l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1470 0 1 {name=Mtop_p l=1u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1610 0 1 {name=Mpcascode_p l=0.3u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1780 0 1 {name=Mncascode_p l=0.5u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1970 0 1 {name=Msink_p l=0.7u w=490u ng=35 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 1970 0 1 {name=Mcontrol_p l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 970 1470 0 0 {name=Mcm_tail_p l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1610 0 0 {name=Mcm_sense_p l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1610 0 1 {name=Mcm_ref_p l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1570 1470 0 0 {name=Mcm_tail_n l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 1610 0 0 {name=Mcm_ref_n l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 1610 0 1 {name=Mcm_sense_n l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 1850 0 1 {name=Mcm_load l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1850 0 0 {name=Mcm_mirror l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1880 1790 0 0 {name=Rcmfb w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1880 1920 0 0 {name=Ccmfb model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1580 2310 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -1580 3010 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -1400 2370 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -1010 2470 0 1 {name=l4 lab=nbias}
C {lab_pin.sym} -1010 2640 0 1 {name=l5 lab=nbias_low}
C {lab_pin.sym} -1130 2370 0 0 {name=l6 lab=ib}
C {lab_pin.sym} -1130 2560 0 0 {name=l7 lab=ncas}
C {lab_pin.sym} -1130 2710 0 0 {name=l8 lab=nbias}
C {lab_pin.sym} -1050 2370 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -1050 2560 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -1050 2710 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -660 2470 0 1 {name=l12 lab=ncas}
C {lab_pin.sym} -660 2610 0 1 {name=l13 lab=ncas_low}
C {lab_pin.sym} -780 2370 0 0 {name=l14 lab=ib}
C {lab_pin.sym} -700 2370 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -700 2560 0 1 {name=l16 lab=vss}
C {lab_pin.sym} -310 2440 0 1 {name=l17 lab=pcas_high}
C {lab_pin.sym} -310 2610 0 1 {name=l18 lab=pcas}
C {lab_pin.sym} -430 2370 0 0 {name=l19 lab=pcas}
C {lab_pin.sym} -430 2710 0 0 {name=l20 lab=nbias}
C {lab_pin.sym} -350 2370 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -350 2510 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} -350 2710 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -540 1470 0 0 {name=l24 lab=ib}
C {lab_pin.sym} -460 1470 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -560 1540 0 1 {name=l26 lab=tail}
C {lab_pin.sym} -660 1610 0 1 {name=l27 lab=tail}
C {lab_pin.sym} -260 1610 0 0 {name=l28 lab=tail}
C {lab_pin.sym} -1020 1540 0 1 {name=l29 lab=top_n}
C {lab_pin.sym} -740 1870 0 1 {name=l30 lab=fold_n}
C {lab_pin.sym} -1140 1470 0 0 {name=l31 lab=ib}
C {lab_pin.sym} -1140 1610 0 0 {name=l32 lab=pcas}
C {lab_pin.sym} -1140 1780 0 0 {name=l33 lab=ncas}
C {lab_pin.sym} -1140 1970 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} -900 1970 0 0 {name=l35 lab=cmc_in}
C {lab_pin.sym} -1060 1470 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} -1060 1610 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -1060 1780 0 1 {name=l38 lab=vss}
C {lab_pin.sym} -1060 1970 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -820 1970 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 60 1540 0 0 {name=l41 lab=top_p}
C {lab_pin.sym} -200 1870 0 0 {name=l42 lab=fold_p}
C {lab_pin.sym} 180 1470 0 1 {name=l43 lab=ib}
C {lab_pin.sym} 180 1610 0 1 {name=l44 lab=pcas}
C {lab_pin.sym} 180 1780 0 1 {name=l45 lab=ncas}
C {lab_pin.sym} 180 1970 0 1 {name=l46 lab=nbias}
C {lab_pin.sym} -60 1970 0 1 {name=l47 lab=cmc_in}
C {lab_pin.sym} 100 1470 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 100 1610 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 100 1780 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 100 1970 0 0 {name=l51 lab=vss}
C {lab_pin.sym} -140 1970 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 910 1470 0 0 {name=l53 lab=ib}
C {lab_pin.sym} 990 1470 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 880 1540 0 1 {name=l55 lab=cm_tail_p}
C {lab_pin.sym} 840 1610 0 1 {name=l56 lab=cm_tail_p}
C {lab_pin.sym} 1100 1610 0 0 {name=l57 lab=cm_tail_p}
C {lab_pin.sym} 1510 1470 0 0 {name=l58 lab=ib}
C {lab_pin.sym} 1590 1470 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1480 1540 0 1 {name=l60 lab=cm_tail_n}
C {lab_pin.sym} 1440 1610 0 1 {name=l61 lab=cm_tail_n}
C {lab_pin.sym} 1700 1610 0 0 {name=l62 lab=cm_tail_n}
C {lab_pin.sym} 760 1610 0 0 {name=l63 lab=outp}
C {lab_pin.sym} 1180 1610 0 1 {name=l64 lab=vcm}
C {lab_pin.sym} 1360 1610 0 0 {name=l65 lab=vcm}
C {lab_pin.sym} 1780 1610 0 1 {name=l66 lab=outn}
C {lab_pin.sym} 1020 1850 0 1 {name=l67 lab=cm_sense}
C {lab_pin.sym} 1700 1670 0 1 {name=l68 lab=cm_sense}
C {lab_pin.sym} 840 1850 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1270 1850 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1880 1820 0 1 {name=l71 lab=cmfb_zero}
C {lab_pin.sym} 1880 1890 0 1 {name=p133 lab=cmfb_zero}
N -1580 1410 -1060 1410 {}
N -1060 1410 -460 1410 {}
N -460 1410 100 1410 {}
N 100 1410 990 1410 {}
N 990 1410 1590 1410 {}
N 1590 1410 2120 1410 {}
N -1580 2110 -1060 2110 {}
N -1060 2110 -820 2110 {}
N -820 2110 -140 2110 {}
N -140 2110 100 2110 {}
N 100 2110 840 2110 {}
N 840 2110 1270 2110 {}
N 1270 2110 1880 2110 {}
N 1880 2110 2120 2110 {}
N -1580 2310 -1400 2310 {}
N -1400 2310 -1050 2310 {}
N -1050 2310 -700 2310 {}
N -700 2310 -350 2310 {}
N -350 2310 220 2310 {}
N -1580 3010 -1050 3010 {}
N -1050 3010 -700 3010 {}
N -700 3010 -350 3010 {}
N -350 3010 220 3010 {}
N -1400 2310 -1400 2340 {}
N -1460 2370 -1440 2370 {}
N -1460 2370 -1460 2430 {}
N -1460 2430 -1400 2430 {}
N -1400 2400 -1400 2430 {}
N -1400 2430 -1400 2510 {}
N -1580 2510 -1400 2510 {}
N -1050 2310 -1050 2340 {}
N -1050 2740 -1050 3010 {}
N -1050 2400 -1050 2470 {}
N -1050 2470 -1050 2530 {}
N -1050 2470 -1010 2470 {}
N -1050 2590 -1050 2640 {}
N -1050 2640 -1050 2680 {}
N -1050 2640 -1010 2640 {}
N -1130 2370 -1090 2370 {}
N -1130 2560 -1090 2560 {}
N -1130 2710 -1090 2710 {}
N -700 2310 -700 2340 {}
N -700 2400 -700 2470 {}
N -700 2470 -700 2510 {}
N -700 2510 -700 2530 {}
N -760 2560 -740 2560 {}
N -760 2510 -760 2560 {}
N -760 2510 -700 2510 {}
N -700 2470 -660 2470 {}
N -700 2590 -700 2610 {}
N -700 2610 -700 2630 {}
N -700 2610 -660 2610 {}
N -700 2690 -700 3010 {}
N -780 2370 -740 2370 {}
N -350 2310 -350 2340 {}
N -350 2740 -350 3010 {}
N -350 2400 -350 2440 {}
N -350 2440 -350 2480 {}
N -350 2440 -310 2440 {}
N -410 2510 -390 2510 {}
N -410 2510 -410 2590 {}
N -410 2590 -350 2590 {}
N -350 2540 -350 2590 {}
N -350 2590 -350 2610 {}
N -350 2610 -350 2680 {}
N -350 2610 -310 2610 {}
N -430 2370 -390 2370 {}
N -430 2710 -390 2710 {}
N -460 1410 -460 1440 {}
N -540 1470 -500 1470 {}
N -460 1500 -460 1540 {}
N -660 1540 -560 1540 {}
N -560 1540 -460 1540 {}
N -460 1540 -260 1540 {}
N -660 1540 -660 1580 {}
N -260 1540 -260 1580 {}
N -760 1610 -700 1610 {}
N -220 1610 -160 1610 {}
N -1060 1410 -1060 1440 {}
N -1060 2000 -1060 2110 {}
N -820 2000 -820 2110 {}
N -1060 1500 -1060 1540 {}
N -1060 1540 -1060 1580 {}
N -1060 1540 -1020 1540 {}
N -1060 1640 -1060 1690 {}
N -1060 1690 -1060 1750 {}
N -1060 1810 -1060 1870 {}
N -1060 1870 -1060 1940 {}
N -660 1640 -660 1870 {}
N -820 1870 -740 1870 {}
N -740 1870 -660 1870 {}
N -1060 1870 -820 1870 {}
N -820 1870 -820 1940 {}
N -1060 1690 -980 1690 {}
N -1140 1470 -1100 1470 {}
N -1140 1610 -1100 1610 {}
N -1140 1780 -1100 1780 {}
N -1140 1970 -1100 1970 {}
N -900 1970 -860 1970 {}
N 100 1410 100 1440 {}
N 100 2000 100 2110 {}
N -140 2000 -140 2110 {}
N 100 1500 100 1540 {}
N 100 1540 100 1580 {}
N 60 1540 100 1540 {}
N 100 1640 100 1690 {}
N 100 1690 100 1750 {}
N 100 1810 100 1870 {}
N 100 1870 100 1940 {}
N -260 1640 -260 1870 {}
N -260 1870 -200 1870 {}
N -200 1870 -140 1870 {}
N -140 1870 100 1870 {}
N -140 1870 -140 1940 {}
N 100 1690 180 1690 {}
N 140 1470 180 1470 {}
N 140 1610 180 1610 {}
N 140 1780 180 1780 {}
N 140 1970 180 1970 {}
N -100 1970 -60 1970 {}
N 990 1410 990 1440 {}
N 910 1470 950 1470 {}
N 990 1500 990 1540 {}
N 840 1540 840 1580 {}
N 840 1540 880 1540 {}
N 880 1540 990 1540 {}
N 990 1540 1100 1540 {}
N 1100 1540 1100 1580 {}
N 1590 1410 1590 1440 {}
N 1510 1470 1550 1470 {}
N 1590 1500 1590 1540 {}
N 1440 1540 1440 1580 {}
N 1440 1540 1480 1540 {}
N 1480 1540 1590 1540 {}
N 1590 1540 1700 1540 {}
N 1700 1540 1700 1580 {}
N 760 1610 800 1610 {}
N 1140 1610 1180 1610 {}
N 1360 1610 1400 1610 {}
N 1740 1610 1780 1610 {}
N 840 1640 840 1790 {}
N 840 1790 840 1820 {}
N 880 1790 880 1850 {}
N 840 1790 880 1790 {}
N 880 1850 1020 1850 {}
N 1020 1850 1230 1850 {}
N 1700 1640 1700 1670 {}
N 1100 1640 1100 1710 {}
N 1100 1710 1270 1710 {}
N 1270 1710 1440 1710 {}
N 1440 1710 1880 1710 {}
N 1880 1710 2020 1710 {}
N 1270 1710 1270 1820 {}
N 1440 1640 1440 1710 {}
N 840 1880 840 2110 {}
N 1270 1880 1270 2110 {}
N 1880 1710 1880 1760 {}
N 1880 1950 1880 2110 {}
T {takes the 10 uA from ib} -1310 2360 0 0 0.2 0.2 {}
T {10 uA unit, 2 um fingers} -960 2360 0 0 0.2 0.2 {}
T {holds Mnbias at the fold voltage} -960 2550 0 0 0.2 0.2 {}
T {W/L 20, V_DS,sat 0.12 V at tt} -960 2700 0 0 0.2 0.2 {}
T {10 uA unit, 2 um fingers} -610 2360 0 0 0.2 0.2 {}
T {same density as Mncascode} -610 2550 0 0 0.2 0.2 {}
T {16 kohm sets the fold nodes near 0.15 V} -560 2670 0 0 0.2 0.2 {}
T {drops 0.35 to 0.48 V, keeps Mtop saturated} -260 2360 0 0 0.2 0.2 {}
T {same density as Mpcascode} -260 2500 0 0 0.2 0.2 {}
T {10 uA copy of Mnbias} -260 2700 0 0 0.2 0.2 {}
T {640 uA, 10 uA unit, 2 um fingers} -370 1460 0 0 0.2 0.2 {}
T {weak inversion, 7 mS at 320 uA, L 0.3 um holds the 2 nm length mismatch to 0.7%} -630 1660 0 0 0.2 0.2 {}
T {weak inversion, 7 mS at 320 uA, L 0.3 um holds the 2 nm length mismatch to 0.7%} -630 1685 0 0 0.2 0.2 {}
T {100 uA, 10 uA unit, 2 um fingers} -1320 1460 0 1 0.2 0.2 {}
T {same density as Mpcas} -1320 1600 0 1 0.2 0.2 {}
T {85 uA, weak inversion, 0.12 V V_DS,sat} -1320 1770 0 1 0.2 0.2 {}
T {350 uA, 35 units of Mnbias} -1320 1960 0 1 0.2 0.2 {}
T {about 50 uA of common-mode trim} -730 1960 0 0 0.2 0.2 {}
T {100 uA, 10 uA unit, 2 um fingers} 360 1460 0 0 0.2 0.2 {}
T {same density as Mpcas} 360 1600 0 0 0.2 0.2 {}
T {85 uA, weak inversion, 0.12 V V_DS,sat} 360 1770 0 0 0.2 0.2 {}
T {350 uA, 35 units of Mnbias} 360 1960 0 0 0.2 0.2 {}
T {about 50 uA of common-mode trim} -230 1960 0 1 0.2 0.2 {}
T {10 uA unit, 2 um fingers} 1080 1460 0 0 0.2 0.2 {}
T {10 uA unit, 2 um fingers} 1680 1460 0 0 0.2 0.2 {}
T {5 uA, gate at 0.3 V} 600 1600 0 0 0.2 0.2 {}
T {5 uA, gate at 0.3 V} 1020 1660 0 0 0.2 0.2 {}
T {5 uA, gate at 0.3 V} 1420 1660 0 0 0.2 0.2 {}
T {5 uA, gate at 0.3 V} 1830 1600 0 0 0.2 0.2 {}
T {mirror load, cmc_out is high impedance} 540 1840 0 0 0.2 0.2 {}
T {mirror load, cmc_out is high impedance} 1360 1840 0 0 0.2 0.2 {}
T {15 kohm zero near 17 MHz for common-mode phase margin} 2020 1780 0 0 0.2 0.2 {}
T {0.6 pF, dominant pole of the common-mode loop} 2020 1910 0 0 0.2 0.2 {}
