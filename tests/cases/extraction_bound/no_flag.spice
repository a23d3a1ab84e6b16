* inverter from a schematic, no pre_layout on any MOS
.subckt inv A Y VDD VSS
X0 Y A VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1
X1 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
X2 VDD A Y VSS npn13g2 nx=1 pre_layout=0
.ends inv
