* Router case: an hv 2-to-1 mux core of 12 MOS, Y = A while S is low, B while S is high
* A select inverter makes SN. An AOI22 gives YN = !((A & SN) | (B & S)) with two
* series nmos stacks (inner nets NA and NB) and two parallel pmos pairs in series
* (inner net PM). The output inverter gives Y = !YN.
.subckt mux_core A B S Y IOVDD IOVSS
XMPS SN S IOVDD IOVDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMNS SN S IOVSS IOVSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMNA YN A NA IOVSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMNAS NA SN IOVSS IOVSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMNB YN B NB IOVSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMNBS NB S IOVSS IOVSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMPA PM A IOVDD IOVDD sg13_hv_pmos w=4u l=0.45u ng=2 m=1
XMPAS PM SN IOVDD IOVDD sg13_hv_pmos w=4u l=0.45u ng=2 m=1
XMPB YN B PM IOVDD sg13_hv_pmos w=4u l=0.45u ng=2 m=1
XMPBS YN S PM IOVDD sg13_hv_pmos w=4u l=0.45u ng=2 m=1
XMPO Y YN IOVDD IOVDD sg13_hv_pmos w=6u l=0.45u ng=2 m=1
XMNO Y YN IOVSS IOVSS sg13_hv_nmos w=4u l=0.45u ng=2 m=1
.ends mux_core
