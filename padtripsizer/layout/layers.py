"""SKY130 GDS layers, as named in the kit's KLayout layer properties (sky130A.lyp)."""

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
HVI = (75, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
URPM = (79, 20)

# Magic reads 66/13 (poly.res) as POLYRES, which together with urpm makes a
# res_xhigh_po body (sky130A.tech, cifinput section).
POLY_RES = (66, 13)

# label and pin purposes of each conductor
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
