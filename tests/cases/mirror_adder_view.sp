* lclayout view of a static mirror full adder, 14 nfets and 14 pfets, for the placement tests
.subckt icor_hs__mirror_adder A B CI CO S VGND VPWR
* carry: COB = !(A B + CI (A + B))
MMN1 cx A VGND VGND NMOS L=0.15u W=0.42u
MMN2 cx B VGND VGND NMOS L=0.15u W=0.42u
MMN3 COB CI cx VGND NMOS L=0.15u W=0.42u
MMN4 COB A cy VGND NMOS L=0.15u W=0.42u
MMN5 cy B VGND VGND NMOS L=0.15u W=0.42u
MMP1 px A VPWR VPWR PMOS L=0.15u W=0.42u
MMP2 px B VPWR VPWR PMOS L=0.15u W=0.42u
MMP3 COB CI px VPWR PMOS L=0.15u W=0.42u
MMP4 COB A py VPWR PMOS L=0.15u W=0.42u
MMP5 py B VPWR VPWR PMOS L=0.15u W=0.42u
* sum: SB = !(A B CI + COB (A + B + CI))
MMN6 sx A VGND VGND NMOS L=0.15u W=0.42u
MMN7 sx B VGND VGND NMOS L=0.15u W=0.42u
MMN8 sx CI VGND VGND NMOS L=0.15u W=0.42u
MMN9 SB COB sx VGND NMOS L=0.15u W=0.42u
MMN10 SB A sy VGND NMOS L=0.15u W=0.42u
MMN11 sy B sz VGND NMOS L=0.15u W=0.42u
MMN12 sz CI VGND VGND NMOS L=0.15u W=0.42u
MMP6 qx A VPWR VPWR PMOS L=0.15u W=0.42u
MMP7 qx B VPWR VPWR PMOS L=0.15u W=0.42u
MMP8 qx CI VPWR VPWR PMOS L=0.15u W=0.42u
MMP9 SB COB qx VPWR PMOS L=0.15u W=0.42u
MMP10 SB A qy VPWR PMOS L=0.15u W=0.42u
MMP11 qy B qz VPWR PMOS L=0.15u W=0.42u
MMP12 qz CI VPWR VPWR PMOS L=0.15u W=0.42u
* output inverters
MMN13 CO COB VGND VGND NMOS L=0.15u W=0.42u
MMP13 CO COB VPWR VPWR PMOS L=0.15u W=0.42u
MMN14 S SB VGND VGND NMOS L=0.15u W=0.42u
MMP14 S SB VPWR VPWR PMOS L=0.15u W=0.42u
.ends
