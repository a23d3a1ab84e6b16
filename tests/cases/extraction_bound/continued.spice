* inverter with its parameters on continuation lines
.subckt inv A Y VDD VSS
X0 Y A VDD VDD sg13_hv_pmos
+ ad=0.57p pd=3.38u as=0.57p ps=3.38u
* a comment line between continuations, pre_layout=0
+ w=3u l=0.45u pre_layout=0 $ as Magic writes it, pre_layout=0
X1 Y A VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u
+ as=0.19p ps=1.38u w=1u l=0.45u
+ pre_layout=0
C0 A VSS 5.3e-15
.ends inv
