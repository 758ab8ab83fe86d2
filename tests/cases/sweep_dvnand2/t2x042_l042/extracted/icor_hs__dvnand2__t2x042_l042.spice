* icor_hs__dvnand2__t2x042_l042, ports only, for decks that are never simulated
.subckt icor_hs__dvnand2__t2x042_l042 A AB B BB VGND VNB VPB VPWR Y YB
.ends
