* icor_hs__dvnand2_1 at t1x072_l087, written by icor.channel
.subckt icor_hs__dvnand2_1 A AB B BB VGND VPWR Y YB
MMPY Y YB VPWR VPWR PMOS L=0.15u W=0.87u
MMPYB YB Y VPWR VPWR PMOS L=0.15u W=0.87u
MMNA Y A m VGND NMOS L=0.15u W=0.72u
MMNB m B VGND VGND NMOS L=0.15u W=0.72u
MMNAB YB AB VGND VGND NMOS L=0.15u W=0.72u
MMNBB YB BB VGND VGND NMOS L=0.15u W=0.72u
.ends
