v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -100 600 0 0 {name=p1 lab=ib_tia}
C {opin.sym} 200 600 0 0 {name=p2 lab=ib_int}
C {opin.sym} 3700 540 0 0 {name=p3 lab=iref_trim}
C {opin.sym} 2000 -300 0 0 {name=p4 lab=vcm1}
C {opin.sym} 2820 -320 0 0 {name=p5 lab=vcm2}
C {opin.sym} 3800 -340 0 0 {name=p6 lab=vg}
C {iopin.sym} -400 -500 0 1 {name=p7 lab=vdd}
C {iopin.sym} -400 60 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 1 {name=M3 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -440 0 0 {name=M4 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 1 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 320 -10 0 0 {name=RS w=1e-6 l=43e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 640 -420 0 0 {name=C4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -440 0 0 {name=MS1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -160 0 0 {name=MS2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -160 0 0 {name=MS3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1760 -420 0 0 {name=RA w=0.5e-6 l=165.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1760 -200 0 0 {name=RC w=0.5e-6 l=55e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1900 -200 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -440 0 0 {name=MCP l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2220 -220 0 0 {name=RCM w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -60 0 0 {name=MCD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2700 -220 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3020 -420 0 0 {name=RT w=1e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -440 0 0 {name=MP3 l=1u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -250 0 0 {name=MR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3220 -90 0 0 {name=RR w=1e-6 l=47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3700 -250 0 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 800 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 800 0 0 {name=MN2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 460 0 1 {name=MTP1 l=4u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 460 0 0 {name=MTP2 l=4u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 650 0 1 {name=MTF l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MTH l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 680 840 0 0 {name=RTR w=0.5e-6 l=265e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 460 0 0 {name=MS4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MS5 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 800 0 0 {name=MS6 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 460 0 1 {name=MTO l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 600 0 1 {name=MTOC l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 800 0 1 {name=MTM l=2u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 800 0 0 {name=MTS l=2u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 640 0 0 {name=MTSC l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1360 0 0 {name=MKS l=4u w=14u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1550 0 0 {name=MKRC l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=MKR l=2u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1360 0 1 {name=MKD l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1360 0 0 {name=MKC l=0.5u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1700 0 0 {name=MKZ l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1700 0 1 {name=MKN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1700 0 0 {name=MKK l=0.45u w=1.5u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -440 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 320 -440 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 320 -100 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 320 -55 0 1 {name=l5 lab=source}
C {lab_pin.sym} -20 -250 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 320 -250 0 1 {name=l7 lab=vbp}
C {lab_pin.sym} 1040 -440 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 1200 -300 0 1 {name=l9 lab=start}
C {lab_pin.sym} 1040 -160 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 1420 -260 0 1 {name=l11 lab=vbp}
C {lab_pin.sym} 1120 -440 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 1120 -160 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1420 -160 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 2140 -440 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 2220 -150 0 1 {name=l16 lab=cm_diode}
C {lab_pin.sym} 2220 -440 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 2220 -60 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 3140 -440 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 3030 -190 0 1 {name=l20 lab=replica_source}
C {lab_pin.sym} 3220 -440 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 3220 -250 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -400 400 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -400 960 0 0 {name=l24 lab=vss}
C {lab_pin.sym} -260 800 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} -180 800 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 40 800 0 0 {name=l27 lab=vbn}
C {lab_pin.sym} 120 800 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 680 560 0 0 {name=l29 lab=trim_top}
C {lab_pin.sym} 1020 600 0 1 {name=l30 lab=follow}
C {lab_pin.sym} 800 730 0 1 {name=l31 lab=xref}
C {lab_pin.sym} 680 460 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 1020 460 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 680 650 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1020 800 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1940 460 0 0 {name=l36 lab=vbp}
C {lab_pin.sym} 1940 800 0 0 {name=l37 lab=xref}
C {lab_pin.sym} 2080 650 0 1 {name=l38 lab=trim_start}
C {lab_pin.sym} 2520 700 0 1 {name=l39 lab=trim_top}
C {lab_pin.sym} 2020 460 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 2020 800 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 2520 800 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 3280 530 0 0 {name=l43 lab=mirror_top}
C {lab_pin.sym} 3280 700 0 0 {name=l44 lab=trim_mirror}
C {lab_pin.sym} 3620 720 0 1 {name=l45 lab=sink_cascode}
C {lab_pin.sym} 3360 460 0 1 {name=l46 lab=trim_top}
C {lab_pin.sym} 3360 600 0 1 {name=l47 lab=trim_top}
C {lab_pin.sym} 3540 640 0 0 {name=l48 lab=follow}
C {lab_pin.sym} 3280 460 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 3280 600 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 3280 800 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 3620 800 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 3620 640 0 1 {name=l53 lab=vss}
C {lab_pin.sym} -400 1300 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} -400 1860 0 0 {name=l55 lab=vss}
C {lab_pin.sym} -60 1360 0 0 {name=l56 lab=iref_trim}
C {lab_pin.sym} 200 1460 0 1 {name=l57 lab=sense}
C {lab_pin.sym} 20 1630 0 1 {name=l58 lab=compare_cascode}
C {lab_pin.sym} -60 1550 0 0 {name=l59 lab=follow}
C {lab_pin.sym} -60 1700 0 0 {name=l60 lab=trim_mirror}
C {lab_pin.sym} 1400 1550 0 1 {name=l61 lab=kick}
C {lab_pin.sym} 940 1700 0 0 {name=l62 lab=trim_mirror}
C {lab_pin.sym} 2220 1550 0 1 {name=l63 lab=iref_trim}
C {lab_pin.sym} 20 1360 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 680 1360 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1020 1360 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 20 1550 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 1700 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 1020 1700 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 2220 1700 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1880 1700 0 0 {name=l71 lab=vss}
N -400 -500 -20 -500 {}
N -20 -500 320 -500 {}
N 320 -500 640 -500 {}
N 640 -500 1120 -500 {}
N 1120 -500 1760 -500 {}
N 1760 -500 2220 -500 {}
N 2220 -500 3020 -500 {}
N 3020 -500 3220 -500 {}
N 3220 -500 4100 -500 {}
N -400 60 -20 60 {}
N -20 60 320 60 {}
N 320 60 1120 60 {}
N 1120 60 1420 60 {}
N 1420 60 1760 60 {}
N 1760 60 1900 60 {}
N 1900 60 2220 60 {}
N 2220 60 2700 60 {}
N 2700 60 3220 60 {}
N 3220 60 3700 60 {}
N 3700 60 4100 60 {}
N -20 -500 -20 -470 {}
N 320 -500 320 -470 {}
N -20 -70 -20 60 {}
N 20 -440 260 -440 {}
N 260 -440 280 -440 {}
N 260 -440 260 -380 {}
N 260 -380 320 -380 {}
N 20 -100 40 -100 {}
N 40 -100 280 -100 {}
N 40 -160 40 -100 {}
N -20 -160 40 -160 {}
N -20 -410 -20 -250 {}
N -20 -250 -20 -160 {}
N -20 -160 -20 -130 {}
N 320 -410 320 -380 {}
N 320 -380 320 -300 {}
N 320 -300 320 -250 {}
N 320 -250 320 -130 {}
N 320 -70 320 -55 {}
N 320 -55 320 -40 {}
N 320 20 320 60 {}
N 640 -500 640 -450 {}
N 640 -390 640 -300 {}
N 320 -300 640 -300 {}
N 1120 -500 1120 -470 {}
N 1120 -130 1120 60 {}
N 1420 -130 1420 60 {}
N 1040 -440 1080 -440 {}
N 1120 -410 1120 -300 {}
N 1120 -300 1120 -190 {}
N 1120 -300 1200 -300 {}
N 1200 -300 1340 -300 {}
N 1340 -300 1340 -160 {}
N 1340 -160 1380 -160 {}
N 1040 -160 1080 -160 {}
N 1420 -260 1420 -190 {}
N 1760 -500 1760 -450 {}
N 1760 -170 1760 60 {}
N 1900 -170 1900 60 {}
N 1760 -390 1760 -300 {}
N 1760 -300 1760 -230 {}
N 1760 -300 1900 -300 {}
N 1900 -300 1900 -230 {}
N 1900 -300 2000 -300 {}
N 2220 -500 2220 -470 {}
N 2220 -30 2220 60 {}
N 2700 -190 2700 60 {}
N 2140 -440 2180 -440 {}
N 2220 -410 2220 -320 {}
N 2220 -320 2220 -250 {}
N 2220 -320 2700 -320 {}
N 2700 -320 2700 -250 {}
N 2700 -320 2820 -320 {}
N 2220 -190 2220 -150 {}
N 2220 -150 2220 -130 {}
N 2220 -130 2220 -90 {}
N 2160 -60 2180 -60 {}
N 2160 -130 2160 -60 {}
N 2160 -130 2220 -130 {}
N 3020 -500 3020 -450 {}
N 3220 -500 3220 -470 {}
N 3140 -440 3180 -440 {}
N 3220 -410 3220 -340 {}
N 3220 -340 3220 -280 {}
N 3160 -250 3180 -250 {}
N 3160 -340 3160 -250 {}
N 3160 -340 3220 -340 {}
N 3220 -220 3220 -190 {}
N 3220 -190 3220 -120 {}
N 3220 -60 3220 60 {}
N 3020 -390 3020 -190 {}
N 3020 -190 3030 -190 {}
N 3030 -190 3220 -190 {}
N 3220 -340 3700 -340 {}
N 3700 -340 3700 -280 {}
N 3700 -220 3700 60 {}
N 3700 -340 3800 -340 {}
N -400 400 680 400 {}
N 680 400 1020 400 {}
N 1020 400 2020 400 {}
N 2020 400 3280 400 {}
N 3280 400 4100 400 {}
N -400 960 -180 960 {}
N -180 960 120 960 {}
N 120 960 680 960 {}
N 680 960 1020 960 {}
N 1020 960 2020 960 {}
N 2020 960 2520 960 {}
N 2520 960 3280 960 {}
N 3280 960 3620 960 {}
N 3620 960 4100 960 {}
N -180 830 -180 960 {}
N -260 800 -220 800 {}
N -180 600 -180 770 {}
N -180 600 -100 600 {}
N 120 830 120 960 {}
N 40 800 80 800 {}
N 120 600 120 770 {}
N 120 600 200 600 {}
N 680 400 680 430 {}
N 1020 400 1020 430 {}
N 720 460 740 460 {}
N 740 460 980 460 {}
N 740 460 740 520 {}
N 680 520 740 520 {}
N 680 490 680 520 {}
N 680 520 680 560 {}
N 680 560 680 620 {}
N 1020 490 1020 600 {}
N 1020 600 1020 650 {}
N 1020 650 1020 770 {}
N 720 650 1020 650 {}
N 680 680 680 730 {}
N 680 730 680 810 {}
N 680 870 680 960 {}
N 680 730 800 730 {}
N 800 730 960 730 {}
N 960 730 960 800 {}
N 960 800 980 800 {}
N 1020 830 1020 960 {}
N 2020 400 2020 430 {}
N 2020 830 2020 960 {}
N 2520 830 2520 960 {}
N 1940 460 1980 460 {}
N 1940 800 1980 800 {}
N 2020 490 2020 650 {}
N 2020 650 2020 770 {}
N 2020 650 2080 650 {}
N 2080 650 2440 650 {}
N 2440 650 2440 800 {}
N 2440 800 2480 800 {}
N 2520 700 2520 770 {}
N 3280 400 3280 430 {}
N 3280 490 3280 530 {}
N 3280 530 3280 570 {}
N 3280 630 3280 700 {}
N 3280 700 3280 740 {}
N 3280 740 3280 770 {}
N 3320 800 3340 800 {}
N 3340 800 3580 800 {}
N 3340 740 3340 800 {}
N 3280 740 3340 740 {}
N 3280 830 3280 960 {}
N 3620 830 3620 960 {}
N 3620 670 3620 720 {}
N 3620 720 3620 770 {}
N 3620 540 3620 610 {}
N 3620 540 3700 540 {}
N 3320 460 3360 460 {}
N 3320 600 3360 600 {}
N 3540 640 3580 640 {}
N -400 1300 20 1300 {}
N 20 1300 680 1300 {}
N 680 1300 1020 1300 {}
N 1020 1300 4100 1300 {}
N -400 1860 20 1860 {}
N 20 1860 1020 1860 {}
N 1020 1860 1880 1860 {}
N 1880 1860 2220 1860 {}
N 2220 1860 4100 1860 {}
N 20 1300 20 1330 {}
N 680 1300 680 1330 {}
N 1020 1300 1020 1330 {}
N -60 1360 -20 1360 {}
N 20 1390 20 1460 {}
N 20 1460 20 1520 {}
N 20 1460 200 1460 {}
N 200 1460 680 1460 {}
N 680 1390 680 1420 {}
N 680 1420 680 1460 {}
N 720 1360 740 1360 {}
N 740 1360 980 1360 {}
N 740 1360 740 1420 {}
N 680 1420 740 1420 {}
N 20 1580 20 1630 {}
N 20 1630 20 1670 {}
N -60 1550 -20 1550 {}
N -60 1700 -20 1700 {}
N 20 1730 20 1860 {}
N 1020 1390 1020 1550 {}
N 1020 1550 1020 1670 {}
N 1020 1550 1400 1550 {}
N 1400 1550 1880 1550 {}
N 1880 1550 1880 1640 {}
N 1880 1640 1880 1670 {}
N 940 1700 980 1700 {}
N 1020 1730 1020 1860 {}
N 1920 1700 1940 1700 {}
N 1940 1700 2180 1700 {}
N 1940 1640 1940 1700 {}
N 1880 1640 1940 1640 {}
N 1880 1730 1880 1860 {}
N 2220 1730 2220 1860 {}
N 2220 1550 2220 1670 {}
T {constant-gm core} -300 -620 0 0 0.3 0.3 {}
T {mirror top, 10 uA at tt} -110 -450 0 1 0.2 0.2 {}
T {PMOS master of every output} 410 -450 0 0 0.2 0.2 {}
T {W/L 2 keeps the core in strong inversion} -110 -110 0 1 0.2 0.2 {}
T {four times M1} 410 -110 0 0 0.2 0.2 {}
T {11 kohm gives 10 uA at tt} 460 -20 0 0 0.2 0.2 {}
T {holds vbp to vdd against supply tones} 780 -430 0 0 0.2 0.2 {}
T {start-up} 1100 -620 0 0 0.3 0.3 {}
T {weak pull-up, well under 1 uA} 1210 -450 0 0 0.2 0.2 {}
T {holds start low once the core runs} 950 -170 0 1 0.2 0.2 {}
T {pulls vbp down from a dead core} 1510 -170 0 0 0.2 0.2 {}
T {common-mode references, vcm1 from a vdd divider and vcm2 from a copy of the core's diode} 1700 -620 0 0 0.3 0.3 {}
T {450 kohm} 1690 -430 0 0 0.2 0.2 {}
T {150 kohm, vcm1 at vdd / 4} 1590 -210 0 0 0.2 0.2 {}
T {filters vcm1} 2040 -210 0 0 0.2 0.2 {}
T {copy of M3, the core current} 2310 -450 0 0 0.2 0.2 {}
T {5 kohm, lifts vcm2 more at hot, where the core current is larger} 2360 -230 0 0 0.2 0.2 {}
T {matches M1} 2310 -70 0 0 0.2 0.2 {}
T {filters vcm2} 2840 -230 0 0 0.2 0.2 {}
T {squarer gate bias from a replica on its own source node} 3000 -620 0 0 0.3 0.3 {}
T {2 uA} 3310 -450 0 0 0.2 0.2 {}
T {squarer device scaled to 2 uA, V_GT about 50 mV at tt} 3310 -260 0 0 0.2 0.2 {}
T {52 kohm} 2940 -430 0 0 0.2 0.2 {}
T {12 kohm, with RT and the replica current holds the channel level of the squarer} 3360 -100 0 0 0.2 0.2 {}
T {filters vg} 3840 -260 0 0 0.2 0.2 {}
T {OTA references} -300 280 0 0 0.3 0.3 {}
T {copy of M1, 10 uA to ota_tia} -330 860 0 0 0.2 0.2 {}
T {copy of M1, 10 uA to ota_int} 50 860 0 0 0.2 0.2 {}
T {trim unit reference, V_GS of MTH across rppd, independent of vdd} 500 280 0 0 0.3 0.3 {}
T {diode of the loop current, 2.1 uA at tt} 590 450 0 1 0.2 0.2 {}
T {copies it into MTH} 1110 450 0 0 0.2 0.2 {}
T {follower, holds V_GS(MTH) across RTR} 590 640 0 1 0.2 0.2 {}
T {V_GS at 2 uA per square, 0.35 V at tt, spreads over the corners as RTR x CINT does} 1110 790 0 0 0.2 0.2 {}
T {133 kohm, the same poly as RIN; a step of about 9% of the signal keeps the offset spread inside the range} 560 990 0 0 0.2 0.2 {}
T {weak pull-up mirrored from the core, under 0.1 uA} 2110 450 0 0 0.2 0.2 {}
T {holds trim_start low once the loop runs} 2110 790 0 0 0.2 0.2 {}
T {pulls trim_top down from a dead loop} 2610 790 0 0 0.2 0.2 {}
T {a sixteenth of the loop current} 3190 450 0 1 0.2 0.2 {}
T {cascode in weak inversion on trim_top, so MTO's drain keeps a fixed distance to vdd} 3190 590 0 1 0.2 0.2 {}
T {diode of the output mirror, eight fingers like MTS} 3190 790 0 1 0.2 0.2 {}
T {iref_trim, 150 nA at tt for a 13.5 mV step} 3710 790 0 0 0.2 0.2 {}
T {cascode on follow, the DAC's gate moves with vdd} 3710 630 0 0 0.2 0.2 {}
T {trim DAC start-up kick: pulls the DAC's mirror gate down until the units reach about 84% of their current} -300 1180 0 0 0.3 0.3 {}
T {fourteen copies of a DAC unit} 110 1350 0 0 0.2 0.2 {}
T {cascode on follow} 110 1540 0 0 0.2 0.2 {}
T {two fingers of MTS, 0.89 of what MKS carries once settled} 110 1690 0 0 0.2 0.2 {}
T {carries what MKS falls short of MKR} 590 1350 0 1 0.2 0.2 {}
T {eight times the shortfall} 1110 1350 0 0 0.2 0.2 {}
T {one finger of MTS, holds kick at vss while MKC gives less, so MKK releases fully} 1110 1690 0 0 0.2 0.2 {}
T {diode for MKK} 1790 1690 0 1 0.2 0.2 {}
T {pulls up to 1.4 uA from the DAC gate, thick oxide so it leaks nothing once released} 2310 1690 0 0 0.2 0.2 {}
