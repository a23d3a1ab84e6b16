* fake_pgate_500f: stand-in for the pgate reference load, a linear 500 fF
.subckt pgate_load PGATE IOVDD IOVSS
cg PGATE IOVSS 500f
.ends pgate_load
