* buf_flat: buf_two_inv written out by hand, with the names the reader gives its devices and nets
.subckt buf_flat A Y IOVDD IOVSS
XI1_XMP mid A IOVDD IOVDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XI1_XMN mid A IOVSS IOVSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XI1_XMK XI1_kept A IOVSS IOVSS sg13_hv_nmos w=1u l=0.45u
XI2_XMP Y mid IOVDD IOVDD sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XI2_XMN Y mid IOVSS IOVSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XI2_XMK XI2_kept mid IOVSS IOVSS sg13_hv_nmos w=1u l=0.45u
.ends buf_flat
