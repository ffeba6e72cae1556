* three capacitors between RBL and the write bitlines, one elsewhere
.subckt col WBL WBLB RBL VSS
C1 RBL WBL 2.5e-18
C2 WBL RBL 4f
C3 RBL WBLB 0.1f
C4 RBL VSS 25f
.ends col
