SITE = "PeralSite"
SITE_WIDTH = 0.48
ROW_HEIGHT = 5.04
TRACK_PITCH = 0.42
TRACKS = 12
DBU = 0.001
GRID = 0.005

# RAILS AND GUARD STRIPS
RAIL_WIDTH = 0.44
STRIP_WIDTH = 0.30
STRIP_PSD_MARGIN = 0.18          # pSD around the ptap strip, all sides
CONTACT = 0.16

# DEVICE BANDS (maximum extents of device Activ)
NMOS_BAND = (0.63, 1.86)
PMOS_BAND = (2.48, 4.53)

# WELL AND IMPLANT
NWELL_BOTTOM = 2.17
NWELL_ABOVE_TOP = 0.39
NWELL_BEYOND_SIDE = 0.24
PSD_PMOS = (2.18, 4.83)

# SIDE KEEP-OUTS, half of each layer's own spacing rule
KEEP_OUT = {
    "Activ": 0.105,
    "GatPoly": 0.09,
    "Cont": 0.09,
    "Metal1": 0.09,
}

# PIN PADS
PAD_HALF_X = 0.13
PAD_HALF_Y = 0.18

# GDS LAYERS
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

# Layers above Metal1 that a cell must leave to the router.
ROUTING_LAYERS = {
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}


def track_y(index):
    return round(index * TRACK_PITCH, 3)


def access_x(site):
    return round(SITE_WIDTH / 2 + site * SITE_WIDTH, 3)


def sites_for(width):
    """Whole sites needed to hold a drawn width."""
    sites = int(width / SITE_WIDTH)
    if sites * SITE_WIDTH < width - 1e-9:
        sites += 1
    return sites


def nwell_box(width):
    return (-NWELL_BEYOND_SIDE, NWELL_BOTTOM,
            width + NWELL_BEYOND_SIDE, ROW_HEIGHT + NWELL_ABOVE_TOP)


def ptap_box(width):
    half = STRIP_WIDTH / 2
    return (0.0, -half, width, half)


def ntap_box(width):
    half = STRIP_WIDTH / 2
    return (0.0, ROW_HEIGHT - half, width, ROW_HEIGHT + half)


def ptap_psd_box(width):
    half = STRIP_WIDTH / 2 + STRIP_PSD_MARGIN
    return (-STRIP_PSD_MARGIN, -half, width + STRIP_PSD_MARGIN, half)


def pmos_psd_box(width):
    return (0.0, PSD_PMOS[0], width, PSD_PMOS[1])


def rail_boxes(width):
    half = RAIL_WIDTH / 2
    return {
        "VSS": (0.0, -half, width, half),
        "VDD": (0.0, ROW_HEIGHT - half, width, ROW_HEIGHT + half),
    }


def strip_contacts(width):
    """One contact per site at the site centre, on both strips."""
    half = CONTACT / 2
    boxes = []
    for site in range(sites_for(width)):
        x = access_x(site)
        for y in (0.0, ROW_HEIGHT):
            boxes.append((x - half, y - half, x + half, y + half))
    return boxes


def access_points(width):
    """Every pin access point of a cell: site centres on the inner tracks."""
    return [(access_x(site), track_y(track))
            for site in range(sites_for(width))
            for track in range(1, TRACKS)]
