# ---------------------------------------------------------------------------
# __init__.py -- device primitives and the cell object
# ---------------------------------------------------------------------------

# Drawing layer of each short name the primitives use
DRAWING = {
    "diff":  "diff.drawing",
    "tap":   "tap.drawing",
    "nwell": "nwell.drawing",
    "poly":  "poly.drawing",
    "nsdm":  "nsdm.drawing",
    "psdm":  "psdm.drawing",
    "npc":   "npc.drawing",
    "licon": "licon1.drawing",
    "li":    "li1.drawing",
    "lires": "li1.res",
    "polyres": "poly.res",
    "mcon":  "mcon.drawing",
    "met1":  "met1.drawing",
    "via":   "via.drawing",
    "met2":  "met2.drawing",
}

# Pin and label layers of each routing layer
PIN   = {"li": "li1.pin", "met1": "met1.pin", "met2": "met2.pin"}
LABEL = {"li": "li1.label", "met1": "met1.label", "met2": "met2.label"}
