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
N 1120 -620 1420 -620 {lab=VPWR}
N 40 -140 220 -140 {lab=VGND}
N 220 -140 520 -140 {lab=VGND}
N 520 -140 780 -140 {lab=VGND}
N 780 -140 1120 -140 {lab=VGND}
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
N 220 -540 340 -540 {lab=VPB}
N 220 -440 340 -440 {lab=VPB}
N 220 -320 340 -320 {lab=VNB}
N 220 -220 340 -220 {lab=VNB}
N 220 -380 380 -380 {lab=m}
N 380 -380 520 -380 {lab=m}
N 520 -620 520 -570 {lab=VPWR}
N 520 -510 520 -490 {lab=p2}
N 520 -490 520 -470 {lab=p2}
N 520 -410 520 -380 {lab=m}
N 520 -380 520 -350 {lab=m}
N 520 -290 520 -270 {lab=n2}
N 520 -270 520 -250 {lab=n2}
N 520 -190 520 -140 {lab=VGND}
N 520 -540 640 -540 {lab=VPB}
N 520 -440 640 -440 {lab=VPB}
N 520 -320 640 -320 {lab=VNB}
N 520 -220 640 -220 {lab=VNB}
N 520 -380 720 -380 {lab=m}
N 720 -480 720 -380 {lab=m}
N 720 -380 720 -280 {lab=m}
N 720 -480 740 -480 {lab=m}
N 720 -280 740 -280 {lab=m}
N 780 -620 780 -510 {lab=VPWR}
N 780 -450 780 -380 {lab=q}
N 780 -380 780 -310 {lab=q}
N 780 -250 780 -140 {lab=VGND}
N 780 -480 900 -480 {lab=VPB}
N 780 -280 900 -280 {lab=VNB}
N 780 -380 880 -380 {lab=q}
N 880 -380 1000 -380 {lab=q}
N 1000 -540 1000 -380 {lab=q}
N 1000 -380 1000 -220 {lab=q}
N 1000 -540 1080 -540 {lab=q}
N 1000 -220 1080 -220 {lab=q}
N 1120 -620 1120 -570 {lab=VPWR}
N 1120 -510 1120 -490 {lab=u1}
N 1120 -490 1120 -470 {lab=u1}
N 1120 -410 1120 -380 {lab=Z}
N 1120 -380 1120 -350 {lab=Z}
N 1120 -290 1120 -270 {lab=y1}
N 1120 -270 1120 -250 {lab=y1}
N 1120 -190 1120 -140 {lab=VGND}
N 1120 -540 1240 -540 {lab=VPB}
N 1120 -440 1240 -440 {lab=VPB}
N 1120 -320 1240 -320 {lab=VNB}
N 1120 -220 1240 -220 {lab=VNB}
N 1120 -380 1420 -380 {lab=Z}
N 1420 -620 1420 -570 {lab=VPWR}
N 1420 -510 1420 -490 {lab=u2}
N 1420 -490 1420 -470 {lab=u2}
N 1420 -410 1420 -380 {lab=Z}
N 1420 -540 1540 -540 {lab=VPB}
N 1420 -440 1540 -440 {lab=VPB}
N 1420 -380 1500 -380 {lab=Z}
N 1700 -200 1720 -200 {lab=VNB}
C {devices/iopin.sym} 40 -680 0 1 {name=p8 lab=VPB sim_pinnumber=8}
C {devices/iopin.sym} 40 -620 0 1 {name=p9 lab=VPWR sim_pinnumber=9}
C {devices/ipin.sym} 40 -500 0 0 {name=p3 lab=WEB sim_pinnumber=3}
C {devices/ipin.sym} 40 -460 0 0 {name=p5 lab=REB sim_pinnumber=5}
C {devices/ipin.sym} 40 -380 0 0 {name=p1 lab=D sim_pinnumber=1}
C {devices/ipin.sym} 40 -300 0 0 {name=p2 lab=WE sim_pinnumber=2}
C {devices/ipin.sym} 40 -260 0 0 {name=p4 lab=RE sim_pinnumber=4}
C {devices/iopin.sym} 40 -140 0 1 {name=p6 lab=VGND sim_pinnumber=6}
C {devices/iopin.sym} 40 -80 0 1 {name=p7 lab=VNB sim_pinnumber=7}
C {devices/opin.sym} 1500 -380 0 0 {name=p10 lab=Z sim_pinnumber=10}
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
C {sky130_fd_pr/pfet_01v8.sym} 1100 -440 0 0 {name=MP7
L=0.18
W=0.86
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -320 0 0 {name=MN7
L=0.18
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -220 0 0 {name=MN6
L=0.18
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -540 0 0 {name=MP8
L=0.18
W=0.86
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -440 0 0 {name=MP9
L=0.18
W=0.86
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -440 0 0 {name=l1 lab=WEB}
C {devices/lab_pin.sym} 180 -320 0 0 {name=l2 lab=WE}
C {devices/lab_pin.sym} 480 -540 0 0 {name=l3 lab=q}
C {devices/lab_pin.sym} 480 -440 0 0 {name=l4 lab=WE}
C {devices/lab_pin.sym} 480 -320 0 0 {name=l5 lab=WEB}
C {devices/lab_pin.sym} 480 -220 0 0 {name=l6 lab=q}
C {devices/lab_pin.sym} 1080 -440 0 0 {name=l7 lab=REB}
C {devices/lab_pin.sym} 1080 -320 0 0 {name=l8 lab=RE}
C {devices/lab_pin.sym} 1380 -540 0 0 {name=l9 lab=q}
C {devices/lab_pin.sym} 1380 -440 0 0 {name=l10 lab=REB}
C {devices/lab_pin.sym} 220 -490 0 1 {name=l13 lab=p1}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l14 lab=n1}
C {devices/lab_pin.sym} 520 -490 0 1 {name=l15 lab=p2}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l16 lab=n2}
C {devices/lab_pin.sym} 1120 -490 0 1 {name=l17 lab=u1}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l18 lab=y1}
C {devices/lab_pin.sym} 1420 -490 0 1 {name=l19 lab=u2}
C {devices/lab_wire.sym} 380 -380 0 0 {name=l21 lab=m}
C {devices/lab_wire.sym} 880 -380 0 0 {name=l22 lab=q}
C {devices/lab_pin.sym} 340 -540 0 1 {name=l23 lab=VPB}
C {devices/lab_pin.sym} 340 -440 0 1 {name=l24 lab=VPB}
C {devices/lab_pin.sym} 340 -320 0 1 {name=l25 lab=VNB}
C {devices/lab_pin.sym} 340 -220 0 1 {name=l26 lab=VNB}
C {devices/lab_pin.sym} 640 -540 0 1 {name=l27 lab=VPB}
C {devices/lab_pin.sym} 640 -440 0 1 {name=l28 lab=VPB}
C {devices/lab_pin.sym} 640 -320 0 1 {name=l29 lab=VNB}
C {devices/lab_pin.sym} 640 -220 0 1 {name=l30 lab=VNB}
C {devices/lab_pin.sym} 900 -480 0 1 {name=l31 lab=VPB}
C {devices/lab_pin.sym} 900 -280 0 1 {name=l32 lab=VNB}
C {devices/lab_pin.sym} 1240 -540 0 1 {name=l33 lab=VPB}
C {devices/lab_pin.sym} 1240 -440 0 1 {name=l34 lab=VPB}
C {devices/lab_pin.sym} 1240 -320 0 1 {name=l35 lab=VNB}
C {devices/lab_pin.sym} 1240 -220 0 1 {name=l36 lab=VNB}
C {devices/lab_pin.sym} 1540 -540 0 1 {name=l37 lab=VPB}
C {devices/lab_pin.sym} 1540 -440 0 1 {name=l38 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -200 0 0 {name=MN10
L=0.18
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -230 0 1 {name=l44 lab=q}
C {devices/lab_pin.sym} 1700 -170 0 1 {name=l41 lab=VGND}
C {devices/lab_pin.sym} 1660 -200 0 0 {name=l42 lab=m}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l43 lab=VNB}
