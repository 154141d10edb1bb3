"""SKY130 GDS layer map. No other file knows a layer number."""

# (layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
LICON = (66, 44)
LI = (67, 20)
LI_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_PIN = (68, 16)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
MET2_PIN = (69, 16)
MET2_LABEL = (69, 5)
NPC = (95, 20)
NSDM = (93, 44)
RPM = (86, 20)
PSDM = (94, 20)
HVI = (75, 20)
HVNTM = (125, 20)
PNP_MARKER = (82, 44)

# Pin shape and text layer for each routing layer
PIN_OF = {MET1: (MET1_PIN, MET1_LABEL), MET2: (MET2_PIN, MET2_LABEL)}
