* nf that is not a number
.subckt icor_hs__inv_1 A VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.02 nf=two m=1
.ends
