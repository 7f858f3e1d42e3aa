# ============================================================================
# layers.py    SKY130 drawing layers of the hand-drawn cells
# ============================================================================

# GDS layer and datatype
NWELL     = (64, 20)
DNWELL    = (64, 18)
DIFF      = (65, 20)
TAP       = (65, 44)
POLY      = (66, 20)
POLY_RES  = (66, 13)
LICON     = (66, 44)
LI        = (67, 20)
MCON      = (67, 44)
MET1      = (68, 20)
VIA1      = (68, 44)
MET2      = (69, 20)
VIA2      = (69, 44)
MET3      = (70, 20)
VIA3      = (70, 44)
MET4      = (71, 20)
CAPM      = (89, 44)
RPM       = (86, 20)
NSDM      = (93, 44)
PSDM      = (94, 20)
NPC       = (95, 20)
LVTN      = (125, 44)
SUB_CUT   = (81, 53)

# port labels
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
