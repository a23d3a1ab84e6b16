# Rule deck with no npn substrate-tie rules
-> do
    Cont.ext_separation(GatPoly, 0.11.um)
end.().output("Cnt.f", "Min. Cont on Activ space to GatPoly = 0.11")
