* lclayout view of icor_hs__dvnand2_1 at 0.42 um, for the writer's tests
.subckt icor_hs__dvnand2_1 A AB B BB VGND VPWR Y YB
MMPY Y YB VPWR VPWR PMOS L=0.15u W=0.42u
MMPYB YB Y VPWR VPWR PMOS L=0.15u W=0.42u
MMNA Y A m VGND NMOS L=0.15u W=0.42u
MMNB m B VGND VGND NMOS L=0.15u W=0.42u
MMNAB YB AB VGND VGND NMOS L=0.15u W=0.42u
MMNBB YB BB VGND VGND NMOS L=0.15u W=0.42u
.ends
