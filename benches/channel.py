import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from agrvernier.channel import FULL_SCALE_PS, Channel, Corner, cpu_seconds, thresholds_from_launches
from agrvernier.measure import code_centres

# Listed cases: stop pulses narrower than the 200 ps the pins ask for
PULSE_WIDTHS_PS = (60, 150)
PULSE_CODE = 8


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=1, help="conversions run side by side, one ngspice thread each")
    jobs = parser.parse_args().jobs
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

    # CONVERSIONS
    # The launches above settled the channel at this code, so the conversions share nothing but
    # that answer and can run side by side.
    centres = code_centres(full_scale)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        running = [(expected, pool.submit(channel.convert, code, interval, encoder=True, label=f"centre{expected}"))
                   for expected, interval in enumerate(centres)]
        if nominal:
            shortest = pool.submit(channel.convert, code, centres[15], encoder=True, shortest_timing=True,
                                   label="shortest")
            pulses = [(width, pool.submit(channel.convert, code, centres[PULSE_CODE], stop_width_ps=width,
                                          label=f"pulse{width}"))
                      for width in PULSE_WIDTHS_PS]
        conversions = [(expected, result.result()) for expected, result in running]

    # CODE CENTRES THROUGH THE ENCODER
    for expected, result in conversions:
        print(f"code_at_{expected} = {result.code}")

    # SHORTEST TIMING
    if nominal:
        result = shortest.result()
        conversions.append((15, result))
        print(f"shortest_code = {result.code}")
        print(f"shortest_rail_v = {result.rail_start_v:.4f}")

    wrong = sum(1 for expected, result in conversions if result.code != expected or not result.valid)
    error = max(abs(result.code - expected) for expected, result in conversions)
    print(f"wrong_codes = {wrong}")
    print(f"code_error_lsb = {error}")
    print(f"droop_mv = {max(result.droop_mv for _, result in conversions):.2f}")

    # NARROW STOP PULSES
    if nominal:
        for width, result in pulses:
            print(f"pulse{width}_code = {result.result().ones}")

    print(f"runs = {channel.runs}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
