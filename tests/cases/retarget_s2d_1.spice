* icor_hd__s2d_1, an inverter into a DCVSL stage, for the path tests
.subckt icor_hd__s2d_1 A VGND VNB VPB VPWR Y YB
XMP1 AN A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.85 nf=1 m=1
XMPY Y YB VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPYB YB Y VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN1 AN A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.55 nf=1 m=1
XMNAN Y AN VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMNA YB A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
.ends
