"""Slice template numbers, in micrometres, shared by every generator and by the README."""

from isofeed.layout import rules

SITE = "CoreSite"
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78

VSS_RAIL = (-0.22, 0.22)
VDD_RAIL = (3.56, 4.00)

SUBSTRATE_TAP = (-0.15, 0.15)
WELL_TAP = (3.63, 3.93)
TAP_CONTACT = rules.Cnt_a
TAP_CONTACT_FIRST_X = 0.16
TAP_CONTACT_PITCH = 0.48

NWELL = (1.75, 4.17)
NWELL_OVERHANG = rules.NW_e
PSD_BANDS = ((-0.18, 0.18), (1.76, 3.60))
PSD_OVERHANG = 0.07

VREF_CENTRE = 1.89
VREF_WIDTH = 0.30

PIN_GRID_X = 0.48
PIN_GRID_Y = 0.42

# one finger, as the row allows it
NMOS_ACTIVE = (0.48, 1.44)
# The PMOS row stops pSD.i + pSD.d1 = 0.33 um below the well tap's Activ, which Magic's rules keep
# from a pFET.
PMOS_ACTIVE = (2.06, 3.30)
NMOS_FINGER = round(NMOS_ACTIVE[1] - NMOS_ACTIVE[0], 3)
PMOS_FINGER = round(PMOS_ACTIVE[1] - PMOS_ACTIVE[0], 3)
# A block gate is contacted in the channel above the NMOS row, so its finger stops Cnt_e short of the
# contact there.
CHANNEL = 1.50
CHANNEL_FINGER = round(CHANNEL - rules.Cnt_a / 2 - rules.Cnt_e - NMOS_ACTIVE[0], 3)
FINGER_LIMITS = {"nmos": NMOS_FINGER, "pmos": PMOS_FINGER, "nmos.block": CHANNEL_FINGER}
MIN_WIDTH = rules.Act_a
GATE_LENGTH = rules.Gat_a

HS_PITCH_LIMIT_SITES = 32


def vref_track():
    half = VREF_WIDTH / 2
    return (round(VREF_CENTRE - half, 3), round(VREF_CENTRE + half, 3))


def rows():
    """The README's template table, as (item, value) pairs."""
    low, high = vref_track()
    return [
        ("site", f"{SITE}, {SITE_WIDTH} um wide"),
        ("slice height", f"{ROW_HEIGHT} um"),
        ("VSS rail", f"Metal1, y from {VSS_RAIL[0]} to {VSS_RAIL[1]} um"),
        ("VDD rail", f"Metal1, y from {VDD_RAIL[0]} to {VDD_RAIL[1]} um"),
        ("substrate tap", f"Activ, y from {SUBSTRATE_TAP[0]} to {SUBSTRATE_TAP[1]} um"),
        ("well tap", f"Activ, y from {WELL_TAP[0]} to {WELL_TAP[1]} um"),
        ("tap contacts", f"{TAP_CONTACT} um at x = {TAP_CONTACT_FIRST_X} + {TAP_CONTACT_PITCH}k um"),
        ("NWell", f"y from {NWELL[0]} to {NWELL[1]} um, {NWELL_OVERHANG} um past each side"),
        ("pSD", f"y from {PSD_BANDS[0][0]} to {PSD_BANDS[0][1]} um and from {PSD_BANDS[1][0]} to {PSD_BANDS[1][1]} um, {PSD_OVERHANG} um past each side"),
        ("Vref", f"Metal2, y from {low} to {high} um, full width"),
        ("pin grid", f"{PIN_GRID_X} um by {PIN_GRID_Y} um"),
        ("NMOS finger", f"Activ, y from {NMOS_ACTIVE[0]} to {NMOS_ACTIVE[1]} um, at most {NMOS_FINGER} um"),
        ("PMOS finger", f"Activ, y from {PMOS_ACTIVE[0]} to {PMOS_ACTIVE[1]} um, at most {PMOS_FINGER} um"),
        ("block finger", f"NMOS, at most {CHANNEL_FINGER} um under a gate contact at y = {CHANNEL} um"),
        ("HS bit pitch limit", f"{HS_PITCH_LIMIT_SITES} sites, {HS_PITCH_LIMIT_SITES * SITE_WIDTH:.2f} um"),
    ]
