* no .ends line
.subckt icor_hs__inv_1 A VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.02 nf=1 m=1
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.72 nf=1 m=1
