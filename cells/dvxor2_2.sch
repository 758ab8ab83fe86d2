v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {DCVSL XOR2 of drive 2: Y = A ^ B, YB = !(A ^ B), one differential tree} 40 -760 0 0 0.3 0.3 {}
C {devices/ipin.sym} 60 -700 0 0 {name=p1 lab=A sim_pinnumber=1}
C {devices/ipin.sym} 60 -670 0 0 {name=p2 lab=AB sim_pinnumber=2}
C {devices/ipin.sym} 60 -640 0 0 {name=p3 lab=B sim_pinnumber=3}
C {devices/ipin.sym} 60 -610 0 0 {name=p4 lab=BB sim_pinnumber=4}
C {devices/iopin.sym} 60 -580 0 0 {name=p5 lab=VGND sim_pinnumber=5}
C {devices/iopin.sym} 60 -550 0 0 {name=p6 lab=VNB sim_pinnumber=6}
C {devices/iopin.sym} 60 -520 0 0 {name=p7 lab=VPB sim_pinnumber=7}
C {devices/iopin.sym} 60 -490 0 0 {name=p8 lab=VPWR sim_pinnumber=8}
C {devices/opin.sym} 60 -460 0 0 {name=p9 lab=Y sim_pinnumber=9}
C {devices/opin.sym} 60 -430 0 0 {name=p10 lab=YB sim_pinnumber=10}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=MPY
L=0.15
W=0.87
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -530 0 1 {name=p20 lab=VPWR}
C {devices/lab_pin.sym} 280 -500 0 0 {name=p21 lab=YB}
C {devices/lab_pin.sym} 320 -470 0 1 {name=p22 lab=Y}
C {devices/lab_pin.sym} 320 -500 0 1 {name=p23 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 500 -500 0 0 {name=MPYB
L=0.15
W=0.87
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -530 0 1 {name=p24 lab=VPWR}
C {devices/lab_pin.sym} 480 -500 0 0 {name=p25 lab=Y}
C {devices/lab_pin.sym} 520 -470 0 1 {name=p26 lab=YB}
C {devices/lab_pin.sym} 520 -500 0 1 {name=p27 lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -500 0 0 {name=MNA1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -530 0 1 {name=p28 lab=ma}
C {devices/lab_pin.sym} 680 -500 0 0 {name=p29 lab=A}
C {devices/lab_pin.sym} 720 -470 0 1 {name=p30 lab=VGND}
C {devices/lab_pin.sym} 720 -500 0 1 {name=p31 lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -500 0 0 {name=MNA2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -530 0 1 {name=p32 lab=ma}
C {devices/lab_pin.sym} 880 -500 0 0 {name=p33 lab=A}
C {devices/lab_pin.sym} 920 -470 0 1 {name=p34 lab=VGND}
C {devices/lab_pin.sym} 920 -500 0 1 {name=p35 lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -500 0 0 {name=MNAB1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=p36 lab=mab}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=p37 lab=AB}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=p38 lab=VGND}
C {devices/lab_pin.sym} 1120 -500 0 1 {name=p39 lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -500 0 0 {name=MNAB2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=p40 lab=mab}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=p41 lab=AB}
C {devices/lab_pin.sym} 1320 -470 0 1 {name=p42 lab=VGND}
C {devices/lab_pin.sym} 1320 -500 0 1 {name=p43 lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -300 0 0 {name=MNBA1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -330 0 1 {name=p44 lab=Y}
C {devices/lab_pin.sym} 280 -300 0 0 {name=p45 lab=B}
C {devices/lab_pin.sym} 320 -270 0 1 {name=p46 lab=ma}
C {devices/lab_pin.sym} 320 -300 0 1 {name=p47 lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -300 0 0 {name=MNBA2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -330 0 1 {name=p48 lab=Y}
C {devices/lab_pin.sym} 480 -300 0 0 {name=p49 lab=B}
C {devices/lab_pin.sym} 520 -270 0 1 {name=p50 lab=ma}
C {devices/lab_pin.sym} 520 -300 0 1 {name=p51 lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -300 0 0 {name=MNBBA1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -330 0 1 {name=p52 lab=YB}
C {devices/lab_pin.sym} 680 -300 0 0 {name=p53 lab=BB}
C {devices/lab_pin.sym} 720 -270 0 1 {name=p54 lab=ma}
C {devices/lab_pin.sym} 720 -300 0 1 {name=p55 lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -300 0 0 {name=MNBBA2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -330 0 1 {name=p56 lab=YB}
C {devices/lab_pin.sym} 880 -300 0 0 {name=p57 lab=BB}
C {devices/lab_pin.sym} 920 -270 0 1 {name=p58 lab=ma}
C {devices/lab_pin.sym} 920 -300 0 1 {name=p59 lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -300 0 0 {name=MNBBAB1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=p60 lab=Y}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=p61 lab=BB}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=p62 lab=mab}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=p63 lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -300 0 0 {name=MNBBAB2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=p64 lab=Y}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=p65 lab=BB}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=p66 lab=mab}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=p67 lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -100 0 0 {name=MNBAB1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -130 0 1 {name=p68 lab=YB}
C {devices/lab_pin.sym} 280 -100 0 0 {name=p69 lab=B}
C {devices/lab_pin.sym} 320 -70 0 1 {name=p70 lab=mab}
C {devices/lab_pin.sym} 320 -100 0 1 {name=p71 lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -100 0 0 {name=MNBAB2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -130 0 1 {name=p72 lab=YB}
C {devices/lab_pin.sym} 480 -100 0 0 {name=p73 lab=B}
C {devices/lab_pin.sym} 520 -70 0 1 {name=p74 lab=mab}
C {devices/lab_pin.sym} 520 -100 0 1 {name=p75 lab=VNB}
