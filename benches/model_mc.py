import os
import resource
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from agrvernier import blocks, ngspice, sigmas
from agrvernier.channel import Corner
from agrvernier.mismatch import mismatch_header, nominal_header
from agrvernier.model import ARRAYS, MODEL_SEED, Sigmas, draws, endpoint_inl, inl_3sigma, thresholds


def main():
    corner = Corner.from_signoff()
    if not corner.seed:
        raise ngspice.SimulationError("model_mc measures a mismatch sample: run it with a sample seed")
    seed = int(corner.seed)
    workdir = Path(os.environ["SIGNOFF_DIR"])
    nominal = replace(corner, header=nominal_header(corner.header))

    # TRIM ON THE BLOCKS
    code, launch = blocks.trimmed_launch(nominal, workdir)
    print(f"trim_code = {code}")
    print(f"rail_v = {launch.rail_v:.4f}")
    print(f"bias_v = {launch.well_v:.4f}")

    # NOMINAL PARAMETERS
    parameters, _ = blocks.parameters(nominal.header, nominal.netlist, nominal.vdd, launch.rail_v, launch.well_v,
                                      launch.lead_droop_v, launch.droop_v_per_ps, workdir / "blocks")
    bow = endpoint_inl(thresholds(parameters))[0]
    print(f"step_ps = {parameters.step_ps:.3f}")
    print(f"nominal_inl_lsb = {max(abs(bow)):.4f}")

    # SIGMA OF EACH BLOCK FROM THIS SAMPLE
    measured = sigmas.block_sigmas(mismatch_header(corner.header, seed), corner.netlist, launch.rail_v,
                                   launch.rail_v - launch.well_v, seed, workdir / "sigmas")
    spread = Sigmas(measured.pair_ps, measured.tap_ps, measured.arbiter_ps, measured.offset_ps)
    for name in ("pair", "tap", "arbiter", "offset"):
        print(f"{name}_sigma_ps = {getattr(measured, name + '_ps'):.3f}")
        print(f"{name}_instances = {getattr(measured, name + '_count')}")

    # MODEL SET
    rows = thresholds(parameters, draws(spread, ARRAYS, MODEL_SEED))
    figure, cell = inl_3sigma(rows)
    print(f"arrays = {ARRAYS}")
    print(f"inl_cell = {cell}")
    print(f"inl_lsb = {figure:.4f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    main()
