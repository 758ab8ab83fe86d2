* lclayout view with a second subcircuit beside the cell
.subckt icor_hs__inv_1 A VGND VPWR Y
MMPY Y A VPWR VPWR PMOS L=0.15u W=1.02u
MMNY Y A VGND VGND NMOS L=0.15u W=0.72u
.ends
.subckt icor_hs__inv_1b A VGND VPWR Y
MMPY Y A VPWR VPWR PMOS L=0.15u W=1.02u
MMNY Y A VGND VGND NMOS L=0.15u W=0.72u
.ends
