# Rule deck whose npnG2.d family disagrees
-> do
    npnPActRing.ext_enclosed(subst_tie_npn, 0.2.um, consider_intersecting_edges: false)
end.().output("npnG2.c", "pSD enclosure of Activ inside NPN Substrate-Tie = 0.20")
-> do
    NAct.ext_separation(subst_tie_trans, 1.21.um)
end.().output("npnG2.d.N_Activ", "Min. unrelated N+Activ space to TRANS = 1.21")
-> do
    NWell.ext_separation(subst_tie_trans, 1.3.um)
end.().output("npnG2.d.NWell", "Min. unrelated NWell space to TRANS = 1.30")
-> do
    GP_Nsram.ext_separation(subst_tie_trans, 0.9.um)
end.().output("npnG2.d1", "Min. unrelated GatPoly space to TRANS = 0.90")
-> do
    Cont.ext_separation(subst_tie_trans, 0.27.um)
end.().output("npnG2.e", "Min. unrelated Cont space to TRANS = 0.27")
