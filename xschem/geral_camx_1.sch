v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 -620 220 -620 {lab=VPWR}
N 220 -620 520 -620 {lab=VPWR}
N 520 -620 780 -620 {lab=VPWR}
N 780 -620 1120 -620 {lab=VPWR}
N 1120 -620 1360 -620 {lab=VPWR}
N 1360 -620 1600 -620 {lab=VPWR}
N 1600 -620 1840 -620 {lab=VPWR}
N 40 -140 220 -140 {lab=VGND}
N 220 -140 520 -140 {lab=VGND}
N 520 -140 780 -140 {lab=VGND}
N 780 -140 1120 -140 {lab=VGND}
N 1120 -140 1360 -140 {lab=VGND}
N 1360 -140 1600 -140 {lab=VGND}
N 1600 -140 1840 -140 {lab=VGND}
N 220 -620 220 -570 {lab=VPWR}
N 220 -510 220 -490 {lab=p1}
N 220 -490 220 -470 {lab=p1}
N 220 -410 220 -380 {lab=m}
N 220 -380 220 -350 {lab=m}
N 220 -290 220 -270 {lab=n1}
N 220 -270 220 -250 {lab=n1}
N 220 -190 220 -140 {lab=VGND}
N 40 -380 100 -380 {lab=D}
N 100 -540 100 -380 {lab=D}
N 100 -380 100 -220 {lab=D}
N 100 -540 180 -540 {lab=D}
N 100 -220 180 -220 {lab=D}
N 220 -380 380 -380 {lab=m}
N 380 -380 520 -380 {lab=m}
N 220 -540 320 -540 {lab=VPB}
N 220 -440 320 -440 {lab=VPB}
N 220 -320 320 -320 {lab=VNB}
N 220 -220 320 -220 {lab=VNB}
N 520 -620 520 -570 {lab=VPWR}
N 520 -510 520 -490 {lab=p2}
N 520 -490 520 -470 {lab=p2}
N 520 -410 520 -380 {lab=m}
N 520 -380 520 -350 {lab=m}
N 520 -290 520 -270 {lab=n2}
N 520 -270 520 -250 {lab=n2}
N 520 -190 520 -140 {lab=VGND}
N 520 -380 720 -380 {lab=m}
N 520 -540 620 -540 {lab=VPB}
N 520 -440 620 -440 {lab=VPB}
N 520 -320 620 -320 {lab=VNB}
N 520 -220 620 -220 {lab=VNB}
N 720 -480 720 -380 {lab=m}
N 720 -380 720 -280 {lab=m}
N 720 -480 740 -480 {lab=m}
N 720 -280 740 -280 {lab=m}
N 780 -620 780 -510 {lab=VPWR}
N 780 -450 780 -380 {lab=q}
N 780 -380 780 -310 {lab=q}
N 780 -250 780 -140 {lab=VGND}
N 780 -380 840 -380 {lab=q}
N 780 -480 880 -480 {lab=VPB}
N 780 -280 880 -280 {lab=VNB}
N 1120 -620 1120 -570 {lab=VPWR}
N 1120 -510 1120 -490 {lab=p3}
N 1120 -490 1120 -470 {lab=p3}
N 1120 -410 1120 -380 {lab=MATCH}
N 1360 -620 1360 -570 {lab=VPWR}
N 1360 -510 1360 -490 {lab=p3}
N 1360 -490 1360 -470 {lab=p3}
N 1360 -410 1360 -380 {lab=MATCH}
N 1600 -620 1600 -570 {lab=VPWR}
N 1600 -510 1600 -490 {lab=p3}
N 1600 -490 1600 -470 {lab=p3}
N 1600 -410 1600 -380 {lab=MATCH}
N 1840 -620 1840 -570 {lab=VPWR}
N 1840 -510 1840 -490 {lab=p3}
N 1840 -490 1840 -470 {lab=p3}
N 1840 -410 1840 -380 {lab=MATCH}
N 1120 -540 1220 -540 {lab=VPB}
N 1360 -540 1460 -540 {lab=VPB}
N 1600 -540 1700 -540 {lab=VPB}
N 1840 -540 1940 -540 {lab=VPB}
N 1120 -440 1220 -440 {lab=VPB}
N 1360 -440 1460 -440 {lab=VPB}
N 1600 -440 1700 -440 {lab=VPB}
N 1840 -440 1940 -440 {lab=VPB}
N 1120 -490 1360 -490 {lab=p3}
N 1120 -380 1360 -380 {lab=MATCH}
N 1360 -490 1600 -490 {lab=p3}
N 1360 -380 1600 -380 {lab=MATCH}
N 1600 -490 1840 -490 {lab=p3}
N 1600 -380 1840 -380 {lab=MATCH}
N 1120 -380 1120 -350 {lab=MATCH}
N 1120 -290 1120 -270 {lab=n3}
N 1120 -270 1120 -250 {lab=n3}
N 1120 -190 1120 -140 {lab=VGND}
N 1120 -320 1220 -320 {lab=VNB}
N 1120 -220 1220 -220 {lab=VNB}
N 1360 -380 1360 -350 {lab=MATCH}
N 1360 -290 1360 -270 {lab=n4}
N 1360 -270 1360 -250 {lab=n4}
N 1360 -190 1360 -140 {lab=VGND}
N 1360 -320 1460 -320 {lab=VNB}
N 1360 -220 1460 -220 {lab=VNB}
N 1840 -380 1920 -380 {lab=MATCH}
C {devices/iopin.sym} 40 -680 0 1 {name=p8 lab=VPB sim_pinnumber=8}
C {devices/iopin.sym} 40 -620 0 1 {name=p9 lab=VPWR sim_pinnumber=9}
C {devices/ipin.sym} 40 -500 0 0 {name=p3 lab=WEB sim_pinnumber=3}
C {devices/ipin.sym} 40 -460 0 0 {name=p5 lab=SLB sim_pinnumber=5}
C {devices/ipin.sym} 40 -380 0 0 {name=p1 lab=D sim_pinnumber=1}
C {devices/ipin.sym} 40 -300 0 0 {name=p2 lab=WE sim_pinnumber=2}
C {devices/ipin.sym} 40 -260 0 0 {name=p4 lab=SL sim_pinnumber=4}
C {devices/iopin.sym} 40 -140 0 1 {name=p6 lab=VGND sim_pinnumber=6}
C {devices/iopin.sym} 40 -80 0 1 {name=p7 lab=VNB sim_pinnumber=7}
C {devices/opin.sym} 1920 -380 0 0 {name=p10 lab=MATCH sim_pinnumber=10}
C {sky130_fd_pr/pfet_01v8.sym} 200 -540 0 0 {name=MP1
L=0.18
W=0.86
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 200 -440 0 0 {name=MP2
L=0.18
W=0.86
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 -320 0 0 {name=MN2
L=0.18
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 -220 0 0 {name=MN1
L=0.18
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 500 -540 0 0 {name=MP3
L=0.18
W=0.86
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 500 -440 0 0 {name=MP4
L=0.18
W=0.86
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 -320 0 0 {name=MN4
L=0.18
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 -220 0 0 {name=MN3
L=0.18
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 760 -480 0 0 {name=MP5
L=0.18
W=0.86
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 760 -280 0 0 {name=MN5
L=0.18
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -540 0 0 {name=MP6
L=0.18
W=0.86
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -540 0 0 {name=MP7
L=0.18
W=0.86
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -540 0 0 {name=MP8
L=0.18
W=0.86
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -540 0 0 {name=MP9
L=0.18
W=0.86
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -440 0 0 {name=MP10
L=0.18
W=0.86
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -440 0 0 {name=MP11
L=0.18
W=0.86
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -440 0 0 {name=MP12
L=0.18
W=0.86
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -440 0 0 {name=MP13
L=0.18
W=0.86
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -320 0 0 {name=MN6
L=0.18
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -220 0 0 {name=MN7
L=0.18
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -320 0 0 {name=MN8
L=0.18
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -220 0 0 {name=MN9
L=0.18
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -540 0 1 {name=l1 lab=VPB}
C {devices/lab_pin.sym} 180 -440 0 0 {name=l2 lab=WEB}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l3 lab=VPB}
C {devices/lab_pin.sym} 180 -320 0 0 {name=l4 lab=WE}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l5 lab=VNB}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l6 lab=VNB}
C {devices/lab_pin.sym} 220 -490 0 1 {name=l7 lab=p1}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l8 lab=n1}
C {devices/lab_wire.sym} 380 -380 0 0 {name=l9 lab=m}
C {devices/lab_pin.sym} 480 -540 0 0 {name=l10 lab=q}
C {devices/lab_pin.sym} 620 -540 0 1 {name=l11 lab=VPB}
C {devices/lab_pin.sym} 480 -440 0 0 {name=l12 lab=WE}
C {devices/lab_pin.sym} 620 -440 0 1 {name=l13 lab=VPB}
C {devices/lab_pin.sym} 480 -320 0 0 {name=l14 lab=WEB}
C {devices/lab_pin.sym} 620 -320 0 1 {name=l15 lab=VNB}
C {devices/lab_pin.sym} 480 -220 0 0 {name=l16 lab=q}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l17 lab=VNB}
C {devices/lab_pin.sym} 520 -490 0 1 {name=l18 lab=p2}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l19 lab=n2}
C {devices/lab_pin.sym} 880 -480 0 1 {name=l20 lab=VPB}
C {devices/lab_pin.sym} 880 -280 0 1 {name=l21 lab=VNB}
C {devices/lab_pin.sym} 840 -380 0 1 {name=l22 lab=q}
C {devices/lab_pin.sym} 1080 -540 0 0 {name=l23 lab=m}
C {devices/lab_pin.sym} 1220 -540 0 1 {name=l24 lab=VPB}
C {devices/lab_pin.sym} 1320 -540 0 0 {name=l25 lab=m}
C {devices/lab_pin.sym} 1460 -540 0 1 {name=l26 lab=VPB}
C {devices/lab_pin.sym} 1560 -540 0 0 {name=l27 lab=SL}
C {devices/lab_pin.sym} 1700 -540 0 1 {name=l28 lab=VPB}
C {devices/lab_pin.sym} 1800 -540 0 0 {name=l29 lab=SL}
C {devices/lab_pin.sym} 1940 -540 0 1 {name=l30 lab=VPB}
C {devices/lab_pin.sym} 1080 -440 0 0 {name=l31 lab=q}
C {devices/lab_pin.sym} 1220 -440 0 1 {name=l32 lab=VPB}
C {devices/lab_pin.sym} 1320 -440 0 0 {name=l33 lab=q}
C {devices/lab_pin.sym} 1460 -440 0 1 {name=l34 lab=VPB}
C {devices/lab_pin.sym} 1560 -440 0 0 {name=l35 lab=SLB}
C {devices/lab_pin.sym} 1700 -440 0 1 {name=l36 lab=VPB}
C {devices/lab_pin.sym} 1800 -440 0 0 {name=l37 lab=SLB}
C {devices/lab_pin.sym} 1940 -440 0 1 {name=l38 lab=VPB}
C {devices/lab_pin.sym} 1120 -490 0 0 {name=l39 lab=p3}
C {devices/lab_pin.sym} 1080 -320 0 0 {name=l40 lab=q}
C {devices/lab_pin.sym} 1220 -320 0 1 {name=l41 lab=VNB}
C {devices/lab_pin.sym} 1080 -220 0 0 {name=l42 lab=SLB}
C {devices/lab_pin.sym} 1220 -220 0 1 {name=l43 lab=VNB}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l44 lab=n3}
C {devices/lab_pin.sym} 1320 -320 0 0 {name=l45 lab=m}
C {devices/lab_pin.sym} 1460 -320 0 1 {name=l46 lab=VNB}
C {devices/lab_pin.sym} 1320 -220 0 0 {name=l47 lab=SL}
C {devices/lab_pin.sym} 1460 -220 0 1 {name=l48 lab=VNB}
C {devices/lab_pin.sym} 1360 -270 0 1 {name=l49 lab=n4}
