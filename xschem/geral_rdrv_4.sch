v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 -620 220 -620 {lab=VPWR}
N 220 -620 520 -620 {lab=VPWR}
N 520 -620 760 -620 {lab=VPWR}
N 760 -620 1060 -620 {lab=VPWR}
N 1060 -620 1300 -620 {lab=VPWR}
N 1300 -620 1600 -620 {lab=VPWR}
N 1600 -620 1840 -620 {lab=VPWR}
N 1840 -620 2080 -620 {lab=VPWR}
N 2080 -620 2320 -620 {lab=VPWR}
N 40 -140 220 -140 {lab=VGND}
N 220 -140 520 -140 {lab=VGND}
N 520 -140 760 -140 {lab=VGND}
N 760 -140 1060 -140 {lab=VGND}
N 1060 -140 1300 -140 {lab=VGND}
N 1300 -140 1600 -140 {lab=VGND}
N 1600 -140 1840 -140 {lab=VGND}
N 1840 -140 2080 -140 {lab=VGND}
N 2080 -140 2320 -140 {lab=VGND}
N 40 -380 120 -380 {lab=A}
N 120 -480 120 -380 {lab=A}
N 120 -380 120 -280 {lab=A}
N 120 -480 180 -480 {lab=A}
N 120 -280 180 -280 {lab=A}
N 220 -620 220 -510 {lab=VPWR}
N 220 -450 220 -380 {lab=an}
N 220 -380 220 -310 {lab=an}
N 220 -250 220 -140 {lab=VGND}
N 220 -380 300 -380 {lab=an}
N 220 -480 320 -480 {lab=VPB}
N 220 -280 320 -280 {lab=VNB}
N 520 -620 520 -510 {lab=VPWR}
N 760 -620 760 -510 {lab=VPWR}
N 520 -450 520 -380 {lab=up}
N 760 -450 760 -380 {lab=up}
N 520 -380 760 -380 {lab=up}
N 520 -380 520 -350 {lab=up}
N 520 -290 520 -270 {lab=n1}
N 520 -270 520 -250 {lab=n1}
N 520 -190 520 -140 {lab=VGND}
N 760 -380 840 -380 {lab=up}
N 520 -480 620 -480 {lab=VPB}
N 760 -480 860 -480 {lab=VPB}
N 520 -320 620 -320 {lab=VNB}
N 520 -220 620 -220 {lab=VNB}
N 1060 -620 1060 -570 {lab=VPWR}
N 1060 -510 1060 -490 {lab=p1}
N 1060 -490 1060 -470 {lab=p1}
N 1060 -410 1060 -380 {lab=down}
N 1060 -380 1060 -310 {lab=down}
N 1060 -380 1300 -380 {lab=down}
N 1300 -380 1300 -310 {lab=down}
N 1060 -250 1060 -140 {lab=VGND}
N 1300 -250 1300 -140 {lab=VGND}
N 1300 -380 1380 -380 {lab=down}
N 1060 -540 1160 -540 {lab=VPB}
N 1060 -440 1160 -440 {lab=VPB}
N 1060 -280 1160 -280 {lab=VNB}
N 1300 -280 1400 -280 {lab=VNB}
N 1600 -620 1600 -510 {lab=VPWR}
N 1600 -450 1600 -380 {lab=Z}
N 1600 -480 1700 -480 {lab=VPB}
N 1840 -620 1840 -510 {lab=VPWR}
N 1840 -450 1840 -380 {lab=Z}
N 1840 -480 1940 -480 {lab=VPB}
N 2080 -620 2080 -510 {lab=VPWR}
N 2080 -450 2080 -380 {lab=Z}
N 2080 -480 2180 -480 {lab=VPB}
N 2320 -620 2320 -510 {lab=VPWR}
N 2320 -450 2320 -380 {lab=Z}
N 2320 -480 2420 -480 {lab=VPB}
N 1600 -380 1600 -310 {lab=Z}
N 1600 -250 1600 -140 {lab=VGND}
N 1600 -280 1700 -280 {lab=VNB}
N 1840 -380 1840 -310 {lab=Z}
N 1840 -250 1840 -140 {lab=VGND}
N 1840 -280 1940 -280 {lab=VNB}
N 2080 -380 2080 -310 {lab=Z}
N 2080 -250 2080 -140 {lab=VGND}
N 2080 -280 2180 -280 {lab=VNB}
N 1600 -380 1840 -380 {lab=Z}
N 1840 -380 2080 -380 {lab=Z}
N 2080 -380 2320 -380 {lab=Z}
N 2320 -380 2400 -380 {lab=Z}
C {devices/iopin.sym} 40 -680 0 1 {name=p6 lab=VPB sim_pinnumber=6}
C {devices/iopin.sym} 40 -620 0 1 {name=p7 lab=VPWR sim_pinnumber=7}
C {devices/ipin.sym} 40 -480 0 0 {name=p3 lab=REB sim_pinnumber=3}
C {devices/ipin.sym} 40 -380 0 0 {name=p1 lab=A sim_pinnumber=1}
C {devices/ipin.sym} 40 -280 0 0 {name=p2 lab=RE sim_pinnumber=2}
C {devices/iopin.sym} 40 -140 0 1 {name=p4 lab=VGND sim_pinnumber=4}
C {devices/iopin.sym} 40 -80 0 1 {name=p5 lab=VNB sim_pinnumber=5}
C {devices/opin.sym} 2400 -380 0 0 {name=p8 lab=Z sim_pinnumber=8}
C {sky130_fd_pr/pfet_01v8.sym} 200 -480 0 0 {name=MP1
L=0.18
W=0.86
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 -280 0 0 {name=MN1
L=0.18
W=0.56
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 500 -480 0 0 {name=MP2
L=0.18
W=0.86
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 740 -480 0 0 {name=MP3
L=0.18
W=0.86
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 -320 0 0 {name=MN2
L=0.18
W=0.56
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 -220 0 0 {name=MN3
L=0.18
W=0.56
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -540 0 0 {name=MP4
L=0.18
W=0.86
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -440 0 0 {name=MP5
L=0.18
W=0.86
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -280 0 0 {name=MN4
L=0.18
W=0.56
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -280 0 0 {name=MN5
L=0.18
W=0.56
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -480 0 0 {name=MP6
L=0.20
W=0.86
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -480 0 0 {name=MP7
L=0.20
W=0.86
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2060 -480 0 0 {name=MP8
L=0.20
W=0.86
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -480 0 0 {name=MP9
L=0.20
W=0.86
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -280 0 0 {name=MN6
L=0.18
W=0.56
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -280 0 0 {name=MN7
L=0.18
W=0.56
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2060 -280 0 0 {name=MN8
L=0.18
W=0.56
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l1 lab=VPB}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l2 lab=VNB}
C {devices/lab_pin.sym} 300 -380 0 1 {name=l3 lab=an}
C {devices/lab_pin.sym} 480 -480 0 0 {name=l4 lab=an}
C {devices/lab_pin.sym} 620 -480 0 1 {name=l5 lab=VPB}
C {devices/lab_pin.sym} 720 -480 0 0 {name=l6 lab=RE}
C {devices/lab_pin.sym} 860 -480 0 1 {name=l7 lab=VPB}
C {devices/lab_pin.sym} 480 -320 0 0 {name=l8 lab=an}
C {devices/lab_pin.sym} 620 -320 0 1 {name=l9 lab=VNB}
C {devices/lab_pin.sym} 480 -220 0 0 {name=l10 lab=RE}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l11 lab=VNB}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l12 lab=n1}
C {devices/lab_pin.sym} 840 -380 0 1 {name=l13 lab=up}
C {devices/lab_pin.sym} 1020 -540 0 0 {name=l14 lab=an}
C {devices/lab_pin.sym} 1160 -540 0 1 {name=l15 lab=VPB}
C {devices/lab_pin.sym} 1020 -440 0 0 {name=l16 lab=REB}
C {devices/lab_pin.sym} 1160 -440 0 1 {name=l17 lab=VPB}
C {devices/lab_pin.sym} 1020 -280 0 0 {name=l18 lab=an}
C {devices/lab_pin.sym} 1160 -280 0 1 {name=l19 lab=VNB}
C {devices/lab_pin.sym} 1260 -280 0 0 {name=l20 lab=REB}
C {devices/lab_pin.sym} 1400 -280 0 1 {name=l21 lab=VNB}
C {devices/lab_pin.sym} 1060 -490 0 1 {name=l22 lab=p1}
C {devices/lab_pin.sym} 1380 -380 0 1 {name=l23 lab=down}
C {devices/lab_pin.sym} 1560 -480 0 0 {name=l24 lab=up}
C {devices/lab_pin.sym} 1700 -480 0 1 {name=l25 lab=VPB}
C {devices/lab_pin.sym} 1800 -480 0 0 {name=l26 lab=up}
C {devices/lab_pin.sym} 1940 -480 0 1 {name=l27 lab=VPB}
C {devices/lab_pin.sym} 2040 -480 0 0 {name=l28 lab=up}
C {devices/lab_pin.sym} 2180 -480 0 1 {name=l29 lab=VPB}
C {devices/lab_pin.sym} 2280 -480 0 0 {name=l30 lab=up}
C {devices/lab_pin.sym} 2420 -480 0 1 {name=l31 lab=VPB}
C {devices/lab_pin.sym} 1560 -280 0 0 {name=l32 lab=down}
C {devices/lab_pin.sym} 1700 -280 0 1 {name=l33 lab=VNB}
C {devices/lab_pin.sym} 1800 -280 0 0 {name=l34 lab=down}
C {devices/lab_pin.sym} 1940 -280 0 1 {name=l35 lab=VNB}
C {devices/lab_pin.sym} 2040 -280 0 0 {name=l36 lab=down}
C {devices/lab_pin.sym} 2180 -280 0 1 {name=l37 lab=VNB}
