# ------------------------------------------------------------------------------------------------
# tech.py: SKY130 layers, rules and devices the generators use
# ------------------------------------------------------------------------------------------------
"""Layers and rules of the SKY130 kit that the generators use, in one place.

GDS layer and datatype pairs are the kit's. Rule values are in um, each with the name of the kit's
periphery rule it follows, or with the extra margin taken over that rule said in its line.
"""

# GDS (layer, datatype) of each drawn layer.
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "via4": (71, 44),
    "met5": (72, 20),
    "met5_label": (72, 5),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
}

# The label layer of each routing layer: port labels go on metal (signoff help drawn).
LABEL_OF = {"li": "li_label", "met1": "met1_label", "met2": "met2_label", "met3": "met3_label", "met4": "met4_label", "met5": "met5_label"}

# Kit devices the library draws (architecture, section 1); nothing else.
MODELS = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
}

# Device parameter ranges of the Magic generators (sky130::*_defaults: wmin, lmin) and the
# library's own upper bounds, chosen to keep one unit drawable as one straight device.
W_MIN = {"nfet": 0.42, "pfet": 0.42}
L_MIN = {"nfet": 0.50, "pfet": 0.50}
W_MAX = 20.0
L_MAX = 30.0
GRID = 0.005  # manufacturing grid, um (x.1b)

# Rules, um.
TAP_W = 0.29          # ring tap width: as Magic's own guard ring for g5v0d10v5 devices
LICON = 0.17          # licon.1
LICON_PITCH = 0.34    # licon.1 + licon.2 (0.17 spacing)
LICON_TAP_ENC = 0.06  # licon.5a-like enclosure along a 0.29 tap: (0.29 - 0.17) / 2
LI_W = 0.17           # li.1
MCON = 0.17           # ct.1
MCON_PITCH = 0.36     # ct.1 + ct.2 (0.19 spacing)
VIA1 = 0.15           # via.1a
VIA1_ENC = 0.055      # via.4a: met1 enclosure of via1, all sides
VIA1_ENC2 = 0.085     # via.5a: and on two opposite sides
VIA2 = 0.20           # via2.1a
VIA2_ENC = 0.04       # via2.4: met2 enclosure of via2
VIA2_ENC2 = 0.085     # via2.5: on two opposite sides
M1_W = 0.14           # met1.1
M1_S = 0.14           # met1.2
M2_W = 0.14           # met2.1
M2_S = 0.14           # met2.2
IMPLANT_ENC = 0.125   # nsd/psd enclosure of tap (nsd.5a / psd.5a)
NWELL_TAP_ENC = 0.33  # HV nwell enclosure of n-tap, as Magic's guard ring for pfet_g5v0d10v5
RING_GAP = 0.25       # ring hole over the devices' own outline (implants, hvntm, nwell): margin
                      # that keeps diff to ring tap above 0.38 um (Magic's guard ring spacing)
HVI_ENC = 0.0         # hvi drawn over the whole block, so it encloses every nwell (nwell.9)

VIA2_PAD = VIA2 + 2 * VIA2_ENC2  # via2 landing on met2 (0.37)
VIA3 = 0.20           # via3.1
VIA3_PAD = 0.40       # via3 landing on met3 and met4 (via3.4 / met4 enclosure 0.065, margin)
M3_ISLAND = 0.50      # a lone met3 landing, square: met3.6 minimum area 0.24 um2
MIM_GAP = 1.5         # gap between neighbouring MIM units' bottom plates: capm.11 asks 1.34 from a MIM cap
                      # to the next unit's plate, and a cap sits as little as 0.20 inside its own: 1.14, margin
M4_STRAP = 0.6        # met4 strap of the top plates (met4.1 0.3, margin)

# Routing grid of the library (um): met2 tracks, met1 stubs and spines.
TRACK_W = 0.30        # met2 track width
TRACK_PITCH = 0.70    # track pitch: 0.30 track + 0.40 space (pads of 0.26 in y fit with 0.14)
SPINE_W = 0.32        # met1 spine width
SPINE_PITCH = 0.80    # spine pitch in the routing channel
PAD_X = VIA1 + 2 * VIA1_ENC2  # via1 landing along x (0.32)
PAD_Y = VIA1 + 2 * VIA1_ENC   # via1 landing along y (0.26)
DEVICE_GAP = 0.60     # diffusion gap between neighbouring units of a row (difftap.3 HV 0.3, margin)
ROW_GAP = 0.60        # space between a row's outline and its track region


def snap(value):
    """A length in um put on the manufacturing grid."""
    return round(round(value / GRID) * GRID, 4)


def dbu(value):
    """um to database units (1 nm)."""
    return int(round(value * 1000))
