"""Hand equations of the kit's MOS mismatch, for the limits of the pairs' and mirrors' rows.

Under mismatch the PDK's combined models move only the threshold of each nfet_01v8 and
pfet_01v8 instance (delvto), with a sigma of A over the square root of its gate area:
A is sw_mm_vth0_sky130_fd_pr__nfet_01v8 times a small-device factor for the nfet, and
sw_mm_vth0_sky130_fd_pr__pfet_01v8 for the pfet. Every finger is an instance, so a
device of n fingers averages n shifts. A pair's offset is the difference of its two
sides' thresholds; a mirror's current ratio moves by gm/Id times the difference of the
reference's and the output's thresholds.
"""

import math

# V um, from models_global.spice of the combined models
VTH_MISMATCH = {"nfet": 3.356e-3, "pfet": 5.856e-3}
PARAMETERS = {"nfet": "sw_mm_vth0_sky130_fd_pr__nfet_01v8", "pfet": "sw_mm_vth0_sky130_fd_pr__pfet_01v8"}

# Limits allow 30 % over the hand sigma for the spread of a 40-sample estimate, as the
# resistor rows do, so a doubled mismatch still fails.
MARGIN = 1.3


def _size(kind, w, l, fingers):
    if kind not in VTH_MISMATCH:
        raise ValueError(f"kind must be nfet or pfet, not {kind!r}")
    for name, value in (("w", w), ("l", l)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
            raise ValueError(f"{name} must be a positive length in um, not {value!r}")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers must be a positive whole number, not {fingers!r}")


def finger_sigma(kind, w, l):
    """Threshold sigma of one finger of w by l um, in V."""
    _size(kind, w, l, 1)
    sigma = VTH_MISMATCH[kind] / math.sqrt(w * l)
    if kind == "nfet":
        sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return sigma


def device_sigma(kind, w, l, fingers):
    """Threshold sigma of a device of `fingers` fingers, in V."""
    _size(kind, w, l, fingers)
    return finger_sigma(kind, w, l) / math.sqrt(fingers)


def offset_sigma_mv(kind, w, l, fingers):
    """Input offset sigma of a pair of `fingers` fingers a side, in mV."""
    return math.sqrt(2) * device_sigma(kind, w, l, fingers) * 1e3


def ratio_sigma_pct(kind, w, l, reference, output, gm_over_id):
    """Sigma of a mirror output's current ratio, in percent of the ratio, for `reference`
    and `output` fingers and the devices' gm/Id in 1/V."""
    if isinstance(gm_over_id, bool) or not isinstance(gm_over_id, (int, float)) or not 0 < gm_over_id < 45:
        raise ValueError(f"gm_over_id must be from 0 to 45 per volt (the weak-inversion bound), not {gm_over_id!r}")
    spread = math.hypot(device_sigma(kind, w, l, reference), device_sigma(kind, w, l, output))
    return 100 * gm_over_id * spread

