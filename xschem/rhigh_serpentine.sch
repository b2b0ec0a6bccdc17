v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {16 MOhm feedback resistor of one core inverter, rhigh: 76 legs of 0.5 x 64.92 um in series} 0 -160 0 0 0.3 0.3 {}
T {Written by xschem/resistor_cells_sch.py from its table; edit the table, not this file.} 0 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 0 2 0 {name=R0
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 0 -30 80 -30 {lab=n1}
C {sg13g2_pr/rhigh.sym} 80 0 0 0 {name=R1
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 80 30 160 30 {lab=n2}
C {sg13g2_pr/rhigh.sym} 160 0 2 0 {name=R2
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 160 -30 240 -30 {lab=n3}
C {sg13g2_pr/rhigh.sym} 240 0 0 0 {name=R3
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 240 30 320 30 {lab=n4}
C {sg13g2_pr/rhigh.sym} 320 0 2 0 {name=R4
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 320 -30 400 -30 {lab=n5}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=R5
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 400 30 480 30 {lab=n6}
C {sg13g2_pr/rhigh.sym} 480 0 2 0 {name=R6
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 480 -30 560 -30 {lab=n7}
C {sg13g2_pr/rhigh.sym} 560 0 0 0 {name=R7
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 560 30 640 30 {lab=n8}
C {sg13g2_pr/rhigh.sym} 640 0 2 0 {name=R8
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 640 -30 720 -30 {lab=n9}
C {sg13g2_pr/rhigh.sym} 720 0 0 0 {name=R9
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 720 30 800 30 {lab=n10}
C {sg13g2_pr/rhigh.sym} 800 0 2 0 {name=R10
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 800 -30 880 -30 {lab=n11}
C {sg13g2_pr/rhigh.sym} 880 0 0 0 {name=R11
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 880 30 960 30 {lab=n12}
C {sg13g2_pr/rhigh.sym} 960 0 2 0 {name=R12
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 960 -30 1040 -30 {lab=n13}
C {sg13g2_pr/rhigh.sym} 1040 0 0 0 {name=R13
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 1040 30 1120 30 {lab=n14}
C {sg13g2_pr/rhigh.sym} 1120 0 2 0 {name=R14
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 1120 -30 1200 -30 {lab=n15}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=R15
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 1200 30 1280 30 {lab=n16}
C {sg13g2_pr/rhigh.sym} 1280 0 2 0 {name=R16
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 1280 -30 1360 -30 {lab=n17}
C {sg13g2_pr/rhigh.sym} 1360 0 0 0 {name=R17
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 1360 30 1440 30 {lab=n18}
C {sg13g2_pr/rhigh.sym} 1440 0 2 0 {name=R18
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 1440 -30 1520 -30 {lab=n19}
C {sg13g2_pr/rhigh.sym} 1520 0 0 0 {name=R19
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 1520 30 1600 30 {lab=n20}
C {sg13g2_pr/rhigh.sym} 1600 0 2 0 {name=R20
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 1600 -30 1680 -30 {lab=n21}
C {sg13g2_pr/rhigh.sym} 1680 0 0 0 {name=R21
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 1680 30 1760 30 {lab=n22}
C {sg13g2_pr/rhigh.sym} 1760 0 2 0 {name=R22
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 1760 -30 1840 -30 {lab=n23}
C {sg13g2_pr/rhigh.sym} 1840 0 0 0 {name=R23
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 1840 30 1920 30 {lab=n24}
C {sg13g2_pr/rhigh.sym} 1920 0 2 0 {name=R24
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 1920 -30 2000 -30 {lab=n25}
C {sg13g2_pr/rhigh.sym} 2000 0 0 0 {name=R25
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 2000 30 2080 30 {lab=n26}
C {sg13g2_pr/rhigh.sym} 2080 0 2 0 {name=R26
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 2080 -30 2160 -30 {lab=n27}
C {sg13g2_pr/rhigh.sym} 2160 0 0 0 {name=R27
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 2160 30 2240 30 {lab=n28}
C {sg13g2_pr/rhigh.sym} 2240 0 2 0 {name=R28
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 2240 -30 2320 -30 {lab=n29}
C {sg13g2_pr/rhigh.sym} 2320 0 0 0 {name=R29
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 2320 30 2400 30 {lab=n30}
C {sg13g2_pr/rhigh.sym} 2400 0 2 0 {name=R30
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 2400 -30 2480 -30 {lab=n31}
C {sg13g2_pr/rhigh.sym} 2480 0 0 0 {name=R31
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 2480 30 2560 30 {lab=n32}
C {sg13g2_pr/rhigh.sym} 2560 0 2 0 {name=R32
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 2560 -30 2640 -30 {lab=n33}
C {sg13g2_pr/rhigh.sym} 2640 0 0 0 {name=R33
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 2640 30 2720 30 {lab=n34}
C {sg13g2_pr/rhigh.sym} 2720 0 2 0 {name=R34
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 2720 -30 2800 -30 {lab=n35}
C {sg13g2_pr/rhigh.sym} 2800 0 0 0 {name=R35
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 2800 30 2880 30 {lab=n36}
C {sg13g2_pr/rhigh.sym} 2880 0 2 0 {name=R36
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 2880 -30 2960 -30 {lab=n37}
C {sg13g2_pr/rhigh.sym} 2960 0 0 0 {name=R37
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 2960 30 3040 30 {lab=n38}
C {sg13g2_pr/rhigh.sym} 3040 0 2 0 {name=R38
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 3040 -30 3120 -30 {lab=n39}
C {sg13g2_pr/rhigh.sym} 3120 0 0 0 {name=R39
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 3120 30 3200 30 {lab=n40}
C {sg13g2_pr/rhigh.sym} 3200 0 2 0 {name=R40
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 3200 -30 3280 -30 {lab=n41}
C {sg13g2_pr/rhigh.sym} 3280 0 0 0 {name=R41
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 3280 30 3360 30 {lab=n42}
C {sg13g2_pr/rhigh.sym} 3360 0 2 0 {name=R42
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 3360 -30 3440 -30 {lab=n43}
C {sg13g2_pr/rhigh.sym} 3440 0 0 0 {name=R43
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 3440 30 3520 30 {lab=n44}
C {sg13g2_pr/rhigh.sym} 3520 0 2 0 {name=R44
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 3520 -30 3600 -30 {lab=n45}
C {sg13g2_pr/rhigh.sym} 3600 0 0 0 {name=R45
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 3600 30 3680 30 {lab=n46}
C {sg13g2_pr/rhigh.sym} 3680 0 2 0 {name=R46
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 3680 -30 3760 -30 {lab=n47}
C {sg13g2_pr/rhigh.sym} 3760 0 0 0 {name=R47
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 3760 30 3840 30 {lab=n48}
C {sg13g2_pr/rhigh.sym} 3840 0 2 0 {name=R48
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 3840 -30 3920 -30 {lab=n49}
C {sg13g2_pr/rhigh.sym} 3920 0 0 0 {name=R49
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 3920 30 4000 30 {lab=n50}
C {sg13g2_pr/rhigh.sym} 4000 0 2 0 {name=R50
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 4000 -30 4080 -30 {lab=n51}
C {sg13g2_pr/rhigh.sym} 4080 0 0 0 {name=R51
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 4080 30 4160 30 {lab=n52}
C {sg13g2_pr/rhigh.sym} 4160 0 2 0 {name=R52
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 4160 -30 4240 -30 {lab=n53}
C {sg13g2_pr/rhigh.sym} 4240 0 0 0 {name=R53
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 4240 30 4320 30 {lab=n54}
C {sg13g2_pr/rhigh.sym} 4320 0 2 0 {name=R54
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 4320 -30 4400 -30 {lab=n55}
C {sg13g2_pr/rhigh.sym} 4400 0 0 0 {name=R55
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 4400 30 4480 30 {lab=n56}
C {sg13g2_pr/rhigh.sym} 4480 0 2 0 {name=R56
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 4480 -30 4560 -30 {lab=n57}
C {sg13g2_pr/rhigh.sym} 4560 0 0 0 {name=R57
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 4560 30 4640 30 {lab=n58}
C {sg13g2_pr/rhigh.sym} 4640 0 2 0 {name=R58
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 4640 -30 4720 -30 {lab=n59}
C {sg13g2_pr/rhigh.sym} 4720 0 0 0 {name=R59
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 4720 30 4800 30 {lab=n60}
C {sg13g2_pr/rhigh.sym} 4800 0 2 0 {name=R60
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 4800 -30 4880 -30 {lab=n61}
C {sg13g2_pr/rhigh.sym} 4880 0 0 0 {name=R61
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 4880 30 4960 30 {lab=n62}
C {sg13g2_pr/rhigh.sym} 4960 0 2 0 {name=R62
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 4960 -30 5040 -30 {lab=n63}
C {sg13g2_pr/rhigh.sym} 5040 0 0 0 {name=R63
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 5040 30 5120 30 {lab=n64}
C {sg13g2_pr/rhigh.sym} 5120 0 2 0 {name=R64
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 5120 -30 5200 -30 {lab=n65}
C {sg13g2_pr/rhigh.sym} 5200 0 0 0 {name=R65
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 5200 30 5280 30 {lab=n66}
C {sg13g2_pr/rhigh.sym} 5280 0 2 0 {name=R66
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 5280 -30 5360 -30 {lab=n67}
C {sg13g2_pr/rhigh.sym} 5360 0 0 0 {name=R67
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 5360 30 5440 30 {lab=n68}
C {sg13g2_pr/rhigh.sym} 5440 0 2 0 {name=R68
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 5440 -30 5520 -30 {lab=n69}
C {sg13g2_pr/rhigh.sym} 5520 0 0 0 {name=R69
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 5520 30 5600 30 {lab=n70}
C {sg13g2_pr/rhigh.sym} 5600 0 2 0 {name=R70
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 5600 -30 5680 -30 {lab=n71}
C {sg13g2_pr/rhigh.sym} 5680 0 0 0 {name=R71
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 5680 30 5760 30 {lab=n72}
C {sg13g2_pr/rhigh.sym} 5760 0 2 0 {name=R72
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 5760 -30 5840 -30 {lab=n73}
C {sg13g2_pr/rhigh.sym} 5840 0 0 0 {name=R73
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 5840 30 5920 30 {lab=n74}
C {sg13g2_pr/rhigh.sym} 5920 0 2 0 {name=R74
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 5920 -30 6000 -30 {lab=n75}
C {sg13g2_pr/rhigh.sym} 6000 0 0 0 {name=R75
w=0.5u
l=64.92u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 0 30 0 80 {lab=plus}
C {iopin.sym} 0 80 1 0 {name=p1 lab=plus}
N 6000 30 6000 80 {lab=minus}
C {iopin.sym} 6000 80 1 0 {name=p2 lab=minus}
C {iopin.sym} -120 0 0 1 {name=p3 lab=vss}
T {vss: body of every leg, the ring and the dummy legs} -120 20 0 0 0.2 0.2 {}
