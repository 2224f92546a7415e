"""SKY130 GDS layers as Magic writes them, and the regions the checker derives from them."""

# drawn layers (layer, datatype)
DRAWN = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "psdm": (94, 20),
    "nsdm": (93, 44),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "hvi": (75, 20),
    "lvid": (81, 60),
    "pnpid": (82, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "capm": (89, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
}

# text layers, and the conducting layers a label on each can name a net of
LABELS = {
    (64, 5): ("nwell",),
    (64, 59): ("pbody",),
    (65, 6): ("ndiff", "pdiff"),
    (65, 5): ("ntap", "ptap"),
    (66, 5): ("poly",),
    (67, 5): ("li",),
    (68, 5): ("met1",),
    (69, 5): ("met2",),
    (70, 5): ("met3",),
    (71, 5): ("met4",),
    (72, 5): ("met5",),
}

# Magic writes 1 nm database units for this kit; the checker refuses any other
DBU_UM = 0.001

# MOS flavours: polarity, then the markers a gate must have and must not have
MOS_KINDS = [
    ("nfet_03v3_nvt", "n", ("hvi", "lvid"), ()),
    ("nfet_g5v0d10v5", "n", ("hvi",), ("lvid",)),
    ("nfet_01v8_lvt", "n", ("lvtn",), ("hvi", "lvid")),
    ("nfet_01v8", "n", (), ("lvtn", "hvi", "lvid")),
    ("pfet_g5v0d10v5", "p", ("hvi",), ()),
    ("pfet_01v8_lvt", "p", ("lvtn",), ("hvi",)),
    ("pfet_01v8_hvt", "p", ("hvtp",), ("hvi", "lvtn")),
    ("pfet_01v8", "p", (), ("lvtn", "hvtp", "hvi")),
]

# Conductors joined by each cut layer. Via3 over capm reaches the MIM top plate, and elsewhere
# the met3 below, so the two plates stay apart.
CUTS = [
    ("licon", ("ndiff", "pdiff", "ntap", "ptap", "poly"), "li"),
    ("mcon", ("li",), "met1"),
    ("via", ("met1",), "met2"),
    ("via2", ("met2",), "met3"),
    ("via3_cap", ("capm",), "met4"),
    ("via3_met3", ("met3",), "met4"),
    ("via4", ("met4",), "met5"),
]
