import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from agrvernier import vectors

ICARUS = Path("/usr/local/bin")
RTL = ROOT / "rtl" / "vernier_encoder.sv"
BENCH = ROOT / "tests" / "bench" / "vernier_encoder_tb.sv"
RESET_BENCH = ROOT / "tests" / "bench" / "vernier_encoder_reset_tb.sv"


class BenchError(RuntimeError):
    pass


# OUTPUT
def count(text, name):
    """The one "name = N" line of a simulation's output."""
    found = re.findall(rf"^{name} = (\S*)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


# ICARUS
def check_version():
    result = subprocess.run([ICARUS / "iverilog", "-V"], capture_output=True, text=True)
    first = (result.stdout + result.stderr).splitlines()[:1]
    if not first or "version 13." not in first[0]:
        raise BenchError(f"{ICARUS / 'iverilog'} is not Icarus Verilog 13: {first}")


def simulate(bench, folder, *arguments):
    compiled = folder / (bench.stem + ".vvp")
    compile_run = subprocess.run([ICARUS / "iverilog", "-g2012", "-o", compiled, bench, RTL],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed on {bench.name}:\n{compile_run.stdout}{compile_run.stderr}")
    run = subprocess.run([ICARUS / "vvp", "-n", compiled, *arguments], capture_output=True, text=True)
    (folder / (bench.stem + ".log")).write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed on {bench.name}:\n{run.stdout}{run.stderr}")
    return run.stdout


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set; run this bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    check_version()

    # ENCODER BENCH
    stream = vectors.stream()
    path = folder / "vectors.txt"
    vectors.write(path, stream)
    output = simulate(BENCH, folder, f"+vectors={path}")
    checked = count(output, "checked")
    if checked != len(stream):
        raise BenchError(f"the bench checked {checked} of {len(stream)} vectors")
    for index, line in re.findall(r"^wrong (\d+): (.*)$", output, flags=re.MULTILINE):
        print(f"{stream[int(index)].kind}: {line}", file=sys.stderr)
    print(f"vectors = {checked}")
    print(f"failures = {count(output, 'wrong')}")

    # RESET TEST
    output = simulate(RESET_BENCH, folder)
    for line in re.findall(r"^unknown .*$", output, flags=re.MULTILINE):
        print(line, file=sys.stderr)
    print(f"reset_checks = {count(output, 'checks')}")
    print(f"unknowns = {count(output, 'unknowns')}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, vectors.VectorError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
