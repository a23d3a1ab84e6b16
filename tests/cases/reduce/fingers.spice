* fingers: an inverter drawn as Magic writes it, each finger its own device
.subckt fingers A Y VDD VSS
X0 Y A VDD VDD sg13_hv_pmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=0.45u pre_layout=0
X1 VDD A Y VDD sg13_hv_pmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=0.45u pre_layout=0
X2 Y A VDD VDD sg13_hv_pmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=0.45u pre_layout=0
X3 Y A VDD VDD sg13_hv_pmos ad=0.544p pd=3.88u as=0.304p ps=1.98u w=1.6u l=0.45u pre_layout=0
X4 VDD A Y VDD sg13_hv_pmos ad=0.304p pd=1.98u as=0.544p ps=3.88u w=1.6u l=0.45u pre_layout=0
X5 Y A VSS VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X6 Y A VSS VSS sg13_hv_nmos ad=0.38p pd=2.38u
+ as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X7 Y A VSS VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0 m=2
X8 VSS Y VSS VSS sg13_hv_nmos ad=0.76p pd=4.38u as=0 ps=0 w=4u l=2u pre_layout=0
X9 VSS Y VSS VSS sg13_hv_nmos ad=0.76p pd=4.38u as=0 ps=0 w=4u l=2u pre_layout=0
X10 VDD Y Y VSS npn13G2 Nx=1
X11 VDD Y Y VSS npn13G2 Nx=1
C0 Y VSS 2f
.ends fingers
