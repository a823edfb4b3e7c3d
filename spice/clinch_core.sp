* clinch_core: macro without the sequencer
.subckt clinch_core ACC RD WR RST_N AQ0 AQ1 AQ2 AQ3
+ DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ TRIM0 TRIM1 TRIM2
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS

* phase control and sense timing
Xctrl ACC RD WR SAE RST_N PCH_B WLEN WDEN DL_B VDD VSS ctrl
Xdelay DL_B TRIM0 TRIM1 TRIM2 SAE VDD VSS delay_line

* word lines
Xdecoder AQ0 AQ1 AQ2 AQ3 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS row_decoder

* array
* The cell rail VDDC is tied to VDD here; the retention mode will give it a switch.
Xarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B WDEN
+ DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 SAE
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VDD VSS array

* The array carries its own word-line and control wiring: drawn and extracted, or estimated.
.ends clinch_core
