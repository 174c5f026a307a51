"""sky130 layer numbers and the few rules the placer needs, in nm."""

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
LI_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)

LABELS = {LI: LI_LABEL, MET1: MET1_LABEL, MET2: MET2_LABEL}

GRID = 5

# GDS property on each device instance that carries its schematic name
DEVICE_PROPERTY = 1

# contacts and vias
LICON_SIZE = 170            # licon.1
LICON_SPACE = 170           # licon.2
TAP_LICON_END = 120         # licon.7, tap around licon in one direction
LI_WIDTH = 170              # li.1
LI_SPACE = 170              # li.3
MCON_SIZE = 170             # ct.1
MCON_SPACE = 190            # ct.2
MET1_MCON_END = 60          # m1.5
VIA1_SIZE = 150             # via.1a
VIA1_SPACE = 170            # via.2
MET1_VIA1 = 55              # via.4a
MET1_VIA1_END = 85          # via.5a
MET2_VIA1 = 55              # m2.4
MET2_VIA1_END = 85          # m2.5
MET1_SPACE = 140            # m1.2
MET1_MIN_AREA = 83000       # m1.6, in nm2
MET2_SPACE = 140            # m2.2

# diffusion and implants
DIFF_SPACE = 270            # difftap.3
DIFF_TAP_SPACE = 270        # difftap.3 across implants
IMPLANT_ENCLOSURE = 125     # nsd.5a, psd.5a
NWELL_TAP_ENCLOSURE = 180   # nwell.5 around n+ tap
NWELL_DIFF_ENCLOSURE = 180  # difftap.8, p+ diff in n-well
NWELL_SPACE_NDIFF = 340     # difftap.9, n+ diff to n-well
NWELL_SPACE_PTAP = 400      # own margin over difftap.11, p+ tap to n-well 0.13

# own choices for wiring
TRACK_WIDTH = VIA1_SIZE + 2 * MET2_VIA1                 # 260
TRACK_PITCH = 460
STUB_WIDTH = VIA1_SIZE + 2 * MET1_VIA1                  # 260
TAP_WIDTH = LICON_SIZE + 2 * TAP_LICON_END              # 410
RING_CLEARANCE = 400


def snap(value):
    """Round nm to the manufacturing grid."""
    return int(round(value / GRID)) * GRID
