* spice_devices parser cases

* GOOD
.subckt good_inv A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8
* sizes follow on continuation lines
+ L=0.15 W=1
+ nf=2 mult=1 ad='int((nf+1)/2) * W/nf * 0.29'
M2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W = 0.42u L = 0.15u nf=1 m=2 $ metres
R1 A Y 1k
.ends good_inv

* GARBLED
.SUBCKT garbled_inv A Y VGND VNB VPB VPWR
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP1 Y A VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ENDS
