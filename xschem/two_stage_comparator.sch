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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MDP1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 -300 -40 -300 {lab=sp}
C {lab_pin.sym} -40 -300 0 0 {name=l1 sig_type=std_logic lab=sp}
N 20 -330 40 -330 {lab=VDDA}
C {lab_pin.sym} 40 -330 2 0 {name=l2 sig_type=std_logic lab=VDDA}
N 20 -270 40 -270 {lab=dx}
C {lab_pin.sym} 40 -270 2 0 {name=l3 sig_type=std_logic lab=dx}
N 20 -300 60 -300 {lab=VDDA}
C {lab_pin.sym} 60 -300 2 0 {name=l4 sig_type=std_logic lab=VDDA}
T {done NOR, doneb falls once either latch output has fired} -40 -255 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -300 0 0 {name=MDP2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 230 -300 210 -300 {lab=sn}
C {lab_pin.sym} 210 -300 0 0 {name=l5 sig_type=std_logic lab=sn}
N 270 -330 290 -330 {lab=dx}
C {lab_pin.sym} 290 -330 2 0 {name=l6 sig_type=std_logic lab=dx}
N 270 -270 290 -270 {lab=doneb}
C {lab_pin.sym} 290 -270 2 0 {name=l7 sig_type=std_logic lab=doneb}
N 270 -300 310 -300 {lab=VDDA}
C {lab_pin.sym} 310 -300 2 0 {name=l8 sig_type=std_logic lab=VDDA}
T {done NOR} 210 -255 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MDN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 -150 -40 -150 {lab=sp}
C {lab_pin.sym} -40 -150 0 0 {name=l9 sig_type=std_logic lab=sp}
N 20 -180 40 -180 {lab=doneb}
C {lab_pin.sym} 40 -180 2 0 {name=l10 sig_type=std_logic lab=doneb}
N 20 -120 40 -120 {lab=VSS}
C {lab_pin.sym} 40 -120 2 0 {name=l11 sig_type=std_logic lab=VSS}
N 20 -150 60 -150 {lab=VSS}
C {lab_pin.sym} 60 -150 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {done NOR} -40 -105 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -150 0 0 {name=MDN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 230 -150 210 -150 {lab=sn}
C {lab_pin.sym} 210 -150 0 0 {name=l13 sig_type=std_logic lab=sn}
N 270 -180 290 -180 {lab=doneb}
C {lab_pin.sym} 290 -180 2 0 {name=l14 sig_type=std_logic lab=doneb}
N 270 -120 290 -120 {lab=VSS}
C {lab_pin.sym} 290 -120 2 0 {name=l15 sig_type=std_logic lab=VSS}
N 270 -150 310 -150 {lab=VSS}
C {lab_pin.sym} 310 -150 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {done NOR} 210 -105 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MTDP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 0 -40 0 {lab=CLK}
C {lab_pin.sym} -40 0 0 0 {name=l17 sig_type=std_logic lab=CLK}
N 20 -30 40 -30 {lab=VDDA}
C {lab_pin.sym} 40 -30 2 0 {name=l18 sig_type=std_logic lab=VDDA}
N 20 30 40 30 {lab=tailb}
C {lab_pin.sym} 40 30 2 0 {name=l19 sig_type=std_logic lab=tailb}
N 20 0 60 0 {lab=VDDA}
C {lab_pin.sym} 60 0 2 0 {name=l20 sig_type=std_logic lab=VDDA}
T {tail NAND skewed low (weak P)} -40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MTDP2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 230 0 210 0 {lab=doneb}
C {lab_pin.sym} 210 0 0 0 {name=l21 sig_type=std_logic lab=doneb}
N 270 -30 290 -30 {lab=VDDA}
C {lab_pin.sym} 290 -30 2 0 {name=l22 sig_type=std_logic lab=VDDA}
N 270 30 290 30 {lab=tailb}
C {lab_pin.sym} 290 30 2 0 {name=l23 sig_type=std_logic lab=tailb}
N 270 0 310 0 {lab=VDDA}
C {lab_pin.sym} 310 0 2 0 {name=l24 sig_type=std_logic lab=VDDA}
T {turns the tail off after the decision} 210 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MTDN
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 150 -40 150 {lab=CLK}
C {lab_pin.sym} -40 150 0 0 {name=l25 sig_type=std_logic lab=CLK}
N 20 120 40 120 {lab=tailb}
C {lab_pin.sym} 40 120 2 0 {name=l26 sig_type=std_logic lab=tailb}
N 20 180 40 180 {lab=tx}
C {lab_pin.sym} 40 180 2 0 {name=l27 sig_type=std_logic lab=tx}
N 20 150 60 150 {lab=VSS}
C {lab_pin.sym} 60 150 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {strong N stack, turns the tail on early in the CLK rise} -40 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 150 0 0 {name=MTDN2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 230 150 210 150 {lab=doneb}
C {lab_pin.sym} 210 150 0 0 {name=l29 sig_type=std_logic lab=doneb}
N 270 120 290 120 {lab=tx}
C {lab_pin.sym} 290 120 2 0 {name=l30 sig_type=std_logic lab=tx}
N 270 180 290 180 {lab=VSS}
C {lab_pin.sym} 290 180 2 0 {name=l31 sig_type=std_logic lab=VSS}
N 270 150 310 150 {lab=VSS}
C {lab_pin.sym} 310 150 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {matched to MTDN} 210 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 350 0 0 {name=MRDP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 350 -40 350 {lab=CLK}
C {lab_pin.sym} -40 350 0 0 {name=l33 sig_type=std_logic lab=CLK}
N 20 320 40 320 {lab=VDDA}
C {lab_pin.sym} 40 320 2 0 {name=l34 sig_type=std_logic lab=VDDA}
N 20 380 40 380 {lab=rst}
C {lab_pin.sym} 40 380 2 0 {name=l35 sig_type=std_logic lab=rst}
N 20 350 60 350 {lab=VDDA}
C {lab_pin.sym} 60 350 2 0 {name=l36 sig_type=std_logic lab=VDDA}
T {reset NAND skewed high (strong P), rst still high at CLK = VDDA/2} -40 395 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 350 0 0 {name=MRDP2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 230 350 210 350 {lab=doneb}
C {lab_pin.sym} 210 350 0 0 {name=l37 sig_type=std_logic lab=doneb}
N 270 320 290 320 {lab=VDDA}
C {lab_pin.sym} 290 320 2 0 {name=l38 sig_type=std_logic lab=VDDA}
N 270 380 290 380 {lab=rst}
C {lab_pin.sym} 290 380 2 0 {name=l39 sig_type=std_logic lab=rst}
N 270 350 310 350 {lab=VDDA}
C {lab_pin.sym} 310 350 2 0 {name=l40 sig_type=std_logic lab=VDDA}
T {resets stage 1 after the decision} 210 395 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MRDN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 500 -40 500 {lab=CLK}
C {lab_pin.sym} -40 500 0 0 {name=l41 sig_type=std_logic lab=CLK}
N 20 470 40 470 {lab=rst}
C {lab_pin.sym} 40 470 2 0 {name=l42 sig_type=std_logic lab=rst}
N 20 530 40 530 {lab=rx}
C {lab_pin.sym} 40 530 2 0 {name=l43 sig_type=std_logic lab=rx}
N 20 500 60 500 {lab=VSS}
C {lab_pin.sym} 60 500 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {weak N stack, only two small reset gates} -40 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 500 0 0 {name=MRDN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 230 500 210 500 {lab=doneb}
C {lab_pin.sym} 210 500 0 0 {name=l45 sig_type=std_logic lab=doneb}
N 270 470 290 470 {lab=rx}
C {lab_pin.sym} 290 470 2 0 {name=l46 sig_type=std_logic lab=rx}
N 270 530 290 530 {lab=VSS}
C {lab_pin.sym} 290 530 2 0 {name=l47 sig_type=std_logic lab=VSS}
N 270 500 310 500 {lab=VSS}
C {lab_pin.sym} 310 500 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 0 0 0 {name=MT
l=1.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 530 0 510 0 {lab=tailb}
C {lab_pin.sym} 510 0 0 0 {name=l49 sig_type=std_logic lab=tailb}
N 570 -30 590 -30 {lab=VDDA}
C {lab_pin.sym} 590 -30 2 0 {name=l50 sig_type=std_logic lab=VDDA}
N 570 30 590 30 {lab=t1}
C {lab_pin.sym} 590 30 2 0 {name=l51 sig_type=std_logic lab=t1}
N 570 0 610 0 {lab=VDDA}
C {lab_pin.sym} 610 0 2 0 {name=l52 sig_type=std_logic lab=VDDA}
T {about 1 uA, keeps the pair in weak inversion for gain at the decision. Narrow to keep tailb light} 510 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 200 0 0 {name=MIP
l=0.25u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 530 200 510 200 {lab=INP}
C {lab_pin.sym} 510 200 0 0 {name=l53 sig_type=std_logic lab=INP}
N 570 170 590 170 {lab=t1}
C {lab_pin.sym} 590 170 2 0 {name=l54 sig_type=std_logic lab=t1}
N 570 230 590 230 {lab=fp}
C {lab_pin.sym} 590 230 2 0 {name=l55 sig_type=std_logic lab=fp}
N 570 200 610 200 {lab=VDDA}
C {lab_pin.sym} 610 200 2 0 {name=l56 sig_type=std_logic lab=VDDA}
T {W*L = 1.25 um2 for offset, no larger because of its gate current on the held plates} 510 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MIN
l=0.25u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 780 200 760 200 {lab=INN}
C {lab_pin.sym} 760 200 0 0 {name=l57 sig_type=std_logic lab=INN}
N 820 170 840 170 {lab=t1}
C {lab_pin.sym} 840 170 2 0 {name=l58 sig_type=std_logic lab=t1}
N 820 230 840 230 {lab=fn}
C {lab_pin.sym} 840 230 2 0 {name=l59 sig_type=std_logic lab=fn}
N 820 200 860 200 {lab=VDDA}
C {lab_pin.sym} 860 200 2 0 {name=l60 sig_type=std_logic lab=VDDA}
T {matched to MIP} 760 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 200 0 0 {name=MRFP
l=3u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1030 200 1010 200 {lab=rst}
C {lab_pin.sym} 1010 200 0 0 {name=l61 sig_type=std_logic lab=rst}
N 1070 170 1090 170 {lab=fp}
C {lab_pin.sym} 1090 170 2 0 {name=l62 sig_type=std_logic lab=fp}
N 1070 230 1090 230 {lab=VSS}
C {lab_pin.sym} 1090 230 2 0 {name=l63 sig_type=std_logic lab=VSS}
N 1070 200 1110 200 {lab=VSS}
C {lab_pin.sym} 1110 200 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {weak on purpose: Ron well above 1/gm of the pair, and a light load on rst} 1010 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MRFN
l=3u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1280 200 1260 200 {lab=rst}
C {lab_pin.sym} 1260 200 0 0 {name=l65 sig_type=std_logic lab=rst}
N 1320 170 1340 170 {lab=fn}
C {lab_pin.sym} 1340 170 2 0 {name=l66 sig_type=std_logic lab=fn}
N 1320 230 1340 230 {lab=VSS}
C {lab_pin.sym} 1340 230 2 0 {name=l67 sig_type=std_logic lab=VSS}
N 1320 200 1360 200 {lab=VSS}
C {lab_pin.sym} 1360 200 2 0 {name=l68 sig_type=std_logic lab=VSS}
T {matched to MRFP} 1260 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 400 0 0 {name=MPRP
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 530 400 510 400 {lab=CLK}
C {lab_pin.sym} 510 400 0 0 {name=l69 sig_type=std_logic lab=CLK}
N 570 370 590 370 {lab=VDDA}
C {lab_pin.sym} 590 370 2 0 {name=l70 sig_type=std_logic lab=VDDA}
N 570 430 590 430 {lab=op}
C {lab_pin.sym} 590 430 2 0 {name=l71 sig_type=std_logic lab=op}
N 570 400 610 400 {lab=VDDA}
C {lab_pin.sym} 610 400 2 0 {name=l72 sig_type=std_logic lab=VDDA}
T {weak on purpose, precharges op in about 1 ns and limits the crowbar through MLNP and MNP while fp is still being reset} 510 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MPRN
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 780 400 760 400 {lab=CLK}
C {lab_pin.sym} 760 400 0 0 {name=l73 sig_type=std_logic lab=CLK}
N 820 370 840 370 {lab=VDDA}
C {lab_pin.sym} 840 370 2 0 {name=l74 sig_type=std_logic lab=VDDA}
N 820 430 840 430 {lab=on}
C {lab_pin.sym} 840 430 2 0 {name=l75 sig_type=std_logic lab=on}
N 820 400 860 400 {lab=VDDA}
C {lab_pin.sym} 860 400 2 0 {name=l76 sig_type=std_logic lab=VDDA}
T {matched to MPRP} 760 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 600 0 0 {name=MLPP
l=0.2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 530 600 510 600 {lab=on}
C {lab_pin.sym} 510 600 0 0 {name=l77 sig_type=std_logic lab=on}
N 570 570 590 570 {lab=VDDA}
C {lab_pin.sym} 590 570 2 0 {name=l78 sig_type=std_logic lab=VDDA}
N 570 630 590 630 {lab=op}
C {lab_pin.sym} 590 630 2 0 {name=l79 sig_type=std_logic lab=op}
N 570 600 610 600 {lab=VDDA}
C {lab_pin.sym} 610 600 2 0 {name=l80 sig_type=std_logic lab=VDDA}
T {cross-coupled P, keeps the winner at VDDA} 510 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MLPN
l=0.2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 780 600 760 600 {lab=op}
C {lab_pin.sym} 760 600 0 0 {name=l81 sig_type=std_logic lab=op}
N 820 570 840 570 {lab=VDDA}
C {lab_pin.sym} 840 570 2 0 {name=l82 sig_type=std_logic lab=VDDA}
N 820 630 840 630 {lab=on}
C {lab_pin.sym} 840 630 2 0 {name=l83 sig_type=std_logic lab=on}
N 820 600 860 600 {lab=VDDA}
C {lab_pin.sym} 860 600 2 0 {name=l84 sig_type=std_logic lab=VDDA}
T {matched to MLPP} 760 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 800 0 0 {name=MLNP
l=0.2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 530 800 510 800 {lab=on}
C {lab_pin.sym} 510 800 0 0 {name=l85 sig_type=std_logic lab=on}
N 570 770 590 770 {lab=op}
C {lab_pin.sym} 590 770 2 0 {name=l86 sig_type=std_logic lab=op}
N 570 830 590 830 {lab=gp}
C {lab_pin.sym} 590 830 2 0 {name=l87 sig_type=std_logic lab=gp}
N 570 800 610 800 {lab=VSS}
C {lab_pin.sym} 610 800 2 0 {name=l88 sig_type=std_logic lab=VSS}
T {cross-coupled N, L = 0.2 um for matching} 510 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MLNN
l=0.2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 780 800 760 800 {lab=op}
C {lab_pin.sym} 760 800 0 0 {name=l89 sig_type=std_logic lab=op}
N 820 770 840 770 {lab=on}
C {lab_pin.sym} 840 770 2 0 {name=l90 sig_type=std_logic lab=on}
N 820 830 840 830 {lab=gn}
C {lab_pin.sym} 840 830 2 0 {name=l91 sig_type=std_logic lab=gn}
N 820 800 860 800 {lab=VSS}
C {lab_pin.sym} 860 800 2 0 {name=l92 sig_type=std_logic lab=VSS}
T {matched to MLNP} 760 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 1000 0 0 {name=MNP
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 530 1000 510 1000 {lab=fp}
C {lab_pin.sym} 510 1000 0 0 {name=l93 sig_type=std_logic lab=fp}
N 570 970 590 970 {lab=gp}
C {lab_pin.sym} 590 970 2 0 {name=l94 sig_type=std_logic lab=gp}
N 570 1030 590 1030 {lab=VSS}
C {lab_pin.sym} 590 1030 2 0 {name=l95 sig_type=std_logic lab=VSS}
N 570 1000 610 1000 {lab=VSS}
C {lab_pin.sym} 610 1000 2 0 {name=l96 sig_type=std_logic lab=VSS}
T {stage 2 input, W*L = 0.5 um2 for offset. Narrow, so its subthreshold current cannot fire the latch before fp reaches its threshold} 510 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MNN
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 780 1000 760 1000 {lab=fn}
C {lab_pin.sym} 760 1000 0 0 {name=l97 sig_type=std_logic lab=fn}
N 820 970 840 970 {lab=gn}
C {lab_pin.sym} 840 970 2 0 {name=l98 sig_type=std_logic lab=gn}
N 820 1030 840 1030 {lab=VSS}
C {lab_pin.sym} 840 1030 2 0 {name=l99 sig_type=std_logic lab=VSS}
N 820 1000 860 1000 {lab=VSS}
C {lab_pin.sym} 860 1000 2 0 {name=l100 sig_type=std_logic lab=VSS}
T {matched to MNP} 760 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MBPP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1580 0 1560 0 {lab=on}
C {lab_pin.sym} 1560 0 0 0 {name=l101 sig_type=std_logic lab=on}
N 1620 -30 1640 -30 {lab=VDDA}
C {lab_pin.sym} 1640 -30 2 0 {name=l102 sig_type=std_logic lab=VDDA}
N 1620 30 1640 30 {lab=sp}
C {lab_pin.sym} 1640 30 2 0 {name=l103 sig_type=std_logic lab=sp}
N 1620 0 1660 0 {lab=VDDA}
C {lab_pin.sym} 1660 0 2 0 {name=l104 sig_type=std_logic lab=VDDA}
T {weak P, low trip point} 1560 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 150 0 0 {name=MBPN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1580 150 1560 150 {lab=on}
C {lab_pin.sym} 1560 150 0 0 {name=l105 sig_type=std_logic lab=on}
N 1620 120 1640 120 {lab=sp}
C {lab_pin.sym} 1640 120 2 0 {name=l106 sig_type=std_logic lab=sp}
N 1620 180 1640 180 {lab=VSS}
C {lab_pin.sym} 1640 180 2 0 {name=l107 sig_type=std_logic lab=VSS}
N 1620 150 1660 150 {lab=VSS}
C {lab_pin.sym} 1660 150 2 0 {name=l108 sig_type=std_logic lab=VSS}
T {strong N, the common-mode dip of op/on must not set the latch} 1560 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 0 0 0 {name=MBNP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1830 0 1810 0 {lab=op}
C {lab_pin.sym} 1810 0 0 0 {name=l109 sig_type=std_logic lab=op}
N 1870 -30 1890 -30 {lab=VDDA}
C {lab_pin.sym} 1890 -30 2 0 {name=l110 sig_type=std_logic lab=VDDA}
N 1870 30 1890 30 {lab=sn}
C {lab_pin.sym} 1890 30 2 0 {name=l111 sig_type=std_logic lab=sn}
N 1870 0 1910 0 {lab=VDDA}
C {lab_pin.sym} 1910 0 2 0 {name=l112 sig_type=std_logic lab=VDDA}
T {matched to MBPP} 1810 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 150 0 0 {name=MBNN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1830 150 1810 150 {lab=op}
C {lab_pin.sym} 1810 150 0 0 {name=l113 sig_type=std_logic lab=op}
N 1870 120 1890 120 {lab=sn}
C {lab_pin.sym} 1890 120 2 0 {name=l114 sig_type=std_logic lab=sn}
N 1870 180 1890 180 {lab=VSS}
C {lab_pin.sym} 1890 180 2 0 {name=l115 sig_type=std_logic lab=VSS}
N 1870 150 1910 150 {lab=VSS}
C {lab_pin.sym} 1910 150 2 0 {name=l116 sig_type=std_logic lab=VSS}
T {matched to MBPN} 1810 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 350 0 0 {name=MSP1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1580 350 1560 350 {lab=sp}
C {lab_pin.sym} 1560 350 0 0 {name=l117 sig_type=std_logic lab=sp}
N 1620 320 1640 320 {lab=VDDA}
C {lab_pin.sym} 1640 320 2 0 {name=l118 sig_type=std_logic lab=VDDA}
N 1620 380 1640 380 {lab=xa}
C {lab_pin.sym} 1640 380 2 0 {name=l119 sig_type=std_logic lab=xa}
N 1620 350 1660 350 {lab=VDDA}
C {lab_pin.sym} 1660 350 2 0 {name=l120 sig_type=std_logic lab=VDDA}
T {NOR SR latch, holds the decision through reset} 1560 395 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 350 0 0 {name=MSP2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1830 350 1810 350 {lab=OUTP}
C {lab_pin.sym} 1810 350 0 0 {name=l121 sig_type=std_logic lab=OUTP}
N 1870 320 1890 320 {lab=xa}
C {lab_pin.sym} 1890 320 2 0 {name=l122 sig_type=std_logic lab=xa}
N 1870 380 1890 380 {lab=OUTN}
C {lab_pin.sym} 1890 380 2 0 {name=l123 sig_type=std_logic lab=OUTN}
N 1870 350 1910 350 {lab=VDDA}
C {lab_pin.sym} 1910 350 2 0 {name=l124 sig_type=std_logic lab=VDDA}
T {NOR SR latch} 1810 395 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=MSN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1580 500 1560 500 {lab=sp}
C {lab_pin.sym} 1560 500 0 0 {name=l125 sig_type=std_logic lab=sp}
N 1620 470 1640 470 {lab=OUTN}
C {lab_pin.sym} 1640 470 2 0 {name=l126 sig_type=std_logic lab=OUTN}
N 1620 530 1640 530 {lab=VSS}
C {lab_pin.sym} 1640 530 2 0 {name=l127 sig_type=std_logic lab=VSS}
N 1620 500 1660 500 {lab=VSS}
C {lab_pin.sym} 1660 500 2 0 {name=l128 sig_type=std_logic lab=VSS}
T {NOR SR latch} 1560 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 500 0 0 {name=MSN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1830 500 1810 500 {lab=OUTP}
C {lab_pin.sym} 1810 500 0 0 {name=l129 sig_type=std_logic lab=OUTP}
N 1870 470 1890 470 {lab=OUTN}
C {lab_pin.sym} 1890 470 2 0 {name=l130 sig_type=std_logic lab=OUTN}
N 1870 530 1890 530 {lab=VSS}
C {lab_pin.sym} 1890 530 2 0 {name=l131 sig_type=std_logic lab=VSS}
N 1870 500 1910 500 {lab=VSS}
C {lab_pin.sym} 1910 500 2 0 {name=l132 sig_type=std_logic lab=VSS}
T {NOR SR latch} 1810 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 350 0 0 {name=MRP1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2130 350 2110 350 {lab=sn}
C {lab_pin.sym} 2110 350 0 0 {name=l133 sig_type=std_logic lab=sn}
N 2170 320 2190 320 {lab=VDDA}
C {lab_pin.sym} 2190 320 2 0 {name=l134 sig_type=std_logic lab=VDDA}
N 2170 380 2190 380 {lab=xb}
C {lab_pin.sym} 2190 380 2 0 {name=l135 sig_type=std_logic lab=xb}
N 2170 350 2210 350 {lab=VDDA}
C {lab_pin.sym} 2210 350 2 0 {name=l136 sig_type=std_logic lab=VDDA}
T {mirror of MSP1} 2110 395 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 350 0 0 {name=MRP2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2380 350 2360 350 {lab=OUTN}
C {lab_pin.sym} 2360 350 0 0 {name=l137 sig_type=std_logic lab=OUTN}
N 2420 320 2440 320 {lab=xb}
C {lab_pin.sym} 2440 320 2 0 {name=l138 sig_type=std_logic lab=xb}
N 2420 380 2440 380 {lab=OUTP}
C {lab_pin.sym} 2440 380 2 0 {name=l139 sig_type=std_logic lab=OUTP}
N 2420 350 2460 350 {lab=VDDA}
C {lab_pin.sym} 2460 350 2 0 {name=l140 sig_type=std_logic lab=VDDA}
T {mirror of MSP2} 2360 395 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 500 0 0 {name=MRN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2130 500 2110 500 {lab=sn}
C {lab_pin.sym} 2110 500 0 0 {name=l141 sig_type=std_logic lab=sn}
N 2170 470 2190 470 {lab=OUTP}
C {lab_pin.sym} 2190 470 2 0 {name=l142 sig_type=std_logic lab=OUTP}
N 2170 530 2190 530 {lab=VSS}
C {lab_pin.sym} 2190 530 2 0 {name=l143 sig_type=std_logic lab=VSS}
N 2170 500 2210 500 {lab=VSS}
C {lab_pin.sym} 2210 500 2 0 {name=l144 sig_type=std_logic lab=VSS}
T {mirror of MSN1} 2110 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 500 0 0 {name=MRN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2380 500 2360 500 {lab=OUTN}
C {lab_pin.sym} 2360 500 0 0 {name=l145 sig_type=std_logic lab=OUTN}
N 2420 470 2440 470 {lab=OUTP}
C {lab_pin.sym} 2440 470 2 0 {name=l146 sig_type=std_logic lab=OUTP}
N 2420 530 2440 530 {lab=VSS}
C {lab_pin.sym} 2440 530 2 0 {name=l147 sig_type=std_logic lab=VSS}
N 2420 500 2460 500 {lab=VSS}
C {lab_pin.sym} 2460 500 2 0 {name=l148 sig_type=std_logic lab=VSS}
T {mirror of MSN2} 2360 545 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1050 400 0 0 {name=CFP
model=cap_cmim
w=4e-6
l=4e-6
m=1
spiceprefix=X}
N 1050 370 1050 350 {lab=fp}
C {lab_pin.sym} 1050 350 2 0 {name=l149 sig_type=std_logic lab=fp}
N 1050 430 1050 450 {lab=VSS}
C {lab_pin.sym} 1050 450 2 0 {name=l150 sig_type=std_logic lab=VSS}
T {MIM, about 25 fF, integration cap, sets the stage 1 noise} 1010 465 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 400 0 0 {name=CFN
model=cap_cmim
w=4e-6
l=4e-6
m=1
spiceprefix=X}
N 1300 370 1300 350 {lab=fn}
C {lab_pin.sym} 1300 350 2 0 {name=l151 sig_type=std_logic lab=fn}
N 1300 430 1300 450 {lab=VSS}
C {lab_pin.sym} 1300 450 2 0 {name=l152 sig_type=std_logic lab=VSS}
T {matched to CFP} 1260 465 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1050 650 0 0 {name=COP
model=cap_cmim
w=2e-6
l=2e-6
m=1
spiceprefix=X}
N 1050 620 1050 600 {lab=op}
C {lab_pin.sym} 1050 600 2 0 {name=l153 sig_type=std_logic lab=op}
N 1050 680 1050 700 {lab=VSS}
C {lab_pin.sym} 1050 700 2 0 {name=l154 sig_type=std_logic lab=VSS}
T {MIM, about 7 fF, lengthens the latch's linear phase for its noise} 1010 715 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 650 0 0 {name=CON
model=cap_cmim
w=2e-6
l=2e-6
m=1
spiceprefix=X}
N 1300 620 1300 600 {lab=on}
C {lab_pin.sym} 1300 600 2 0 {name=l155 sig_type=std_logic lab=on}
N 1300 680 1300 700 {lab=VSS}
C {lab_pin.sym} 1300 700 2 0 {name=l156 sig_type=std_logic lab=VSS}
T {matched to COP} 1260 715 0 0 0.15 0.15 {}
C {capa.sym} 2700 0 0 0 {name=CWFP
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N 2700 -30 2700 -50 {lab=fp}
C {lab_pin.sym} 2700 -50 2 0 {name=l157 sig_type=std_logic lab=fp}
N 2700 30 2700 50 {lab=VSS}
C {lab_pin.sym} 2700 50 2 0 {name=l158 sig_type=std_logic lab=VSS}
C {capa.sym} 2850 0 0 0 {name=CWFN
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N 2850 -30 2850 -50 {lab=fn}
C {lab_pin.sym} 2850 -50 2 0 {name=l159 sig_type=std_logic lab=fn}
N 2850 30 2850 50 {lab=VSS}
C {lab_pin.sym} 2850 50 2 0 {name=l160 sig_type=std_logic lab=VSS}
C {capa.sym} 2700 150 0 0 {name=CWOP
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 2700 120 2700 100 {lab=op}
C {lab_pin.sym} 2700 100 2 0 {name=l161 sig_type=std_logic lab=op}
N 2700 180 2700 200 {lab=VSS}
C {lab_pin.sym} 2700 200 2 0 {name=l162 sig_type=std_logic lab=VSS}
C {capa.sym} 2850 150 0 0 {name=CWON
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 2850 120 2850 100 {lab=on}
C {lab_pin.sym} 2850 100 2 0 {name=l163 sig_type=std_logic lab=on}
N 2850 180 2850 200 {lab=VSS}
C {lab_pin.sym} 2850 200 2 0 {name=l164 sig_type=std_logic lab=VSS}
T {wire load estimates} 2680 -80 0 0 0.2 0.2 {}
T {A dynamic integrating preamplifier (stage 1) driving a StrongARM latch (stage 2), followed by an SR latch.} -40 -560 0 0 0.25 0.25 {}
T {Stage 2 draws no current until fp or fn passes the NMOS threshold, so it cannot fire at the CLK edge on its own mismatch.} -40 -510 0 0 0.2 0.2 {}
T {Every node is reset each cycle (fp/fn to VSS, op/on to VDDA), and the SR latch sits behind inverters\nthat see the same state every reset, so a decision does not depend on the previous one.} -40 -470 0 0 0.2 0.2 {}
T {Once either inverter output rises, doneb turns the tail off and resets fp/fn for the rest of the high phase.\nThe input pair's channel is then no longer inverted, which keeps its gate current off the held plates.\nop/on float at their decided levels and the SR latch holds the decision until the next one.} -40 -420 0 0 0.2 0.2 {}
T {The tail and reset drivers trip at different CLK levels. Between the two trips the stage 1 tail is on while\nrst still holds fp and fn, which gives the DC point for the noise estimate. The edge overlap costs a few fJ.} -40 -360 0 0 0.2 0.2 {}
