* The cells of a trim test
* column, extracted by Magic
.subckt column BL BLB SAE VDD VSS
X0 BL SAE VSS VSS sg13_lv_nmos w=0.6u l=0.13u
Cw0 BL VSS 1e-15
Cw1 BL BLB 2.5e-16
Cw2 SAE VDD 3.0e-15
.ends column

* ctrl
.subckt ctrl A Y VDD VSS
Cwire A VSS 1e-15
.ends ctrl
