* icor_hs__dvnand2__t1x072_l072, ports only, for decks that are never simulated
.subckt icor_hs__dvnand2__t1x072_l072 A AB B BB VGND VNB VPB VPWR Y YB
.ends
