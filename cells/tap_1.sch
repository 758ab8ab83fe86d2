v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Well and substrate ties: the nwell to VPWR, the substrate to VGND} 40 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -400 0 0 {name=p1 lab=VGND sim_pinnumber=1}
C {devices/iopin.sym} 60 -370 0 0 {name=p2 lab=VPWR sim_pinnumber=2}
