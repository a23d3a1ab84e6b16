* Intake case: a NAND pull-down written as the kit writes its netlists
* Every MOS carries ad, as, pd and ps, the series net is Z$1, and the pull-up
* line ends in a '$ ' comment.
.subckt kit_style A B Y IOVDD IOVSS
XMN1 Y A Z$1 IOVSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=3.8e-13 as=3.8e-13 pd=2.38e-06 ps=2.38e-06 m=1
XMN2 Z$1 B IOVSS IOVSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=3.8e-13 as=3.8e-13 pd=2.38e-06 ps=2.38e-06 m=1
XMP1 Y A IOVDD IOVDD sg13_hv_pmos w=2u l=0.45u ng=1 ad=3.8e-13 as=3.8e-13 pd=2.38e-06 ps=2.38e-06 m=1 $ pull-up A
XMP2 Y B IOVDD IOVDD sg13_hv_pmos w=2u l=0.45u ng=1 ad=3.8e-13 as=3.8e-13 pd=2.38e-06 ps=2.38e-06 m=1 ; pull-up B
.ends kit_style
