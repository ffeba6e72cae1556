* a capacitor line cut short
C1 RBL WBL
