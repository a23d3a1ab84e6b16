* follower: one npn13G2 emitter follower, no shunt
.subckt follower B E C VSS
XQ1 C B E VSS npn13G2 Nx=2
.ends follower
