v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 -620 220 -620 {lab=VPWR}
N 220 -620 520 -620 {lab=VPWR}
N 520 -620 780 -620 {lab=VPWR}
N 780 -620 1100 -620 {lab=VPWR}
N 40 -140 220 -140 {lab=VGND}
N 220 -140 520 -140 {lab=VGND}
N 520 -140 780 -140 {lab=VGND}
N 780 -140 1100 -140 {lab=VGND}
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
N 780 -450 780 -380 {lab=qi}
N 780 -380 780 -310 {lab=qi}
N 780 -250 780 -140 {lab=VGND}
N 780 -480 900 -480 {lab=VPB}
N 780 -280 900 -280 {lab=VNB}
N 780 -380 840 -380 {lab=qi}
N 960 -380 1020 -380 {lab=m}
N 1020 -480 1020 -380 {lab=m}
N 1020 -380 1020 -280 {lab=m}
N 1020 -480 1060 -480 {lab=m}
N 1020 -280 1060 -280 {lab=m}
N 1100 -620 1100 -510 {lab=VPWR}
N 1100 -450 1100 -380 {lab=Q}
N 1100 -380 1100 -310 {lab=Q}
N 1100 -250 1100 -140 {lab=VGND}
N 1100 -480 1220 -480 {lab=VPB}
N 1100 -280 1220 -280 {lab=VNB}
N 1100 -380 1180 -380 {lab=Q}
C {devices/iopin.sym} 40 -680 0 1 {name=p6 lab=VPB sim_pinnumber=6}
C {devices/iopin.sym} 40 -620 0 1 {name=p7 lab=VPWR sim_pinnumber=7}
C {devices/ipin.sym} 40 -480 0 0 {name=p3 lab=WEB sim_pinnumber=3}
C {devices/ipin.sym} 40 -380 0 0 {name=p1 lab=D sim_pinnumber=1}
C {devices/ipin.sym} 40 -280 0 0 {name=p2 lab=WE sim_pinnumber=2}
C {devices/iopin.sym} 40 -140 0 1 {name=p4 lab=VGND sim_pinnumber=4}
C {devices/iopin.sym} 40 -80 0 1 {name=p5 lab=VNB sim_pinnumber=5}
C {devices/opin.sym} 1180 -380 0 0 {name=p8 lab=Q sim_pinnumber=8}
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
C {sky130_fd_pr/pfet_01v8.sym} 1080 -480 0 0 {name=MP6
L=0.18
W=0.86
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -280 0 0 {name=MN6
L=0.18
W=0.65
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -440 0 0 {name=l1 lab=WEB}
C {devices/lab_pin.sym} 180 -320 0 0 {name=l2 lab=WE}
C {devices/lab_pin.sym} 480 -540 0 0 {name=l3 lab=qi}
C {devices/lab_pin.sym} 480 -440 0 0 {name=l4 lab=WE}
C {devices/lab_pin.sym} 480 -320 0 0 {name=l5 lab=WEB}
C {devices/lab_pin.sym} 480 -220 0 0 {name=l6 lab=qi}
C {devices/lab_pin.sym} 220 -490 0 1 {name=l7 lab=p1}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l8 lab=n1}
C {devices/lab_pin.sym} 520 -490 0 1 {name=l9 lab=p2}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l10 lab=n2}
C {devices/lab_wire.sym} 380 -380 0 0 {name=l11 lab=m}
C {devices/lab_pin.sym} 840 -380 0 1 {name=l12 lab=qi}
C {devices/lab_pin.sym} 960 -380 0 0 {name=l13 lab=m}
C {devices/lab_pin.sym} 340 -540 0 1 {name=l14 lab=VPB}
C {devices/lab_pin.sym} 340 -440 0 1 {name=l15 lab=VPB}
C {devices/lab_pin.sym} 340 -320 0 1 {name=l16 lab=VNB}
C {devices/lab_pin.sym} 340 -220 0 1 {name=l17 lab=VNB}
C {devices/lab_pin.sym} 640 -540 0 1 {name=l18 lab=VPB}
C {devices/lab_pin.sym} 640 -440 0 1 {name=l19 lab=VPB}
C {devices/lab_pin.sym} 640 -320 0 1 {name=l20 lab=VNB}
C {devices/lab_pin.sym} 640 -220 0 1 {name=l21 lab=VNB}
C {devices/lab_pin.sym} 900 -480 0 1 {name=l22 lab=VPB}
C {devices/lab_pin.sym} 900 -280 0 1 {name=l23 lab=VNB}
C {devices/lab_pin.sym} 1220 -480 0 1 {name=l24 lab=VPB}
C {devices/lab_pin.sym} 1220 -280 0 1 {name=l25 lab=VNB}
