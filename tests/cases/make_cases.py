"""Loop parameter sets for the tests"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.params import LoopParams, save  # noqa: E402

NOTE = ("Test input written for the logic bench and the model tests by tests/cases/make_cases.py. "
        "It is not a fit of any corner.")
WINDOW = (0.30, 0.85)
VCTRL = np.round(np.arange(0.0, 1.2001, 0.05), 4)
VOUT = np.round(np.arange(0.0, 1.2001, 0.05), 4)

# Stage delays of div16, div32 and div64 from the typical chain
RIPPLE_S = [139e-12, 149e-12, 119e-12]

# Tank edge to fb edge as in the typical chain. It also covers the div16 and
# div32 ripple when the logic bench draws up to 250 ps a stage.
DIVIDER_DELAY_S = 650e-12


def band_table(mean_gain, curvature, base_hz=5.67e9, step_hz=66e6):
    """Frequencies whose gain falls exponentially with vctrl.

    curvature is the gain at the bottom of the window over the gain at its top,
    and mean_gain the gain averaged over the window.
    """
    width = WINDOW[1] - WINDOW[0]
    rate = np.log(curvature) / width
    bottom = mean_gain * rate * width / (1 - np.exp(-rate * width))
    tuning = bottom * (1 - np.exp(-rate * (VCTRL - WINDOW[0]))) / rate
    return [np.round(base_hz + step_hz * band + tuning).tolist() for band in range(16)]


def pump_tables(vdd=1.2, mismatch=0.02, knee=0.08):
    """Up and down currents of 10 uA x (4 + code), rolling off near the rails."""
    up, dn = [], []
    for code in range(16):
        current = 10e-6 * (4 + code)
        up.append(np.round(current * (1 + mismatch / 2) * np.tanh((vdd - VOUT) / knee), 12).tolist())
        dn.append(np.round(current * (1 - mismatch / 2) * np.tanh(VOUT / knee), 12).tolist())
    return up, dn


def case(mean_gain, curvature, label):
    up, dn = pump_tables()
    return LoopParams(
        corner="test", vdd=1.2, fref_hz=192.1875e6, n_div=32,
        band_vctrl=VCTRL.tolist(), band_freq_hz=band_table(mean_gain, curvature),
        pump_vout=VOUT.tolist(), pump_up_a=up, pump_dn_a=dn,
        pump_leak_a=[100e-9] * len(VOUT),
        pfd_reset_s=300e-12, divider_delay_s=DIVIDER_DELAY_S, ripple_delay_s=RIPPLE_S,
        r1_ohm=15e3, c1_f=35e-12, c2_f=1.2e-12, r3_ohm=80e3, c3_f=0.12e-12,
        varactor_c_f=0.06e-12,
        force_v={"low": 0.30, "mid": 0.60, "high": 0.85}, force_ohm=40.0,
        force_leak_a=0.0, startup_s=0.5e-6,
        note=f"{NOTE} {label}")


CASES = {
    "nominal": (300e6, 1.6, "Gain 300 MHz/V averaged over 0.30 to 0.85 V, 1.6 times higher at 0.30 V than at 0.85 V."),
    "low_gain": (240e6, 1.6, "Lowest gain, 240 MHz/V averaged over 0.30 to 0.85 V."),
    "high_gain": (480e6, 1.6, "Highest gain, 480 MHz/V averaged over 0.30 to 0.85 V."),
    "curved": (300e6, 3.0, "Strongly curved, gain 3 times higher at 0.30 V than at 0.85 V."),
}

if __name__ == "__main__":
    folder = Path(__file__).resolve().parent
    for name, (gain, curvature, label) in CASES.items():
        path = save(case(gain, curvature, label), folder / f"{name}.json")
        print(f"wrote {path}")
