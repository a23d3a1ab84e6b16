* recursive_call: two .subckts that call each other
.subckt recursive_call A Y IOVDD IOVSS
XI1 A Y IOVDD IOVSS stage_a
.ends recursive_call

.subckt stage_a IN OUT VDD VSS
XMN OUT IN VSS VSS sg13_hv_nmos w=1u l=0.45u
XS IN OUT VDD VSS stage_b
.ends stage_a

.subckt stage_b IN OUT VDD VSS
XMP OUT IN VDD VDD sg13_hv_pmos w=2u l=0.45u
XS IN OUT VDD VSS stage_a
.ends stage_b
