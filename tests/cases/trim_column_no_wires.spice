* The cells of a trim test
* column, extracted by Magic
.subckt column BL BLB SAE VDD VSS
X0 BL SAE VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends column

* ctrl
.subckt ctrl A Y VDD VSS
.ends ctrl
