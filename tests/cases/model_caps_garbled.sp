* a capacitor value that is not a number
.subckt column WL0 SAE
Cw0 WL0 SAE 1.5ff
.ends column
