* Router case: an hv latch core of 18 MOS, transparent while G is high (Q = D)
* Two clock inverters make GN and GI from G. The input clocked inverter and the
* transmission gate pass !D to the storage node M while G is high; the feedback
* clocked inverter, fed by the forward inverter, holds M while G is low. The
* output inverter gives Q = !M. Series stacks with inner nets PI, NI, PB and NB.
.subckt latch_core D G Q IOVDD IOVSS
XMPC1 GN G IOVDD IOVDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMNC1 GN G IOVSS IOVSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPC2 GI GN IOVDD IOVDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMNC2 GI GN IOVSS IOVSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPI1 PI D IOVDD IOVDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMPI2 X GN PI IOVDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMNI2 X GI NI IOVSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMNI1 NI D IOVSS IOVSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMNT X GI M IOVSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPT X GN M IOVDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMPF MB M IOVDD IOVDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMNF MB M IOVSS IOVSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPB1 PB MB IOVDD IOVDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMPB2 M GI PB IOVDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMNB2 M GN NB IOVSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMNB1 NB MB IOVSS IOVSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPO Q M IOVDD IOVDD sg13_hv_pmos w=6u l=0.45u ng=2 m=1
XMNO Q M IOVSS IOVSS sg13_hv_nmos w=4u l=0.45u ng=2 m=1
.ends latch_core
