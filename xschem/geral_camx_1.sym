v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -40 80 -40 100 {}
L 4 40 80 40 100 {}
L 4 40 -100 40 -80 {}
L 4 -40 -100 -40 -80 {}
L 4 100 0 120 0 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=D dir=in sim_pinnumber=1}
B 5 -122.5 -22.5 -117.5 -17.5 {name=WE dir=in sim_pinnumber=2}
B 5 -122.5 -2.5 -117.5 2.5 {name=WEB dir=in sim_pinnumber=3}
B 5 -122.5 17.5 -117.5 22.5 {name=SL dir=in sim_pinnumber=4}
B 5 -122.5 37.5 -117.5 42.5 {name=SLB dir=in sim_pinnumber=5}
B 5 -42.5 97.5 -37.5 102.5 {name=VGND dir=inout sim_pinnumber=6}
B 5 37.5 97.5 42.5 102.5 {name=VNB dir=inout sim_pinnumber=7}
B 5 37.5 -102.5 42.5 -97.5 {name=VPB dir=inout sim_pinnumber=8}
B 5 -42.5 -102.5 -37.5 -97.5 {name=VPWR dir=inout sim_pinnumber=9}
B 5 117.5 -2.5 122.5 2.5 {name=MATCH dir=out sim_pinnumber=10}
T {@symname} 0 -30 0 0 0.25 0.25 {hcenter=true}
T {@name} 105 -95 0 0 0.2 0.2 {}
T {D} -95 -46 0 0 0.15 0.15 {}
T {WE} -95 -26 0 0 0.15 0.15 {}
T {WEB} -95 -6 0 0 0.15 0.15 {}
T {SL} -95 14 0 0 0.15 0.15 {}
T {SLB} -95 34 0 0 0.15 0.15 {}
T {MATCH} 95 -6 0 1 0.15 0.15 {}
T {VPWR} -40 -76 0 0 0.15 0.15 {hcenter=true}
T {VPB} 40 -76 0 0 0.15 0.15 {hcenter=true}
T {VGND} -40 66 0 0 0.15 0.15 {hcenter=true}
T {VNB} 40 66 0 0 0.15 0.15 {hcenter=true}
