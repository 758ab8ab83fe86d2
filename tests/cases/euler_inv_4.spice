* icor_hd__inv_4, four parallel fingers listed out of name order
.subckt icor_hd__inv_4 A VGND VNB VPB VPWR Y
XMPY3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.02 nf=1 m=1
XMPY1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.02 nf=1 m=1
XMPY4 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.02 nf=1 m=1
XMPY2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.02 nf=1 m=1
XMNY2 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.72 nf=1 m=1
XMNY4 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.72 nf=1 m=1
XMNY1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.72 nf=1 m=1
XMNY3 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.72 nf=1 m=1
.ends
