"""State scaling of resonator 1 from the OTA's measured linear swing."""

from kohma.plan import CORNERS
from kohma.swing import read_cm_offset, read_swing, usable_swing

# the unit counts of the capacitor array scale every state to this swing
REFERENCE_SWING = 1.0

_SWING = read_swing()
OTA_SWING_MEASURED = {corner: _SWING[corner]["swing_v"] for corner in CORNERS}
OTA_SWING_MISMATCH = {corner: (_SWING[corner]["mean_v"], _SWING[corner]["sigma_v"]) for corner in CORNERS}
CM_OFFSET_CORNER, OTA_CM_OFFSET_SIGMA_V = read_cm_offset()
SWING_CORNER, OTA_SWING = usable_swing(OTA_SWING_MEASURED, OTA_CM_OFFSET_SIGMA_V)
RESONATOR1_SCALE = OTA_SWING / REFERENCE_SWING
