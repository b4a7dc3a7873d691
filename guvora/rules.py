"""Design rules of the kit that the template and the generators rely on.

Values are in nm, from the SG13G2 Layout Rules, Rev. 0.4, sections 5 and 8.1.
Where section 8.1 relaxes a rule inside DigiBnd, the relaxed value is given
under the kit deck's name for it (Cnt.c.digibnd), because every cell lies
under DigiBnd. Cnt.c keeps the value outside DigiBnd, which the template's
ties were drawn to.
"""

GRID = 5

RULES = {
    # NWell, section 5.1 and 8.1.1
    "NW.a": 620,
    "NW.b": 620,
    "NW.c1": 310,
    "NW.d1": 310,
    "NW.e1": 240,
    "NW.f1": 240,
    # Activ, section 5.5
    "Act.a": 150,
    "Act.b": 210,
    "Act.c": 230,
    # ThickGateOx, section 5.7
    "TGO.a": 270,
    "TGO.c": 340,
    "TGO.e": 860,
    "TGO.f": 860,
    # GatPoly, section 5.8
    "Gat.a3": 450,
    "Gat.a4": 400,
    "Gat.b": 180,
    "Gat.b1": 250,
    "Gat.c": 180,
    "Gat.d": 70,
    # pSD, section 5.10
    "pSD.a": 310,
    "pSD.b": 310,
    "pSD.c": 180,
    "pSD.c1": 30,
    "pSD.d1": 30,
    "pSD.i1": 400,
    "pSD.j1": 400,
    # Cont, section 5.14; Cnt.c outside DigiBnd, the stricter one
    "Cnt.a": 160,
    "Cnt.b": 180,
    "Cnt.c": 70,
    "Cnt.c.digibnd": 50,
    "Cnt.d": 70,
    "Cnt.e": 140,
    "Cnt.f": 110,
    "Cnt.g2": 90,
    # Metal1, section 5.16
    "M1.a": 160,
    "M1.b": 180,
    "M1.c1": 50,
    "M1.d": 90000,
    "M1.e": 220,
    # Via1, section 5.19
    "V1.a": 190,
    "V1.b": 220,
    "V1.c": 10,
    "V1.c1": 50,
    # Metal2, section 5.17
    "M2.a": 200,
    "M2.b": 210,
    "M2.c": 5,
    "M2.c1": 50,
    "M2.d": 144000,
}
