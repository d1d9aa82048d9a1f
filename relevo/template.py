# SITE AND ROW
SITE_NAME = "HVSite"
SITE_WIDTH = 0.48          # Metal2 pitch
ROW_HEIGHT = 5.46          # 13 Metal1 tracks
M1_PITCH = 0.42
M2_PITCH = 0.48
MAX_TAPLESS_WIDTH = 30.0
TAP_PITCH = 36.0

# SUPPLY RAILS
RAIL_LAYER = "Metal1"
RAIL_WIDTH = 0.44
VDDL_RAIL_LAYER = "Metal3"
VDDL_RAIL_WIDTH = 0.44

# WELLS, IMPLANTS AND MARKERS
NWELL_EDGE = 3.15          # HV n-well bottom in every cell
NWELL_OVERHANG = 0.40      # past the VDD edge and past each side edge
PSD_BOTTOM = 3.06          # pMOS band pSD, edge to edge
PSD_TOP = 5.29             # ROW_HEIGHT - 0.17, clear of the n-well tie under VDD
PSD_OVERHANG = 0.10        # past each side edge
TGO_OVERHANG = 0.43        # ThickGateOx past the rails and the side edges
DIGIBND_OVERHANG = 0.22    # DigiBnd past the row edges, over the rails

# DEVICE BANDS (gate over active)
HV_L = 0.45
LV_L = 0.13
NMOS_BOTTOM = 0.57
NMOS_TOP = 2.66
PMOS_BOTTOM = 3.46
PMOS_TOP = 4.89
NMOS_OVER_ZONE_BOTTOM = 1.74   # HV nMOS directly above the VDDL zone
ACTIVE_SIDE_MARGIN = 0.12      # active to a side edge

# TIES (HVTAP and wide cells)
TIE_HALF = 0.13            # tie active is +-0.13 about the row edge
TIE_PSD_HALF = 0.17
TAP_WIDTH = 0.96
TIE_SIDE_MARGIN = 0.11

# VDDL ZONE (level-shifter cells)
ZONE_TOP = 1.38            # ThickGateOx-free hole, ZONE_BOTTOM to ZONE_TOP
ZONE_BOTTOM = 0.43
ZONE_SIDE_MARGIN = 0.43    # ThickGateOx kept between the hole and a side edge
ISLAND_BOTTOM = 0.47
ISLAND_TOP = 1.35
ISLAND_PSD_BOTTOM = 0.48
ISLAND_PSD_TOP = 1.34
LV_BOTTOM = 0.78           # sg13_lv gate over active, both types
LV_TOP = 1.04
ISLAND_TIE_BOTTOM = 0.71
ISLAND_TIE_TOP = 1.11

# PINS
PIN_LAYER = "Metal1"
