# ----------------------------------------------------------------------------
# layers.py : kit layer names and their GDS numbers
# ----------------------------------------------------------------------------

# Numbers follow the kit's layer map (libs.tech/klayout/tech/sg13g2.map) and
# the layer definitions of its KLayout DRC deck.
GDS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "nSD":         (7, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal1.text": (8, 25),
    "Metal2":      (10, 0),
    "Metal2.pin":  (10, 2),
    "Metal2.text": (10, 25),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary":  (189, 4),
}

NAMES = {number: name for name, number in GDS.items()}
