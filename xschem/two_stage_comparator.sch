v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=INN}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=CLK}
C {opin.sym} -300 -210 0 0 {name=p4 lab=OUTP}
C {opin.sym} -300 -180 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MTDP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 0 -40 0 {lab=CLK}
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=CLK}
N 20 30 40 30 {lab=tailb}
C {lab_pin.sym} 40 30 2 0 {name=l2 sig_type=std_logic lab=tailb}
N 20 -30 40 -30 {lab=VDDA}
C {lab_pin.sym} 40 -30 2 0 {name=l3 sig_type=std_logic lab=VDDA}
N 20 0 60 0 {lab=VDDA}
C {lab_pin.sym} 60 0 2 0 {name=l4 sig_type=std_logic lab=VDDA}
T {tail driver skewed low (weak P)} -40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MTDN
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 150 -40 150 {lab=CLK}
C {lab_pin.sym} -40 150 0 0 {name=l5 sig_type=std_logic lab=CLK}
N 20 120 40 120 {lab=tailb}
C {lab_pin.sym} 40 120 2 0 {name=l6 sig_type=std_logic lab=tailb}
N 20 180 40 180 {lab=VSS}
C {lab_pin.sym} 40 180 2 0 {name=l7 sig_type=std_logic lab=VSS}
N 20 150 60 150 {lab=VSS}
C {lab_pin.sym} 60 150 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {strong N, turns the tail on early in the CLK rise} -40 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 350 0 0 {name=MRDP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 350 -40 350 {lab=CLK}
C {lab_pin.sym} -40 350 0 0 {name=l9 sig_type=std_logic lab=CLK}
N 20 380 40 380 {lab=rst}
C {lab_pin.sym} 40 380 2 0 {name=l10 sig_type=std_logic lab=rst}
N 20 320 40 320 {lab=VDDA}
C {lab_pin.sym} 40 320 2 0 {name=l11 sig_type=std_logic lab=VDDA}
N 20 350 60 350 {lab=VDDA}
C {lab_pin.sym} 60 350 2 0 {name=l12 sig_type=std_logic lab=VDDA}
T {reset driver skewed high (strong P), rst still high at CLK = VDDA/2} -40 395 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MRDN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 500 -40 500 {lab=CLK}
C {lab_pin.sym} -40 500 0 0 {name=l13 sig_type=std_logic lab=CLK}
N 20 470 40 470 {lab=rst}
C {lab_pin.sym} 40 470 2 0 {name=l14 sig_type=std_logic lab=rst}
N 20 530 40 530 {lab=VSS}
C {lab_pin.sym} 40 530 2 0 {name=l15 sig_type=std_logic lab=VSS}
N 20 500 60 500 {lab=VSS}
C {lab_pin.sym} 60 500 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {weak N, only two small reset gates} -40 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 0 0 0 {name=MT
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 430 0 410 0 {lab=tailb}
C {lab_pin.sym} 410 0 0 0 {name=l17 sig_type=std_logic lab=tailb}
N 470 30 490 30 {lab=t1}
C {lab_pin.sym} 490 30 2 0 {name=l18 sig_type=std_logic lab=t1}
N 470 -30 490 -30 {lab=VDDA}
C {lab_pin.sym} 490 -30 2 0 {name=l19 sig_type=std_logic lab=VDDA}
N 470 0 510 0 {lab=VDDA}
C {lab_pin.sym} 510 0 2 0 {name=l20 sig_type=std_logic lab=VDDA}
T {stage 1 tail, short so that it still gives the pair its current in triode at 1.08 V and 70 C} 410 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 200 0 0 {name=MIP
l=0.25u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 330 200 310 200 {lab=INP}
C {lab_pin.sym} 310 200 0 0 {name=l21 sig_type=std_logic lab=INP}
N 370 230 390 230 {lab=fp}
C {lab_pin.sym} 390 230 2 0 {name=l22 sig_type=std_logic lab=fp}
N 370 170 390 170 {lab=t1}
C {lab_pin.sym} 390 170 2 0 {name=l23 sig_type=std_logic lab=t1}
N 370 200 410 200 {lab=VDDA}
C {lab_pin.sym} 410 200 2 0 {name=l24 sig_type=std_logic lab=VDDA}
T {W*L = 1.25 um2: 5 um for the noise row at fast_hot, 6 um costs the energy row its margin} 310 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MIN
l=0.25u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 580 200 560 200 {lab=INN}
C {lab_pin.sym} 560 200 0 0 {name=l25 sig_type=std_logic lab=INN}
N 620 230 640 230 {lab=fn}
C {lab_pin.sym} 640 230 2 0 {name=l26 sig_type=std_logic lab=fn}
N 620 170 640 170 {lab=t1}
C {lab_pin.sym} 640 170 2 0 {name=l27 sig_type=std_logic lab=t1}
N 620 200 660 200 {lab=VDDA}
C {lab_pin.sym} 660 200 2 0 {name=l28 sig_type=std_logic lab=VDDA}
T {matched to MIP} 560 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MRFP
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 880 200 860 200 {lab=rst}
C {lab_pin.sym} 860 200 0 0 {name=l29 sig_type=std_logic lab=rst}
N 920 170 940 170 {lab=fp}
C {lab_pin.sym} 940 170 2 0 {name=l30 sig_type=std_logic lab=fp}
N 920 230 940 230 {lab=VSS}
C {lab_pin.sym} 940 230 2 0 {name=l31 sig_type=std_logic lab=VSS}
N 920 200 960 200 {lab=VSS}
C {lab_pin.sym} 960 200 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {weak on purpose, adds little noise in the .noise bias and still clears fp in 10 ns} 860 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 200 0 0 {name=MRFN
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1130 200 1110 200 {lab=rst}
C {lab_pin.sym} 1110 200 0 0 {name=l33 sig_type=std_logic lab=rst}
N 1170 170 1190 170 {lab=fn}
C {lab_pin.sym} 1190 170 2 0 {name=l34 sig_type=std_logic lab=fn}
N 1170 230 1190 230 {lab=VSS}
C {lab_pin.sym} 1190 230 2 0 {name=l35 sig_type=std_logic lab=VSS}
N 1170 200 1210 200 {lab=VSS}
C {lab_pin.sym} 1210 200 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {matched to MRFP} 1110 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 400 0 0 {name=MPRP
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 330 400 310 400 {lab=CLK}
C {lab_pin.sym} 310 400 0 0 {name=l37 sig_type=std_logic lab=CLK}
N 370 430 390 430 {lab=op}
C {lab_pin.sym} 390 430 2 0 {name=l38 sig_type=std_logic lab=op}
N 370 370 390 370 {lab=VDDA}
C {lab_pin.sym} 390 370 2 0 {name=l39 sig_type=std_logic lab=VDDA}
N 370 400 410 400 {lab=VDDA}
C {lab_pin.sym} 410 400 2 0 {name=l40 sig_type=std_logic lab=VDDA}
T {weak on purpose, precharges op in about 1 ns and limits the crowbar through MLNP and MNP while fp is still being reset} 310 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPRN
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 580 400 560 400 {lab=CLK}
C {lab_pin.sym} 560 400 0 0 {name=l41 sig_type=std_logic lab=CLK}
N 620 430 640 430 {lab=on}
C {lab_pin.sym} 640 430 2 0 {name=l42 sig_type=std_logic lab=on}
N 620 370 640 370 {lab=VDDA}
C {lab_pin.sym} 640 370 2 0 {name=l43 sig_type=std_logic lab=VDDA}
N 620 400 660 400 {lab=VDDA}
C {lab_pin.sym} 660 400 2 0 {name=l44 sig_type=std_logic lab=VDDA}
T {matched to MPRP} 560 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 600 0 0 {name=MLPP
l=0.2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 330 600 310 600 {lab=on}
C {lab_pin.sym} 310 600 0 0 {name=l45 sig_type=std_logic lab=on}
N 370 630 390 630 {lab=op}
C {lab_pin.sym} 390 630 2 0 {name=l46 sig_type=std_logic lab=op}
N 370 570 390 570 {lab=VDDA}
C {lab_pin.sym} 390 570 2 0 {name=l47 sig_type=std_logic lab=VDDA}
N 370 600 410 600 {lab=VDDA}
C {lab_pin.sym} 410 600 2 0 {name=l48 sig_type=std_logic lab=VDDA}
T {cross-coupled P, keeps the winner at VDDA} 310 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MLPN
l=0.2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 580 600 560 600 {lab=op}
C {lab_pin.sym} 560 600 0 0 {name=l49 sig_type=std_logic lab=op}
N 620 630 640 630 {lab=on}
C {lab_pin.sym} 640 630 2 0 {name=l50 sig_type=std_logic lab=on}
N 620 570 640 570 {lab=VDDA}
C {lab_pin.sym} 640 570 2 0 {name=l51 sig_type=std_logic lab=VDDA}
N 620 600 660 600 {lab=VDDA}
C {lab_pin.sym} 660 600 2 0 {name=l52 sig_type=std_logic lab=VDDA}
T {matched to MLPP} 560 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 800 0 0 {name=MLNP
l=0.2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 330 800 310 800 {lab=on}
C {lab_pin.sym} 310 800 0 0 {name=l53 sig_type=std_logic lab=on}
N 370 770 390 770 {lab=op}
C {lab_pin.sym} 390 770 2 0 {name=l54 sig_type=std_logic lab=op}
N 370 830 390 830 {lab=gp}
C {lab_pin.sym} 390 830 2 0 {name=l55 sig_type=std_logic lab=gp}
N 370 800 410 800 {lab=VSS}
C {lab_pin.sym} 410 800 2 0 {name=l56 sig_type=std_logic lab=VSS}
T {cross-coupled N, L = 0.2 um for matching} 310 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MLNN
l=0.2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 580 800 560 800 {lab=op}
C {lab_pin.sym} 560 800 0 0 {name=l57 sig_type=std_logic lab=op}
N 620 770 640 770 {lab=on}
C {lab_pin.sym} 640 770 2 0 {name=l58 sig_type=std_logic lab=on}
N 620 830 640 830 {lab=gn}
C {lab_pin.sym} 640 830 2 0 {name=l59 sig_type=std_logic lab=gn}
N 620 800 660 800 {lab=VSS}
C {lab_pin.sym} 660 800 2 0 {name=l60 sig_type=std_logic lab=VSS}
T {matched to MLNP} 560 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 1000 0 0 {name=MNP
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 330 1000 310 1000 {lab=fp}
C {lab_pin.sym} 310 1000 0 0 {name=l61 sig_type=std_logic lab=fp}
N 370 970 390 970 {lab=gp}
C {lab_pin.sym} 390 970 2 0 {name=l62 sig_type=std_logic lab=gp}
N 370 1030 390 1030 {lab=VSS}
C {lab_pin.sym} 390 1030 2 0 {name=l63 sig_type=std_logic lab=VSS}
N 370 1000 410 1000 {lab=VSS}
C {lab_pin.sym} 410 1000 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {stage 2 input, W*L = 0.5 um2 for offset. It turns on near fp = Vthn, which tracks where the input pair leaves saturation at 0 V common mode} 310 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MNN
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 580 1000 560 1000 {lab=fn}
C {lab_pin.sym} 560 1000 0 0 {name=l65 sig_type=std_logic lab=fn}
N 620 970 640 970 {lab=gn}
C {lab_pin.sym} 640 970 2 0 {name=l66 sig_type=std_logic lab=gn}
N 620 1030 640 1030 {lab=VSS}
C {lab_pin.sym} 640 1030 2 0 {name=l67 sig_type=std_logic lab=VSS}
N 620 1000 660 1000 {lab=VSS}
C {lab_pin.sym} 660 1000 2 0 {name=l68 sig_type=std_logic lab=VSS}
T {matched to MNP} 560 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MBPP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1480 0 1460 0 {lab=on}
C {lab_pin.sym} 1460 0 0 0 {name=l69 sig_type=std_logic lab=on}
N 1520 30 1540 30 {lab=sp}
C {lab_pin.sym} 1540 30 2 0 {name=l70 sig_type=std_logic lab=sp}
N 1520 -30 1540 -30 {lab=VDDA}
C {lab_pin.sym} 1540 -30 2 0 {name=l71 sig_type=std_logic lab=VDDA}
N 1520 0 1560 0 {lab=VDDA}
C {lab_pin.sym} 1560 0 2 0 {name=l72 sig_type=std_logic lab=VDDA}
T {weak P, low trip point} 1460 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 150 0 0 {name=MBPN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1480 150 1460 150 {lab=on}
C {lab_pin.sym} 1460 150 0 0 {name=l73 sig_type=std_logic lab=on}
N 1520 120 1540 120 {lab=sp}
C {lab_pin.sym} 1540 120 2 0 {name=l74 sig_type=std_logic lab=sp}
N 1520 180 1540 180 {lab=VSS}
C {lab_pin.sym} 1540 180 2 0 {name=l75 sig_type=std_logic lab=VSS}
N 1520 150 1560 150 {lab=VSS}
C {lab_pin.sym} 1560 150 2 0 {name=l76 sig_type=std_logic lab=VSS}
T {strong N, the common-mode dip of op/on must not set the latch} 1460 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 0 0 0 {name=MBNP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1730 0 1710 0 {lab=op}
C {lab_pin.sym} 1710 0 0 0 {name=l77 sig_type=std_logic lab=op}
N 1770 30 1790 30 {lab=sn}
C {lab_pin.sym} 1790 30 2 0 {name=l78 sig_type=std_logic lab=sn}
N 1770 -30 1790 -30 {lab=VDDA}
C {lab_pin.sym} 1790 -30 2 0 {name=l79 sig_type=std_logic lab=VDDA}
N 1770 0 1810 0 {lab=VDDA}
C {lab_pin.sym} 1810 0 2 0 {name=l80 sig_type=std_logic lab=VDDA}
T {matched to MBPP} 1710 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 150 0 0 {name=MBNN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1730 150 1710 150 {lab=op}
C {lab_pin.sym} 1710 150 0 0 {name=l81 sig_type=std_logic lab=op}
N 1770 120 1790 120 {lab=sn}
C {lab_pin.sym} 1790 120 2 0 {name=l82 sig_type=std_logic lab=sn}
N 1770 180 1790 180 {lab=VSS}
C {lab_pin.sym} 1790 180 2 0 {name=l83 sig_type=std_logic lab=VSS}
N 1770 150 1810 150 {lab=VSS}
C {lab_pin.sym} 1810 150 2 0 {name=l84 sig_type=std_logic lab=VSS}
T {matched to MBPN} 1710 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 350 0 0 {name=MSP1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1480 350 1460 350 {lab=sp}
C {lab_pin.sym} 1460 350 0 0 {name=l85 sig_type=std_logic lab=sp}
N 1520 380 1540 380 {lab=xa}
C {lab_pin.sym} 1540 380 2 0 {name=l86 sig_type=std_logic lab=xa}
N 1520 320 1540 320 {lab=VDDA}
C {lab_pin.sym} 1540 320 2 0 {name=l87 sig_type=std_logic lab=VDDA}
N 1520 350 1560 350 {lab=VDDA}
C {lab_pin.sym} 1560 350 2 0 {name=l88 sig_type=std_logic lab=VDDA}
T {NOR SR latch, holds the decision through reset} 1460 395 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 350 0 0 {name=MSP2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1730 350 1710 350 {lab=OUTP}
C {lab_pin.sym} 1710 350 0 0 {name=l89 sig_type=std_logic lab=OUTP}
N 1770 380 1790 380 {lab=OUTN}
C {lab_pin.sym} 1790 380 2 0 {name=l90 sig_type=std_logic lab=OUTN}
N 1770 320 1790 320 {lab=xa}
C {lab_pin.sym} 1790 320 2 0 {name=l91 sig_type=std_logic lab=xa}
N 1770 350 1810 350 {lab=VDDA}
C {lab_pin.sym} 1810 350 2 0 {name=l92 sig_type=std_logic lab=VDDA}
T {NOR SR latch} 1710 395 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=MSN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1480 500 1460 500 {lab=sp}
C {lab_pin.sym} 1460 500 0 0 {name=l93 sig_type=std_logic lab=sp}
N 1520 470 1540 470 {lab=OUTN}
C {lab_pin.sym} 1540 470 2 0 {name=l94 sig_type=std_logic lab=OUTN}
N 1520 530 1540 530 {lab=VSS}
C {lab_pin.sym} 1540 530 2 0 {name=l95 sig_type=std_logic lab=VSS}
N 1520 500 1560 500 {lab=VSS}
C {lab_pin.sym} 1560 500 2 0 {name=l96 sig_type=std_logic lab=VSS}
T {NOR SR latch} 1460 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 500 0 0 {name=MSN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1730 500 1710 500 {lab=OUTP}
C {lab_pin.sym} 1710 500 0 0 {name=l97 sig_type=std_logic lab=OUTP}
N 1770 470 1790 470 {lab=OUTN}
C {lab_pin.sym} 1790 470 2 0 {name=l98 sig_type=std_logic lab=OUTN}
N 1770 530 1790 530 {lab=VSS}
C {lab_pin.sym} 1790 530 2 0 {name=l99 sig_type=std_logic lab=VSS}
N 1770 500 1810 500 {lab=VSS}
C {lab_pin.sym} 1810 500 2 0 {name=l100 sig_type=std_logic lab=VSS}
T {NOR SR latch} 1710 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 350 0 0 {name=MRP1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2030 350 2010 350 {lab=sn}
C {lab_pin.sym} 2010 350 0 0 {name=l101 sig_type=std_logic lab=sn}
N 2070 380 2090 380 {lab=xb}
C {lab_pin.sym} 2090 380 2 0 {name=l102 sig_type=std_logic lab=xb}
N 2070 320 2090 320 {lab=VDDA}
C {lab_pin.sym} 2090 320 2 0 {name=l103 sig_type=std_logic lab=VDDA}
N 2070 350 2110 350 {lab=VDDA}
C {lab_pin.sym} 2110 350 2 0 {name=l104 sig_type=std_logic lab=VDDA}
T {mirror of MSP1} 2010 395 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 350 0 0 {name=MRP2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2280 350 2260 350 {lab=OUTN}
C {lab_pin.sym} 2260 350 0 0 {name=l105 sig_type=std_logic lab=OUTN}
N 2320 380 2340 380 {lab=OUTP}
C {lab_pin.sym} 2340 380 2 0 {name=l106 sig_type=std_logic lab=OUTP}
N 2320 320 2340 320 {lab=xb}
C {lab_pin.sym} 2340 320 2 0 {name=l107 sig_type=std_logic lab=xb}
N 2320 350 2360 350 {lab=VDDA}
C {lab_pin.sym} 2360 350 2 0 {name=l108 sig_type=std_logic lab=VDDA}
T {mirror of MSP2} 2260 395 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 500 0 0 {name=MRN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2030 500 2010 500 {lab=sn}
C {lab_pin.sym} 2010 500 0 0 {name=l109 sig_type=std_logic lab=sn}
N 2070 470 2090 470 {lab=OUTP}
C {lab_pin.sym} 2090 470 2 0 {name=l110 sig_type=std_logic lab=OUTP}
N 2070 530 2090 530 {lab=VSS}
C {lab_pin.sym} 2090 530 2 0 {name=l111 sig_type=std_logic lab=VSS}
N 2070 500 2110 500 {lab=VSS}
C {lab_pin.sym} 2110 500 2 0 {name=l112 sig_type=std_logic lab=VSS}
T {mirror of MSN1} 2010 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 500 0 0 {name=MRN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2280 500 2260 500 {lab=OUTN}
C {lab_pin.sym} 2260 500 0 0 {name=l113 sig_type=std_logic lab=OUTN}
N 2320 470 2340 470 {lab=OUTP}
C {lab_pin.sym} 2340 470 2 0 {name=l114 sig_type=std_logic lab=OUTP}
N 2320 530 2340 530 {lab=VSS}
C {lab_pin.sym} 2340 530 2 0 {name=l115 sig_type=std_logic lab=VSS}
N 2320 500 2360 500 {lab=VSS}
C {lab_pin.sym} 2360 500 2 0 {name=l116 sig_type=std_logic lab=VSS}
T {mirror of MSN2} 2260 545 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=CFP
model=cap_cmim
w=4e-6
l=4e-6
m=1
spiceprefix=X}
N 900 370 900 350 {lab=fp}
C {lab_pin.sym} 900 350 2 0 {name=l117 sig_type=std_logic lab=fp}
N 900 430 900 450 {lab=VSS}
C {lab_pin.sym} 900 450 2 0 {name=l118 sig_type=std_logic lab=VSS}
T {MIM, about 25 fF, integration cap, sets the noise} 860 465 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1150 400 0 0 {name=CFN
model=cap_cmim
w=4e-6
l=4e-6
m=1
spiceprefix=X}
N 1150 370 1150 350 {lab=fn}
C {lab_pin.sym} 1150 350 2 0 {name=l119 sig_type=std_logic lab=fn}
N 1150 430 1150 450 {lab=VSS}
C {lab_pin.sym} 1150 450 2 0 {name=l120 sig_type=std_logic lab=VSS}
T {matched to CFP} 1110 465 0 0 0.15 0.15 {}
C {capa.sym} 2500 0 0 0 {name=CWFP
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N 2500 -30 2500 -50 {lab=fp}
C {lab_pin.sym} 2500 -50 2 0 {name=l121 sig_type=std_logic lab=fp}
N 2500 30 2500 50 {lab=VSS}
C {lab_pin.sym} 2500 50 2 0 {name=l122 sig_type=std_logic lab=VSS}
C {capa.sym} 2650 0 0 0 {name=CWFN
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N 2650 -30 2650 -50 {lab=fn}
C {lab_pin.sym} 2650 -50 2 0 {name=l123 sig_type=std_logic lab=fn}
N 2650 30 2650 50 {lab=VSS}
C {lab_pin.sym} 2650 50 2 0 {name=l124 sig_type=std_logic lab=VSS}
C {capa.sym} 2500 150 0 0 {name=CWOP
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 2500 120 2500 100 {lab=op}
C {lab_pin.sym} 2500 100 2 0 {name=l125 sig_type=std_logic lab=op}
N 2500 180 2500 200 {lab=VSS}
C {lab_pin.sym} 2500 200 2 0 {name=l126 sig_type=std_logic lab=VSS}
C {capa.sym} 2650 150 0 0 {name=CWON
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 2650 120 2650 100 {lab=on}
C {lab_pin.sym} 2650 100 2 0 {name=l127 sig_type=std_logic lab=on}
N 2650 180 2650 200 {lab=VSS}
C {lab_pin.sym} 2650 200 2 0 {name=l128 sig_type=std_logic lab=VSS}
T {wire load estimates} 2480 -80 0 0 0.2 0.2 {}
T {The tail and reset drivers trip at different CLK levels. Between the two trips the stage 1 tail is on while\nrst still holds fp and fn, which gives the DC point for the noise estimate. The edge overlap costs a few fJ.} -40 -150 0 0 0.2 0.2 {}
T {A dynamic integrating preamplifier (stage 1) driving a StrongARM latch (stage 2), followed by an SR latch.} -40 -360 0 0 0.25 0.25 {}
T {Stage 2 draws no current until fp or fn passes the NMOS threshold, so it cannot fire at the CLK edge on its own mismatch.} -40 -290 0 0 0.2 0.2 {}
T {Every node is reset each cycle (fp/fn to VSS, op/on to VDDA), and the SR latch sits behind inverters\nthat see the same state every reset, so a decision does not depend on the previous one.} -40 -220 0 0 0.2 0.2 {}
