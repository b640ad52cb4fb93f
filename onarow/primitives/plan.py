"""Bitcell floor plan"""

# Device sizes (W, L in um)
PU = ("sky130_fd_pr__pfet_01v8", 0.42, 0.20)
PD = ("sky130_fd_pr__nfet_01v8", 0.55, 0.15)
PG = ("sky130_fd_pr__nfet_01v8", 0.55, 0.15)
READ = ("sky130_fd_pr__nfet_01v8_lvt", 0.42, 0.15)

# Contacted pitch of Magic's devices: a gate, two contact-to-gate gaps and a contact
PITCH = 0.44

# Cell outline
WIDTH = 3.76
HEIGHT = 2.97

# Rows (y of centres)
Y_NROW = 1.105
Y_PROW = 2.525
Y_WWL = 0.555
Y_RWL = 1.59
Y_CROSS_SB = 1.655
Y_CROSS_S = 1.995
Y_PLAND = 2.37
Y_PTAP = 0.34

# Read stack columns: RBL contact, RA, X contact, RD, VSS contact
X_RBL = 0.28
X_RA = X_RBL + PITCH / 2
X_X = X_RBL + PITCH
X_RD = X_X + PITCH / 2
X_RVSS = X_X + PITCH

# n-tap of the p row, above the read stack
X_NTAP = 0.85

# Write half columns: WBL, PG0, S, PD0, VSS, PD1, SB, PG1, WBLB
X_WBL = 1.72
X_PG0 = X_WBL + PITCH / 2
X_S = X_WBL + PITCH
X_PD0 = X_S + PITCH / 2
X_VSS = X_S + PITCH
X_PD1 = X_VSS + PITCH / 2
X_SB = X_VSS + PITCH
X_PG1 = X_SB + PITCH / 2
X_WBLB = X_SB + PITCH

# The longer pull-up gates move outward, so that PU0 and PU1 still share the VDD contact.
# The S and SB contacts of the p row then sit 2 * PU_SHIFT outside the n row's.
PU_SHIFT = (PU[2] - PD[2]) / 2
X_PU0 = X_PD0 - PU_SHIFT
X_PU1 = X_PD1 + PU_SHIFT

# Rails and tracks (bottom, top)
VSS_RAIL = (0.0, 0.30)
WWL_TRACK = (0.44, 0.67)
RWL_TRACK = (1.475, 1.705)
VDD_RAIL = (2.67, 2.97)

# Supply contacts stay 0.095 inside the outline, so that mirrored neighbours keep the mcon spacing
Y_VSS_MCON = 0.185
Y_VDD_MCON = 2.79
