# ==============================================================================
# rules.py
# SKY130 layers and design rules used by the layouts
# ==============================================================================

# Values are in um and come from the kit's KLayout deck
# (libs.tech/klayout/drc/sky130A_mr.drc) and Magic's full rules
# (libs.tech/magic/sky130A.tech); each comment names the rule.

# ------------------------------------------------------------------------------
# GDS layers (layer, datatype)
# ------------------------------------------------------------------------------

NWELL       = (64, 20)
DIFF        = (65, 20)
TAP         = (65, 44)
POLY        = (66, 20)
LICON       = (66, 44)
LI          = (67, 20)
LI_LABEL    = (67, 5)
MCON        = (67, 44)
MET1        = (68, 20)
MET1_LABEL  = (68, 5)
MET1_PIN    = (68, 16)
VIA         = (68, 44)
MET2        = (69, 20)
MET2_LABEL  = (69, 5)
MET2_PIN    = (69, 16)
VIA2        = (69, 44)
MET3        = (70, 20)
NSDM        = (93, 44)
PSDM        = (94, 20)
NPC         = (95, 20)
BOUNDARY    = (235, 4)

DRAWN = (NWELL, DIFF, TAP, POLY, LICON, LI, MCON, MET1, VIA, MET2, VIA2, MET3, NSDM, PSDM, NPC)

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

GRID     = 0.005    # x.1b
DATABASE = 0.001

# ------------------------------------------------------------------------------
# Wells
# ------------------------------------------------------------------------------

NWELL_WIDTH          = 0.84     # nwell.1
NWELL_SPACE          = 1.27     # nwell.2a
NWELL_ENCLOSE_PDIFF  = 0.18     # difftap.8
NWELL_SPACE_NDIFF    = 0.34     # difftap.9
NWELL_ENCLOSE_NTAP   = 0.18     # difftap.10
NWELL_SPACE_PTAP     = 0.13     # difftap.11

# ------------------------------------------------------------------------------
# Diffusion and taps
# ------------------------------------------------------------------------------

DIFF_WIDTH           = 0.15     # difftap.1
DIFF_SPACE           = 0.27     # difftap.3
TAP_AREA             = 0.07011  # nsd.10b, psd.10b

# ------------------------------------------------------------------------------
# Implants
# ------------------------------------------------------------------------------

IMPLANT_ENCLOSE_DIFF = 0.125    # nsd.5a, psd.5a

# ------------------------------------------------------------------------------
# Poly
# ------------------------------------------------------------------------------

POLY_WIDTH           = 0.15     # poly.1a
POLY_SPACE           = 0.21     # poly.2
POLY_SPACE_DIFF      = 0.075    # poly.4
POLY_SPACE_TAP       = 0.055    # poly.5
DIFF_EXTEND_GATE     = 0.25     # poly.7
POLY_EXTEND_GATE     = 0.13     # poly.8

# ------------------------------------------------------------------------------
# Local interconnect contact (licon) and nitride poly cut (npc)
# ------------------------------------------------------------------------------

LICON_SIZE             = 0.17   # licon.1
LICON_SPACE            = 0.17   # licon.2
DIFF_ENCLOSE_LICON     = 0.04   # licon.5a
DIFF_ENCLOSE_LICON_END = 0.06   # licon.5c
TAP_ENCLOSE_LICON_END  = 0.12   # licon.7
POLY_ENCLOSE_LICON     = 0.05   # licon.8
POLY_ENCLOSE_LICON_END = 0.08   # licon.8a
POLY_LICON_SPACE_PDIFF = 0.235  # licon.9
LICON_SPACE_GATE       = 0.055  # licon.11
POLY_LICON_SPACE_DIFF  = 0.19   # licon.14
NPC_ENCLOSE_POLY_LICON = 0.10   # licon.15
NPC_SPACE              = 0.27   # npc.2

# ------------------------------------------------------------------------------
# Local interconnect (li1)
# ------------------------------------------------------------------------------

LI_WIDTH             = 0.17     # li.1
LI_SPACE             = 0.17     # li.3
LI_ENCLOSE_LICON_END = 0.08     # li.5
LI_AREA              = 0.0561   # li.6

# ------------------------------------------------------------------------------
# Metal contact (mcon) and metal 1
# ------------------------------------------------------------------------------

MCON_SIZE              = 0.17   # ct.1
MCON_SPACE             = 0.19   # ct.2
MET1_SPACE             = 0.14   # m1.2
MET1_ENCLOSE_MCON      = 0.03   # m1.4
MET1_ENCLOSE_MCON_END  = 0.06   # m1.5
MET1_AREA              = 0.083  # m1.6

# ------------------------------------------------------------------------------
# Via and metal 2
# ------------------------------------------------------------------------------

VIA_SIZE               = 0.15   # via.1a
MET1_ENCLOSE_VIA       = 0.055  # via.4a
MET1_ENCLOSE_VIA_END   = 0.085  # via.5a
MET2_WIDTH             = 0.14   # m2.1
MET2_SPACE             = 0.14   # m2.2
MET2_ENCLOSE_VIA       = 0.055  # m2.4
MET2_ENCLOSE_VIA_END   = 0.085  # m2.5

# ------------------------------------------------------------------------------
# Via 2 and metal 3
# ------------------------------------------------------------------------------

VIA2_SIZE              = 0.20   # via2.1a
MET2_ENCLOSE_VIA2      = 0.085  # via2.4, via2.4a
MET3_ENCLOSE_VIA2      = 0.085  # m3.4, via2.5
