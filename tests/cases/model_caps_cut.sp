* a capacitor line without its value
.subckt column WL0 SAE
Cw0 WL0 SAE
.ends column
