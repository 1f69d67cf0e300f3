v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by bin/dewmoc from designs/miller_opamp.sizes; regenerate it, do not edit} -200 -640 0 0 0.3 0.3 {}
T {constant-gm bias and start-up} -40 -560 0 0 0.4 0.4 {}
T {first stage} 640 -560 0 0 0.4 0.4 {}
T {second stage and compensation} 1180 -560 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 -480 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -200 -450 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -140 -420 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -200 -390 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 -360 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MP1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=MP2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l7 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MN1 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l9 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=MN2 l=2u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l13 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l15 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 -60 0 0 {name=RB w=1u l=107.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -90 0 1 {name=l17 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MS3 l=30u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l21 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=MS2 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l23 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l24 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -60 0 0 {name=MS1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l27 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l28 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -460 0 0 {name=MP3 l=2u w=20u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -490 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -460 0 0 {name=l32 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l33 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 -460 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=MP4 l=2.5u w=60.64u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l36 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l37 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l38 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -300 0 0 {name=MP5 l=2.5u w=60.64u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -330 0 1 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 940 -300 0 0 {name=l40 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 980 -270 0 1 {name=l41 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 980 -300 0 1 {name=l42 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -120 0 0 {name=MN3 l=4u w=13.4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l43 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 680 -120 0 0 {name=l44 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -120 0 0 {name=MN4 l=4u w=13.4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -150 0 1 {name=l47 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 940 -120 0 0 {name=l48 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 980 -90 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 -120 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -460 0 0 {name=MP6 l=2u w=80u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -490 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -460 0 0 {name=l52 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l53 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1420 -460 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -120 0 0 {name=MN5 l=1u w=31.6u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l55 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1380 -120 0 0 {name=l56 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1420 -90 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 -360 0 0 {name=CC model=cap_cmim w=41.45u l=41.45u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -390 0 1 {name=l59 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 1200 -330 0 1 {name=l60 sig_type=std_logic lab=n1}
C {sg13g2_pr/rppd.sym} 1200 -220 0 0 {name=RZ w=1u l=33.46u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -250 0 1 {name=l61 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 1200 -190 0 1 {name=l62 sig_type=std_logic lab=OUT}
