import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from agrvernier.channel import (CYCLE_NS, DIRECT, FULL_SCALE_PS, LAUNCH_TAIL_NS, START_NS, TOP, Channel,
                                Corner, thresholds_from_launches)
from agrvernier.measure import code_centres
from agrvernier.supply import (PERIOD_NS, highest_code, largest_shift, phase_starts, spread_mv, square_wave,
                               step_levels)

PHASES = 16
FULL_SCALE_CODE = 15
FBB_LIMIT_V = 0.35


def lsb_and_interval(channel, code):
    """LSB = T16/16 from two launches, and the centre of code 15."""
    low = channel.launch(code, 0.0)
    high = channel.launch(code, FULL_SCALE_PS)
    full_scale = thresholds_from_launches(low, high)[-1]
    return full_scale / 16, code_centres(full_scale)[FULL_SCALE_CODE]


def phase_scan(channel, code, interval, wave_at):
    """Cell 16's arrival difference on a quiet supply and at each phase of the stepping supply.

    The quiet launch starts at the first phase's time, so that it differs from the stepped ones in the
    supply alone.
    """
    starts = phase_starts(PHASES, PERIOD_NS)
    quiet = channel.launch(code, interval, start_ns=starts[0])
    stepped = [channel.launch(code, interval, supply=wave_at(start), start_ns=start) for start in starts]
    return quiet, stepped, starts


def main():
    corner = Corner.from_signoff()
    workdir = Path(os.environ["SIGNOFF_DIR"])
    nominal = not corner.seed
    low_v, high_v = step_levels(corner.vdd)

    # Every wave starts midway between its levels, because the well bias takes microseconds to settle.
    # One period after that start the well is within 0.1 mV of its value after 2 us of steps at tt.
    # From the low level it was still 0.6 mV off, and 7.7 mV off on the lines fed from the supply.
    def wave_at(start_ns, delay_ns=0.0):
        return square_wave(low_v, high_v, start_ns + LAUNCH_TAIL_NS + 2.0, PERIOD_NS, delay_ns=delay_ns,
                           from_middle=True)

    print(f"supply_low_v = {low_v:.3f}")
    print(f"supply_high_v = {high_v:.3f}")

    # REGULATED LINES
    channel = Channel(corner, workdir / "regulated", top=TOP)
    code, _ = channel.trim()
    lsb, interval = lsb_and_interval(channel, code)
    quiet, stepped, starts = phase_scan(channel, code, interval, wave_at)
    error, worst = largest_shift(quiet.difference_ps[-1], [launch.difference_ps[-1] for launch in stepped],
                                 lsb)
    print(f"trim_code = {code}")
    print(f"lsb_ps = {lsb:.4f}")
    print(f"quiet_difference_ps = {quiet.difference_ps[-1]:.3f}")
    print(f"worst_phase_ns = {starts[worst] - starts[0]:.3f}")
    print(f"error_lsb = {error:.4f}")
    # Launch.rail_v is the rail at each start edge, so the move is sampled at the 16 phases.
    print(f"rail_move_mv = {spread_mv([quiet.rail_v] + [launch.rail_v for launch in stepped]):.3f}")

    # SHORTEST TIMING ON THE STEPPING SUPPLY
    # The wave is delayed so that the measured conversion starts at the phase that moved cell 16 most.
    if nominal:
        start = START_NS + CYCLE_NS
        delay = (start - (starts[worst] - starts[0])) % PERIOD_NS
        supply = wave_at(start + PERIOD_NS, delay)
        result = channel.convert(code, interval, shortest_timing=True, supply=supply, label="shortest")
        print(f"shortest_code = {result.code}")

    # LINES ON THE SUPPLY
    # The well bias follows the supply here, so the code is lowered until the bias at the top of the
    # step stays within its limit.
    direct = Channel(corner, workdir / "direct", top=DIRECT)
    direct_code, fbb = highest_code(code, lambda trial: direct.launch(trial, 0.0, supply=f"{high_v}").well_v,
                                    FBB_LIMIT_V)
    direct_lsb, direct_interval = lsb_and_interval(direct, direct_code)
    direct_quiet, direct_stepped, _ = phase_scan(direct, direct_code, direct_interval, wave_at)
    direct_error, direct_worst = largest_shift(direct_quiet.difference_ps[-1],
                                               [launch.difference_ps[-1] for launch in direct_stepped],
                                               direct_lsb)
    fbb = max([fbb] + [launch.well_v for launch in direct_stepped])
    print(f"direct_code = {direct_code}")
    print(f"direct_fbb_mv = {1e3 * fbb:.2f}")
    print(f"direct_lsb_ps = {direct_lsb:.4f}")
    print(f"direct_worst_phase_ns = {starts[direct_worst] - starts[0]:.3f}")
    print(f"direct_error_lsb = {direct_error:.4f}")

    print(f"runs = {channel.runs + direct.runs}")
    print(f"direct_cpu_s = {direct.cpu:.1f}")
    print(f"cpu_s = {channel.cpu + direct.cpu:.1f}")


if __name__ == "__main__":
    main()
