# ROW TEMPLATE IN NM

SITE_WIDTH = 480
ROW_HEIGHT = 3360
TRACK_PITCH = 420
COLUMN_PITCH = 480

RAIL_WIDTH = 280
VDDAO_RAIL_BOTTOM = 2820
VDDAO_RAIL_TOP = 3900
# one Metal2 space, M2.b, under the VDDAO rail
INNER_METAL2_TOP = VDDAO_RAIL_BOTTOM - 210
# one Metal2 space above the 0.10 um half-pad of a VSS via stack on the VSS rail
INNER_METAL2_BOTTOM = 310

NWELL_BOTTOM = 1380
NWELL_TOP = ROW_HEIGHT + 300
NWELL_SIDE = 200
PSD_TOP = ROW_HEIGHT + 200

NMOS_BOTTOM = 300
PMOS_TOP = 3090
NPLUS_EDGE_MARGIN = 120
PPLUS_EDGE_MARGIN = 180

TAP_WIDTH = 2 * SITE_WIDTH
FILL_WIDTH = SITE_WIDTH

TIE_WIDTH = 300
# LU.a and LU.b, "SG13G2 Layout Rules" section 7.2.2
LATCHUP_REACH = 20000


def tap_pitch():
    """Largest tap_1 centre pitch, in whole sites, that keeps every active within LU.a and LU.b.

    The whole row height is counted as vertical offset, which bounds the true distance from above.
    """
    limit = 2 * (LATCHUP_REACH - ROW_HEIGHT) + TIE_WIDTH
    return (limit // SITE_WIDTH) * SITE_WIDTH
