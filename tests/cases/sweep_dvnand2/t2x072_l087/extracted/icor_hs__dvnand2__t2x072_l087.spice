* icor_hs__dvnand2__t2x072_l087, ports only, for decks that are never simulated
.subckt icor_hs__dvnand2__t2x072_l087 A AB B BB VGND VNB VPB VPWR Y YB
.ends
