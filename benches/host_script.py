# ------------------------------------------------------------------------------
# host_script.py: register addresses and host script lines
# ------------------------------------------------------------------------------
import math

import measure

FRACTION_BITS = 20

# registers
CMD, N_INT, N_FRAC_LO, N_FRAC_HI, OVERRIDE = 0x00, 0x01, 0x02, 0x03, 0x05
BAND_SET, FINE_SET, GEAR_SET, NORM_SET, PHASE_SET, ERROR_SET = 0x06, 0x07, 0x08, 0x09, 0x0A, 0x0B
STATUS, BAND, KDCO, NORM, GEAR, PHASE, ERROR, FINE_FULL = 0x10, 0x11, 0x13, 0x14, 0x16, 0x17, 0x18, 0x19

# commands
START, STANDBY, WAKE, TRACK = 0x01, 0x02, 0x04, 0x10


def ratio_words(ratio):
    """N_INT and the 20-bit fraction of a ratio."""
    whole = int(math.floor(ratio))
    fraction = int(round((ratio - whole) * (1 << FRACTION_BITS)))
    if fraction == 1 << FRACTION_BITS:
        whole, fraction = whole + 1, 0
    if not 8 <= whole <= 31:
        raise measure.MeasurementError(f"ratio {ratio} outside the divider's range")
    return whole, fraction


def ratio_lines(cycle, ratio):
    """Writes of the ratio on three cycles from cycle, the fraction's high word last."""
    whole, fraction = ratio_words(ratio)
    return [f"{cycle} W {N_INT:02X} {whole:04X}",
            f"{cycle + 1} W {N_FRAC_LO:02X} {fraction & 0xFFFF:04X}",
            f"{cycle + 2} W {N_FRAC_HI:02X} {fraction >> 16:04X}"]


def read_lines(cycle, registers):
    return [f"{cycle + index} R {register:02X}" for index, register in enumerate(registers)]
