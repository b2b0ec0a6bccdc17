v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/xtal32k_sch.py from its device table; edit the table, not this file.} 0 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=BOOST}
C {opin.sym} -400 160 0 0 {name=p5 lab=CLK}
C {iopin.sym} -400 200 0 0 {name=p6 lab=xin1}
C {iopin.sym} -400 240 0 0 {name=p7 lab=xout1}
C {iopin.sym} -400 280 0 0 {name=p8 lab=xin2}
C {iopin.sym} -400 320 0 0 {name=p9 lab=xout2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=1u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=xin1}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=xout1}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MP1
l=0.8u
w=104u
ng=13
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 0 0 0 {name=l5 sig_type=std_logic lab=xin1}
C {lab_pin.sym} 260 -30 0 1 {name=l6 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 260 30 0 1 {name=l7 sig_type=std_logic lab=xout1}
C {lab_pin.sym} 260 0 0 1 {name=l8 sig_type=std_logic lab=vtail}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MN2
l=1u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 0 0 0 {name=l9 sig_type=std_logic lab=xin2}
C {lab_pin.sym} 500 -30 0 1 {name=l10 sig_type=std_logic lab=xout2}
C {lab_pin.sym} 500 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MP2
l=0.8u
w=104u
ng=13
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 0 0 0 {name=l13 sig_type=std_logic lab=xin2}
C {lab_pin.sym} 740 -30 0 1 {name=l14 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 740 30 0 1 {name=l15 sig_type=std_logic lab=xout2}
C {lab_pin.sym} 740 0 0 1 {name=l16 sig_type=std_logic lab=vtail}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MPT
l=4u
w=150u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 0 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 980 -30 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 30 0 1 {name=l19 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 980 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPTB
l=4u
w=42u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 0 0 0 {name=l21 sig_type=std_logic lab=vbpb}
C {lab_pin.sym} 1220 -30 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 30 0 1 {name=l23 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1220 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MPGB
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 0 0 0 {name=l25 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 1460 -30 0 1 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1460 30 0 1 {name=l27 sig_type=std_logic lab=vbpb}
C {lab_pin.sym} 1460 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MNGB
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1660 0 0 0 {name=l29 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 1700 -30 0 1 {name=l30 sig_type=std_logic lab=vbpb}
C {lab_pin.sym} 1700 30 0 1 {name=l31 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1700 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPUB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 200 0 0 {name=l33 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 20 170 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 230 0 1 {name=l35 sig_type=std_logic lab=vbpb}
C {lab_pin.sym} 20 200 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 200 0 0 {name=MPBI
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 200 0 0 {name=l37 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 260 170 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 230 0 1 {name=l39 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 260 200 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=MNBI
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 200 0 0 {name=l41 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 500 170 0 1 {name=l42 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 500 230 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 200 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=MNRI
l=0.13u
w=20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 200 0 0 {name=l45 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 740 170 0 1 {name=l46 sig_type=std_logic lab=rin_2}
C {lab_pin.sym} 740 230 0 1 {name=l47 sig_type=std_logic lab=rin_3}
C {lab_pin.sym} 740 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MNRD
l=0.13u
w=20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 200 0 0 {name=l49 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 980 170 0 1 {name=l50 sig_type=std_logic lab=rdb_1}
C {lab_pin.sym} 980 230 0 1 {name=l51 sig_type=std_logic lab=rdb_2}
C {lab_pin.sym} 980 200 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNPD1
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 200 0 0 {name=l53 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1220 170 0 1 {name=l54 sig_type=std_logic lab=xout1}
C {lab_pin.sym} 1220 230 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 200 0 0 {name=MNPD2
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 200 0 0 {name=l57 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1460 170 0 1 {name=l58 sig_type=std_logic lab=xout2}
C {lab_pin.sym} 1460 230 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 200 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 200 0 0 {name=MNTOFF
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1660 200 0 0 {name=l61 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1700 170 0 1 {name=l62 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1700 230 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 200 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNCTOFF
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 400 0 0 {name=l65 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 370 0 1 {name=l66 sig_type=std_logic lab=cmp_tail}
C {lab_pin.sym} 20 430 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 400 0 0 {name=MPE
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 400 0 0 {name=l69 sig_type=std_logic lab=EN}
C {lab_pin.sym} 260 370 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 430 0 1 {name=l71 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 260 400 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 400 0 0 {name=MNE
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 400 0 0 {name=l73 sig_type=std_logic lab=EN}
C {lab_pin.sym} 500 370 0 1 {name=l74 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 500 430 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 400 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=MNR1
l=8u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 400 0 0 {name=l77 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 740 370 0 1 {name=l78 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 740 430 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 400 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=MNR2
l=4u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 400 0 0 {name=l81 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 370 0 1 {name=l82 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 980 430 0 1 {name=l83 sig_type=std_logic lab=ref_res}
C {lab_pin.sym} 980 400 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPR1
l=4u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 400 0 0 {name=l85 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 370 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 430 0 1 {name=l87 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 400 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 400 0 0 {name=MPR2
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 400 0 0 {name=l89 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1460 370 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 430 0 1 {name=l91 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1460 400 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 400 0 0 {name=MPOFF
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1660 400 0 0 {name=l93 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1700 370 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 430 0 1 {name=l95 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1700 400 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNOFF
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 600 0 0 {name=l97 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 570 0 1 {name=l98 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 630 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 600 0 0 {name=MST1A
l=100u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 600 0 0 {name=l101 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 260 570 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 630 0 1 {name=l103 sig_type=std_logic lab=start_a}
C {lab_pin.sym} 260 600 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 600 0 0 {name=MST1B
l=100u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 460 600 0 0 {name=l105 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 500 570 0 1 {name=l106 sig_type=std_logic lab=start_a}
C {lab_pin.sym} 500 630 0 1 {name=l107 sig_type=std_logic lab=start_b}
C {lab_pin.sym} 500 600 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 600 0 0 {name=MST1C
l=100u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 600 0 0 {name=l109 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 740 570 0 1 {name=l110 sig_type=std_logic lab=start_b}
C {lab_pin.sym} 740 630 0 1 {name=l111 sig_type=std_logic lab=start}
C {lab_pin.sym} 740 600 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=MST2
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 600 0 0 {name=l113 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 570 0 1 {name=l114 sig_type=std_logic lab=start}
C {lab_pin.sym} 980 630 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 600 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MST3
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 600 0 0 {name=l117 sig_type=std_logic lab=start}
C {lab_pin.sym} 1220 570 0 1 {name=l118 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 630 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 600 0 0 {name=MSTOFF
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 600 0 0 {name=l121 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1460 570 0 1 {name=l122 sig_type=std_logic lab=start}
C {lab_pin.sym} 1460 630 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 600 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 600 0 0 {name=MPCT
l=4u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1660 600 0 0 {name=l125 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1700 570 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 630 0 1 {name=l127 sig_type=std_logic lab=cmp_tail}
C {lab_pin.sym} 1700 600 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPCA
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 800 0 0 {name=l129 sig_type=std_logic lab=xin1}
C {lab_pin.sym} 20 770 0 1 {name=l130 sig_type=std_logic lab=cmp_tail}
C {lab_pin.sym} 20 830 0 1 {name=l131 sig_type=std_logic lab=cmp_a}
C {lab_pin.sym} 20 800 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 800 0 0 {name=MPCB
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 800 0 0 {name=l133 sig_type=std_logic lab=xin2}
C {lab_pin.sym} 260 770 0 1 {name=l134 sig_type=std_logic lab=cmp_tail}
C {lab_pin.sym} 260 830 0 1 {name=l135 sig_type=std_logic lab=cmp_out}
C {lab_pin.sym} 260 800 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 800 0 0 {name=MNCA
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 800 0 0 {name=l137 sig_type=std_logic lab=cmp_a}
C {lab_pin.sym} 500 770 0 1 {name=l138 sig_type=std_logic lab=cmp_a}
C {lab_pin.sym} 500 830 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 800 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 0 {name=MNCB
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 800 0 0 {name=l141 sig_type=std_logic lab=cmp_a}
C {lab_pin.sym} 740 770 0 1 {name=l142 sig_type=std_logic lab=cmp_out}
C {lab_pin.sym} 740 830 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 800 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=MNCOFF
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 800 0 0 {name=l145 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 980 770 0 1 {name=l146 sig_type=std_logic lab=cmp_out}
C {lab_pin.sym} 980 830 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 800 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MPK1
l=16u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 800 0 0 {name=l149 sig_type=std_logic lab=cmp_out}
C {lab_pin.sym} 1220 770 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 830 0 1 {name=l151 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1220 800 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 800 0 0 {name=MNK1
l=16u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 800 0 0 {name=l153 sig_type=std_logic lab=cmp_out}
C {lab_pin.sym} 1460 770 0 1 {name=l154 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1460 830 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 800 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 800 0 0 {name=MPK2
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1660 800 0 0 {name=l157 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1700 770 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 830 0 1 {name=l159 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1700 800 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNK2
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 1000 0 0 {name=l161 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 20 970 0 1 {name=l162 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 1030 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 1000 0 0 {name=RF10
w=0.5u
l=1235u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 970 0 1 {name=l165 sig_type=std_logic lab=xout1}
C {lab_pin.sym} 0 1030 0 1 {name=l166 sig_type=std_logic lab=rf1_1}
C {sg13g2_pr/rhigh.sym} 240 1000 0 0 {name=RF11
w=0.5u
l=1235u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 240 970 0 1 {name=l167 sig_type=std_logic lab=rf1_1}
C {lab_pin.sym} 240 1030 0 1 {name=l168 sig_type=std_logic lab=rf1_2}
C {sg13g2_pr/rhigh.sym} 480 1000 0 0 {name=RF12
w=0.5u
l=1235u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 480 970 0 1 {name=l169 sig_type=std_logic lab=rf1_2}
C {lab_pin.sym} 480 1030 0 1 {name=l170 sig_type=std_logic lab=rf1_3}
C {sg13g2_pr/rhigh.sym} 720 1000 0 0 {name=RF13
w=0.5u
l=1235u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 720 970 0 1 {name=l171 sig_type=std_logic lab=rf1_3}
C {lab_pin.sym} 720 1030 0 1 {name=l172 sig_type=std_logic lab=xin1}
C {sg13g2_pr/rhigh.sym} 960 1000 0 0 {name=RF20
w=0.5u
l=1235u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 960 970 0 1 {name=l173 sig_type=std_logic lab=xout2}
C {lab_pin.sym} 960 1030 0 1 {name=l174 sig_type=std_logic lab=rf2_1}
C {sg13g2_pr/rhigh.sym} 1200 1000 0 0 {name=RF21
w=0.5u
l=1235u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 970 0 1 {name=l175 sig_type=std_logic lab=rf2_1}
C {lab_pin.sym} 1200 1030 0 1 {name=l176 sig_type=std_logic lab=rf2_2}
C {sg13g2_pr/rhigh.sym} 1440 1000 0 0 {name=RF22
w=0.5u
l=1235u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1440 970 0 1 {name=l177 sig_type=std_logic lab=rf2_2}
C {lab_pin.sym} 1440 1030 0 1 {name=l178 sig_type=std_logic lab=rf2_3}
C {sg13g2_pr/rhigh.sym} 1680 1000 0 0 {name=RF23
w=0.5u
l=1235u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1680 970 0 1 {name=l179 sig_type=std_logic lab=rf2_3}
C {lab_pin.sym} 1680 1030 0 1 {name=l180 sig_type=std_logic lab=xin2}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RREF0
w=0.5u
l=295.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1170 0 1 {name=l181 sig_type=std_logic lab=ref_res}
C {lab_pin.sym} 0 1230 0 1 {name=l182 sig_type=std_logic lab=rref_1}
C {sg13g2_pr/rppd.sym} 240 1200 0 0 {name=RREF1
w=0.5u
l=295.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 240 1170 0 1 {name=l183 sig_type=std_logic lab=rref_1}
C {lab_pin.sym} 240 1230 0 1 {name=l184 sig_type=std_logic lab=rref_2}
C {sg13g2_pr/rppd.sym} 480 1200 0 0 {name=RREF2
w=0.5u
l=295.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 480 1170 0 1 {name=l185 sig_type=std_logic lab=rref_2}
C {lab_pin.sym} 480 1230 0 1 {name=l186 sig_type=std_logic lab=rref_3}
C {sg13g2_pr/rppd.sym} 720 1200 0 0 {name=RREF3
w=0.5u
l=295.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 720 1170 0 1 {name=l187 sig_type=std_logic lab=rref_3}
C {lab_pin.sym} 720 1230 0 1 {name=l188 sig_type=std_logic lab=rref_4}
C {sg13g2_pr/rppd.sym} 960 1200 0 0 {name=RREF4
w=0.5u
l=295.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 960 1170 0 1 {name=l189 sig_type=std_logic lab=rref_4}
C {lab_pin.sym} 960 1230 0 1 {name=l190 sig_type=std_logic lab=rref_5}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RREF5
w=0.5u
l=295.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 1170 0 1 {name=l191 sig_type=std_logic lab=rref_5}
C {lab_pin.sym} 1200 1230 0 1 {name=l192 sig_type=std_logic lab=rref_6}
C {sg13g2_pr/rppd.sym} 1440 1200 0 0 {name=RREF6
w=0.5u
l=295.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1440 1170 0 1 {name=l193 sig_type=std_logic lab=rref_6}
C {lab_pin.sym} 1440 1230 0 1 {name=l194 sig_type=std_logic lab=rref_7}
C {sg13g2_pr/rppd.sym} 1680 1200 0 0 {name=RREF7
w=0.5u
l=295.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1680 1170 0 1 {name=l195 sig_type=std_logic lab=rref_7}
C {lab_pin.sym} 1680 1230 0 1 {name=l196 sig_type=std_logic lab=rref_8}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=RREF8
w=0.5u
l=295.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1370 0 1 {name=l197 sig_type=std_logic lab=rref_8}
C {lab_pin.sym} 0 1430 0 1 {name=l198 sig_type=std_logic lab=rref_9}
C {sg13g2_pr/rppd.sym} 240 1400 0 0 {name=RREF9
w=0.5u
l=295.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 240 1370 0 1 {name=l199 sig_type=std_logic lab=rref_9}
C {lab_pin.sym} 240 1430 0 1 {name=l200 sig_type=std_logic lab=rref_10}
C {sg13g2_pr/rppd.sym} 480 1400 0 0 {name=RREF10
w=0.5u
l=295.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 480 1370 0 1 {name=l201 sig_type=std_logic lab=rref_10}
C {lab_pin.sym} 480 1430 0 1 {name=l202 sig_type=std_logic lab=rref_11}
C {sg13g2_pr/rppd.sym} 720 1400 0 0 {name=RREF11
w=0.5u
l=295.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 720 1370 0 1 {name=l203 sig_type=std_logic lab=rref_11}
C {lab_pin.sym} 720 1430 0 1 {name=l204 sig_type=std_logic lab=rref_12}
C {sg13g2_pr/rppd.sym} 960 1400 0 0 {name=RREF12
w=0.5u
l=295.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 960 1370 0 1 {name=l205 sig_type=std_logic lab=rref_12}
C {lab_pin.sym} 960 1430 0 1 {name=l206 sig_type=std_logic lab=rref_13}
C {sg13g2_pr/rppd.sym} 1200 1400 0 0 {name=RREF13
w=0.5u
l=295.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 1370 0 1 {name=l207 sig_type=std_logic lab=rref_13}
C {lab_pin.sym} 1200 1430 0 1 {name=l208 sig_type=std_logic lab=rref_14}
C {sg13g2_pr/rppd.sym} 1440 1400 0 0 {name=RREF14
w=0.5u
l=295.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1440 1370 0 1 {name=l209 sig_type=std_logic lab=rref_14}
C {lab_pin.sym} 1440 1430 0 1 {name=l210 sig_type=std_logic lab=rref_15}
C {sg13g2_pr/rppd.sym} 1680 1400 0 0 {name=RREF15
w=0.5u
l=295.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1680 1370 0 1 {name=l211 sig_type=std_logic lab=rref_15}
C {lab_pin.sym} 1680 1430 0 1 {name=l212 sig_type=std_logic lab=rref_16}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=RREF16
w=0.5u
l=295.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1570 0 1 {name=l213 sig_type=std_logic lab=rref_16}
C {lab_pin.sym} 0 1630 0 1 {name=l214 sig_type=std_logic lab=rref_17}
C {sg13g2_pr/rppd.sym} 240 1600 0 0 {name=RREF17
w=0.5u
l=295.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 240 1570 0 1 {name=l215 sig_type=std_logic lab=rref_17}
C {lab_pin.sym} 240 1630 0 1 {name=l216 sig_type=std_logic lab=rref_18}
C {sg13g2_pr/rppd.sym} 480 1600 0 0 {name=RREF18
w=0.5u
l=295.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 480 1570 0 1 {name=l217 sig_type=std_logic lab=rref_18}
C {lab_pin.sym} 480 1630 0 1 {name=l218 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 720 1600 0 0 {name=RINA0
w=0.5u
l=295.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 720 1570 0 1 {name=l219 sig_type=std_logic lab=xin1}
C {lab_pin.sym} 720 1630 0 1 {name=l220 sig_type=std_logic lab=rina_1}
C {sg13g2_pr/rppd.sym} 960 1600 0 0 {name=RINA1
w=0.5u
l=295.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 960 1570 0 1 {name=l221 sig_type=std_logic lab=rina_1}
C {lab_pin.sym} 960 1630 0 1 {name=l222 sig_type=std_logic lab=rin_2}
C {sg13g2_pr/rppd.sym} 1200 1600 0 0 {name=RINB0
w=0.5u
l=295.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 1570 0 1 {name=l223 sig_type=std_logic lab=rin_3}
C {lab_pin.sym} 1200 1630 0 1 {name=l224 sig_type=std_logic lab=rinb_1}
C {sg13g2_pr/rppd.sym} 1440 1600 0 0 {name=RINB1
w=0.5u
l=295.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1440 1570 0 1 {name=l225 sig_type=std_logic lab=rinb_1}
C {lab_pin.sym} 1440 1630 0 1 {name=l226 sig_type=std_logic lab=xin2}
C {sg13g2_pr/rppd.sym} 1680 1600 0 0 {name=ROUT0
w=0.5u
l=295.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1680 1570 0 1 {name=l227 sig_type=std_logic lab=xout1}
C {lab_pin.sym} 1680 1630 0 1 {name=l228 sig_type=std_logic lab=rout_1}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=ROUT1
w=0.5u
l=295.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1770 0 1 {name=l229 sig_type=std_logic lab=rout_1}
C {lab_pin.sym} 0 1830 0 1 {name=l230 sig_type=std_logic lab=xout2}
C {sg13g2_pr/rppd.sym} 240 1800 0 0 {name=RDB10
w=0.5u
l=369u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 240 1770 0 1 {name=l231 sig_type=std_logic lab=xout1}
C {lab_pin.sym} 240 1830 0 1 {name=l232 sig_type=std_logic lab=rdb_1}
C {sg13g2_pr/rppd.sym} 480 1800 0 0 {name=RDB20
w=0.5u
l=369u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 480 1770 0 1 {name=l233 sig_type=std_logic lab=rdb_2}
C {lab_pin.sym} 480 1830 0 1 {name=l234 sig_type=std_logic lab=xout2}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=CD1
w=19.95u
l=19.95u
model=cap_cmim
spiceprefix=X
m=1
}
C {lab_pin.sym} 0 1970 0 1 {name=l235 sig_type=std_logic lab=xin1}
C {lab_pin.sym} 0 2030 0 1 {name=l236 sig_type=std_logic lab=xout1}
C {sg13g2_pr/cap_cmim.sym} 240 2000 0 0 {name=CD2
w=19.95u
l=19.95u
model=cap_cmim
spiceprefix=X
m=1
}
C {lab_pin.sym} 240 1970 0 1 {name=l237 sig_type=std_logic lab=xin2}
C {lab_pin.sym} 240 2030 0 1 {name=l238 sig_type=std_logic lab=xout2}
C {devices/code_shown.sym} 0 2000 0 0 {name=operating_point only_toplevel=false value="
* bias state at start, from the supply
.nodeset v(vbp)=\{vdd-0.38\} v(vbn)=\{0.25\} v(vtail)=\{vdd-0.25\} v(start_a)=\{vdd-0.06\} v(start_b)=\{vdd-0.14\} v(cmp_out)=\{0.15\} v(clk_b)=\{vdd\}
"}
