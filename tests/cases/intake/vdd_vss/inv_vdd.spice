* Intake case: an inverter whose supply ports are VDD and VSS, not the template's rails
.subckt inv_vdd A Y VDD VSS
XM1 Y A VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 m=1
XM2 Y A VDD VDD sg13_hv_pmos w=4u l=0.45u ng=2 m=1
.ends inv_vdd
