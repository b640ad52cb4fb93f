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


# Word and bit counts of a core or an array
COUNTS = range(8, 17)

# Word and bit counts of the cores and the arrays that are built and signed off
CORES = ((9, 15),)
ARRAYS = ((8, 8), (9, 15), (16, 16))


class SizeError(ValueError):
    pass


def count(value, what):
    """Return a word or bit count as an int, or stop with the allowed range."""
    allowed = f"{what} must be an integer from {COUNTS.start} to {COUNTS.stop - 1}"
    if isinstance(value, bool):
        raise SizeError(f"{allowed}, not {value!r}")
    if isinstance(value, str):
        text = value.strip()
        if not (text.isascii() and text.isdigit()):
            raise SizeError(f"{allowed}, not {value!r}")
        value = int(text)
    if not isinstance(value, int):
        raise SizeError(f"{allowed}, not {value!r}")
    if value not in COUNTS:
        raise SizeError(f"{allowed}, not {value}")
    return value


def core_name(words, bits):
    return f"onarow_core8t_{words}x{bits}"


def array_name(words, bits):
    return f"onarow_array8t_{words}x{bits}"


def origin(index, pitch):
    """Offset and mirroring of row or column index; odd ones are mirrored about their far edge."""
    return (index + index % 2) * pitch, bool(index % 2)


def row_span(word, span):
    """A (bottom, top) span of the bitcell, moved to word's row."""
    base, mirrored = origin(word, HEIGHT)
    if mirrored:
        return base - span[1], base - span[0]
    return base + span[0], base + span[1]


def bit_x(bit, x):
    base, mirrored = origin(bit, WIDTH)
    return base - x if mirrored else base + x


def merge(spans):
    """Join spans that touch, such as the rails of two mirrored rows."""
    joined = []
    for low, high in spans:
        if joined and low <= joined[-1][1] + 1e-9:
            joined[-1] = (joined[-1][0], max(joined[-1][1], high))
        else:
            joined.append((low, high))
    return joined
