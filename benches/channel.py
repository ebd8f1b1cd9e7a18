import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from agrvernier.channel import FULL_SCALE_PS, Channel, Corner, thresholds_from_launches
from agrvernier.measure import code_centres

# Listed cases: stop pulses narrower than the 200 ps the pins ask for
PULSE_WIDTHS_PS = (60, 150)
PULSE_CODE = 8


def main():
    corner = Corner.from_signoff()
    channel = Channel(corner, os.environ["SIGNOFF_DIR"])
    nominal = not corner.seed

    # TRIM
    code, steps = channel.trim()
    low = channel.launch(code, 0.0)
    high = channel.launch(code, FULL_SCALE_PS)
    thresholds = thresholds_from_launches(low, high)
    full_scale = thresholds[-1]
    print(f"trim_code = {code}")
    print(f"step_ps = {steps[code]:.4f}")
    print(f"t1_ps = {thresholds[0]:.3f}")
    print(f"t16_ps = {full_scale:.3f}")

    # CODE CENTRES THROUGH THE ENCODER
    conversions = []
    for expected, interval in enumerate(code_centres(full_scale)):
        result = channel.convert(code, interval, encoder=True, label=f"centre{expected}")
        conversions.append((expected, result))
        print(f"code_at_{expected} = {result.code}")

    # SHORTEST TIMING
    if nominal:
        expected = 15
        result = channel.convert(code, code_centres(full_scale)[expected], encoder=True,
                                 shortest_timing=True, label="shortest")
        conversions.append((expected, result))
        print(f"shortest_code = {result.code}")
        print(f"shortest_rail_v = {result.rail_start_v:.4f}")

    wrong = sum(1 for expected, result in conversions if result.code != expected or not result.valid)
    error = max(abs(result.code - expected) for expected, result in conversions)
    print(f"wrong_codes = {wrong}")
    print(f"code_error_lsb = {error}")
    print(f"droop_mv = {max(result.droop_mv for _, result in conversions):.2f}")

    # NARROW STOP PULSES
    if nominal:
        interval = code_centres(full_scale)[PULSE_CODE]
        for width in PULSE_WIDTHS_PS:
            result = channel.convert(code, interval, stop_width_ps=width, label=f"pulse{width}")
            print(f"pulse{width}_code = {result.ones}")

    print(f"runs = {channel.runs}")
    print(f"cpu_s = {channel.cpu:.1f}")


if __name__ == "__main__":
    main()
