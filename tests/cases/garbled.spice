* cut short while it was written
.subckt icor_hs__dvnand2_1 A AB B BB VGND VNB VPB VPWR Y YB
XMPY Y YB VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPYB YB Y VPWR
