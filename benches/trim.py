import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from agrvernier.channel import FULL_SCALE_PS, Channel, Corner, thresholds_from_launches


def main():
    corner = Corner.from_signoff()
    channel = Channel(corner, os.environ["SIGNOFF_DIR"])

    # TRIM
    code, steps = channel.trim()

    # FULL SCALE AT THE TRIMMED CODE
    low = channel.launch(code, 0.0)
    high = channel.launch(code, FULL_SCALE_PS)
    full_scale = thresholds_from_launches(low, high)[-1]

    print(f"code = {code}")
    print(f"step_ps = {full_scale / 16:.4f}")
    for probed, step in steps.items():
        print(f"probe_step_code{probed}_ps = {step:.4f}")
    print(f"t16_ps = {full_scale:.3f}")
    print(f"well_bias_mv = {1e3 * low.well_v:.2f}")
    print(f"runs = {channel.runs}")
    print(f"cpu_s = {channel.cpu:.1f}")


if __name__ == "__main__":
    main()
