# Minimum space between layers of two primitives

from .. import rules as rule_table


class SpacingError(KeyError):
    """A pair of layers with no spacing rule in the table below."""


# Layers that a rule names by what they are, not by their drawn layer alone
N_ACTIV = "N+Activ"                        # N+ Activ in PWell, outside ThickGateOx
N_ACTIV_TGO = "N+Activ in ThickGateOx"     # N+ Activ in PWell, inside ThickGateOx
N_TIE = "N+Activ in NWell"                 # NWell tie
P_TIE = "P+Activ tie"                      # substrate tie outside ThickGateOx
P_TIE_TGO = "P+Activ tie in ThickGateOx"   # substrate tie inside ThickGateOx
GATE_TGO = "gate in ThickGateOx"           # GatPoly over Activ of a 3.3 V device
NFET_GATE_TGO = "NFET gate in ThickGateOx"
NFET_GATE = "NFET gate"
GATE_OUTSIDE_TGO = "gate outside ThickGateOx"
ACTIV_OUTSIDE_TGO = "Activ outside ThickGateOx"
CONT_ON_ACTIV = "Cont on Activ"
CONT_ON_GATPOLY = "Cont on GatPoly"

# Pair, rule and whether closer shapes must be merged instead
TABLE = [
    # Same layer
    (("Activ", "Activ"), "Act.b", False),
    (("GatPoly", "GatPoly"), "Gat.b", False),
    ((GATE_TGO, GATE_TGO), "Gat.b1", False),
    (("Cont", "Cont"), "Cnt.b", False),
    (("Metal1", "Metal1"), "M1.b", False),
    (("Metal2", "Metal2"), "Mn.b", False),
    (("Metal3", "Metal3"), "Mn.b", False),
    (("Via1", "Via1"), "V1.b", False),
    (("Via2", "Via2"), "Vn.b", False),
    (("NWell", "NWell"), "NW.b", True),
    (("pSD", "pSD"), "pSD.b", True),
    (("ThickGateOx", "ThickGateOx"), "TGO.e", True),

    # NWell to ties and N+ Activ
    (("NWell", N_ACTIV), "NW.d", False),
    (("NWell", N_ACTIV_TGO), "NW.d1", False),
    (("NWell", P_TIE), "NW.f", False),
    (("NWell", P_TIE_TGO), "NW.f1", False),

    # GatPoly, Cont and Activ
    (("GatPoly", "Activ"), "Gat.d", False),
    ((CONT_ON_GATPOLY, "Activ"), "Cnt.e", False),
    ((CONT_ON_ACTIV, "GatPoly"), "Cnt.f", False),

    # ThickGateOx to thin-oxide Activ and gates
    (("ThickGateOx", ACTIV_OUTSIDE_TGO), "TGO.b", False),
    (("ThickGateOx", GATE_OUTSIDE_TGO), "TGO.d", False),

    # pSD to N+ Activ and NFET gates
    (("pSD", N_ACTIV), "pSD.d", False),
    (("pSD", N_ACTIV_TGO), "pSD.d", False),
    (("pSD", N_TIE), "pSD.d1", False),
    (("pSD", NFET_GATE), "pSD.j", False),
    (("pSD", NFET_GATE_TGO), "pSD.j1", False),

    # npn13G2 TRANS to unrelated shapes
    (("TRANS", N_ACTIV), "npnG2.d", False),
    (("TRANS", N_ACTIV_TGO), "npnG2.d", False),
    (("TRANS", N_TIE), "npnG2.d", False),
    (("TRANS", "NWell"), "npnG2.d", False),
    (("TRANS", "GatPoly"), "npnG2.d1", False),
    (("TRANS", "Cont"), "npnG2.e", False),
]

SPACES = {}
for pair, name, merge in TABLE:
    SPACES[frozenset(pair)] = (name, merge)


def _entry(layer_a, layer_b):
    try:
        return SPACES[frozenset((layer_a, layer_b))]
    except KeyError:
        raise SpacingError(f"no spacing rule between {layer_a} and {layer_b}") from None


def space_rule(layer_a, layer_b):
    """Deck name of the rule that sets the space between two layers."""
    return _entry(layer_a, layer_b)[0]


def merges(layer_a, layer_b):
    """True where shapes closer than the space must be merged into one (NW.b, pSD.b, TGO.e)."""
    return _entry(layer_a, layer_b)[1]


def min_space(layer_a, layer_b, rules=None):
    """Minimum space in um between a shape on layer_a and one on layer_b."""
    name = space_rule(layer_a, layer_b)
    rules = rules or rule_table.default()
    return rules[name]


def pairs():
    """Every pair the table knows, with its rule."""
    return [(pair, name) for pair, name, _ in TABLE]
