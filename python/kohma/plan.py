"""Frequency plan, references and corners of the bandpass modulator."""

FS_HZ = 10e6
CENTRE_HZ = 2.5e6
BAND_HZ = 50e3
OSR = FS_HZ / (2 * BAND_HZ)

# references and swing, differential volts
VCM = 1.65
VREFP = 2.15
VREFN = 1.15
FULL_SCALE = VREFP - VREFN

SETTLING_WINDOW_S = 45e-9
SETTLING_ERROR = 1e-3
# The transfer ends on the early phase, and its switches act well above the 10 %
# points of the phase widths: an nmos between VCM-level nodes turns off at about
# 79 % of DVDD (design review V5). The integrator_settling bench gives the
# transfer 43 ns above that level, and the clock generator must too.
SWITCH_LEVEL = 0.79
TRANSFER_WINDOW_S = 43e-9
BOLTZMANN = 1.380649e-23

CORNERS = {
    "tt": {"temp_c": 27.0, "carea": 1.0},
    "ss_hot": {"temp_c": 85.0, "carea": 1.1},
    "ff_cold": {"temp_c": -40.0, "carea": 0.9},
}

INTEGRATORS = ("A1", "B1", "A2", "B2")


class DesignError(ValueError):
    pass


def check_corner(corner):
    if corner not in CORNERS:
        raise DesignError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
    return CORNERS[corner]
