import os
import resource
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from agrvernier import blocks, noise
from agrvernier.channel import FULL_SCALE_PS, Channel, Corner, thresholds_from_launches
from agrvernier.measure import TARGET_STEP_PS, code_centres
from agrvernier.model import CELLS, codes, jitter_ps, thresholds


def main():
    corner = Corner.from_signoff()
    workdir = Path(os.environ["SIGNOFF_DIR"])
    channel = Channel(corner, workdir / "channel")

    # TRANSISTOR THRESHOLDS
    code, steps = channel.trim()
    low = channel.launch(code, 0.0)
    high = channel.launch(code, FULL_SCALE_PS)
    measured = thresholds_from_launches(low, high)
    centres = code_centres(measured[-1])
    print(f"trim_code = {code}")

    # MODEL
    folder = workdir / "blocks"
    parameters, steps_by_side = blocks.parameters(corner.header, corner.netlist, corner.vdd, low.rail_v, low.well_v,
                                                  high.lead_droop_v, high.droop_v_per_ps, folder, neighbours=True)
    jitter = noise.stage_jitter(corner.header, corner.netlist, low.rail_v, low.rail_v - low.well_v,
                                folder / "noise")
    parameters = replace(parameters, fast_jitter_ps=jitter.fast.jitter_ps, slow_jitter_ps=jitter.slow.jitter_ps)
    modelled = thresholds(parameters)[0]
    lsb = modelled[-1] / CELLS
    print(f"rail_v = {low.rail_v:.4f}")
    print(f"bias_v = {low.well_v:.4f}")
    print(f"fast_stage_ps = {parameters.fast_stage_ps:.3f}")
    print(f"slow_stage_ps = {parameters.slow_stage_ps:.3f}")
    print(f"offset_ps = {parameters.offset_ps:.3f}")
    print(f"tap_ps = {parameters.tap_ps:.3f}")
    print(f"arbiter_ps = {parameters.arbiter_ps:.3f}")
    print(f"fast_slope_ps_per_v = {parameters.fast_slope_ps_per_v:.1f}")
    print(f"slow_slope_ps_per_v = {parameters.slow_slope_ps_per_v:.1f}")
    print(f"lead_droop_mv = {1e3 * parameters.lead_droop_v:.3f}")
    print(f"droop_mv_per_ns = {1e6 * parameters.droop_v_per_ps:.3f}")
    print(f"fast_jitter_ps = {parameters.fast_jitter_ps:.4f}")
    print(f"slow_jitter_ps = {parameters.slow_jitter_ps:.4f}")
    print(f"step_ps = {parameters.step_ps:.3f}")
    print(f"step_below_ps = {steps_by_side[-1]:.3f}")
    print(f"step_above_ps = {steps_by_side[1]:.3f}")
    steps_by_code = {code + side: step for side, step in steps_by_side.items()}
    print(f"model_trim_code = {min(steps_by_code, key=lambda c: abs(steps_by_code[c] - TARGET_STEP_PS))}")
    for k in range(CELLS):
        print(f"model_t{k + 1}_ps = {modelled[k]:.3f}")
        print(f"launch_t{k + 1}_ps = {measured[k]:.3f}")
    print(f"threshold_error_ps = {np.max(np.abs(modelled - measured)):.3f}")

    # CODES AT THE CODE CENTRES
    expected = codes(modelled, centres)[0]
    found = np.array([channel.convert(code, interval, label=f"centre{k}").code for k, interval in enumerate(centres)])
    for k, (model_code, transistor_code) in enumerate(zip(expected, found)):
        print(f"code_at_{k} = {transistor_code}")
        print(f"model_code_at_{k} = {model_code}")
    print(f"agreement_lsb = {np.max(np.abs(expected - found))}")

    # NOISE ESTIMATE
    print(f"jitter_ps = {jitter_ps(parameters):.4f}")
    print(f"jitter_lsb = {jitter_ps(parameters) / lsb:.4f}")
    print(f"channel_runs = {channel.runs}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    main()
