v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {300 kOhm differential load between xout1 and xout2, rppd: 9 legs of 0.5 x 65.37 um in series} 0 -160 0 0 0.3 0.3 {}
T {Written by xschem/resistor_cells_sch.py from its table; edit the table, not this file.} 0 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 2 0 {name=R0
w=0.5u
l=65.37u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 0 -30 80 -30 {lab=n1}
C {sg13g2_pr/rppd.sym} 80 0 0 0 {name=R1
w=0.5u
l=65.37u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 80 30 160 30 {lab=n2}
C {sg13g2_pr/rppd.sym} 160 0 2 0 {name=R2
w=0.5u
l=65.37u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 160 -30 240 -30 {lab=n3}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=R3
w=0.5u
l=65.37u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 240 30 320 30 {lab=n4}
C {sg13g2_pr/rppd.sym} 320 0 2 0 {name=R4
w=0.5u
l=65.37u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 320 -30 400 -30 {lab=n5}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R5
w=0.5u
l=65.37u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 400 30 480 30 {lab=n6}
C {sg13g2_pr/rppd.sym} 480 0 2 0 {name=R6
w=0.5u
l=65.37u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 480 -30 560 -30 {lab=n7}
C {sg13g2_pr/rppd.sym} 560 0 0 0 {name=R7
w=0.5u
l=65.37u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 560 30 640 30 {lab=n8}
C {sg13g2_pr/rppd.sym} 640 0 2 0 {name=R8
w=0.5u
l=65.37u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 0 30 0 80 {lab=plus}
C {iopin.sym} 0 80 1 0 {name=p1 lab=plus}
N 640 -30 640 -80 {lab=minus}
C {iopin.sym} 640 -80 3 0 {name=p2 lab=minus}
C {iopin.sym} -120 0 0 1 {name=p3 lab=vss}
T {vss: body of every leg, the ring and the dummy legs} -120 20 0 0 0.2 0.2 {}
