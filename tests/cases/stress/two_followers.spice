* two_followers: two npn13G2 on one base, shunted by a pmos to the emitter
.subckt two_followers B E C VSS Z
XQ1 C B E VSS npn13G2 Nx=2
XQ2 C B E VSS npn13G2 Nx=1
XMPS B Z E C sg13_hv_pmos w=4u l=0.45u
.ends two_followers
