* two_followers: two npn13G2 on one base with their own emitters, the first shunted by a pmos
.subckt two_followers B E1 E2 C VSS Z
XQ1 C B E1 VSS npn13G2 Nx=2
XQ2 C B E2 VSS npn13G2 Nx=1
XMPS B Z E1 C sg13_hv_pmos w=4u l=0.45u
.ends two_followers
