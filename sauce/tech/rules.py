# ==============================================================================
# sauce/tech/rules.py              SG13G2 rule values used by the generators
# ==============================================================================
"""Rule values in um, keyed by the name the kit's DRC deck gives each rule."""

GRID = 0.005

RULES: dict[str, float] = {
    # NWell
    "NW.a": 0.62,    # width
    "NW.b": 0.62,    # space, same net
    "NW.b1": 1.80,   # PWell width between wells of different nets
    "NW.c": 0.31,    # enclosure of P+Activ
    "NW.d": 0.31,    # space to external N+Activ
    "NW.e": 0.24,    # enclosure of an N+Activ well tie
    "NW.f": 0.24,    # space to a P+Activ substrate tie

    # Activ
    "Act.a": 0.15,   # width
    "Act.b": 0.21,   # space
    "Act.c": 0.23,   # drain and source extension past GatPoly
    "Act.d": 0.122,  # area, um2

    # GatPoly
    "Gat.a": 0.13,   # width
    "Gat.b": 0.18,   # space
    "Gat.c": 0.18,   # end cap over Activ
    "Gat.d": 0.07,   # space to Activ
    "Gat.e": 0.09,   # area, um2

    # pSD
    "pSD.a": 0.31,   # width
    "pSD.b": 0.31,   # space
    "pSD.c": 0.18,   # enclosure of P+Activ in NWell
    "pSD.c1": 0.03,  # enclosure of P+Activ in PWell
    "pSD.d": 0.18,   # space to N+Activ in PWell
    "pSD.d1": 0.03,  # space to N+Activ in NWell
    "pSD.j": 0.30,   # space to an NFET gate

    # Cont
    "Cnt.a": 0.16,   # width, exact
    "Cnt.b": 0.18,   # space
    "Cnt.b1": 0.20,  # space in arrays over 4 by 4
    "Cnt.c": 0.07,   # Activ enclosure
    "Cnt.d": 0.07,   # GatPoly enclosure
    "Cnt.e": 0.14,   # Cont on GatPoly to Activ
    "Cnt.f": 0.11,   # Cont on Activ to GatPoly
    "Cnt.g1": 0.09,  # pSD space to Cont on N+Activ
    "Cnt.g2": 0.09,  # pSD overlap of Cont on P+Activ

    # Metal1
    "M1.a": 0.16,    # width
    "M1.b": 0.18,    # space
    "M1.c": 0.00,    # enclosure of Cont
    "M1.c1": 0.05,   # end-of-line enclosure of Cont
    "M1.e": 0.22,    # space beside a line over 0.3 um wide

    # Via1 and Metal2
    "V1.a": 0.19,    # width, exact
    "V1.b": 0.22,    # space
    "V1.c": 0.01,    # Metal1 enclosure
    "V1.c1": 0.05,   # Metal1 end-of-line enclosure
    "M2.a": 0.20,    # width
    "M2.b": 0.21,    # space
    "M2.e": 0.24,    # space beside a line over 0.39 um wide
    "M2.c": 0.005,   # enclosure of Via1
    "M2.c1": 0.05,   # end-of-line enclosure of Via1
    "M2.d": 0.144,   # area, um2

    # Via2, Metal3, Via3 and Metal4: the Metal2 values repeat
    "V2.a": 0.19,    # width, exact
    "V2.b": 0.22,    # space
    "M3.a": 0.20,    # width
    "M3.b": 0.21,    # space
    "M3.c1": 0.05,   # end-of-line enclosure of Via2
    "M3.d": 0.144,   # area, um2
    "V3.a": 0.19,    # width, exact
    "V3.b": 0.22,    # space
    "M4.a": 0.20,    # width
    "M4.b": 0.21,    # space
    "M4.c1": 0.05,   # end-of-line enclosure of Via3

    # latch-up
    "LU.b": 20.0,    # N+Activ in PWell to a pSD tie
}


def rule(name: str) -> float:
    """Return a rule value, failing loudly on a name the table lacks."""
    try:
        return RULES[name]
    except KeyError:
        raise KeyError(f"no rule named {name!r} in sauce.tech.rules") from None
