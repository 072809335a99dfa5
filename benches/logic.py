import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "sar_cal.sv"]
TIMEOUT = 120

# figure, testbench, summary line with the figure first and the number of checks second
BENCHES = [
    ("bench_failures", "sar_cal_tb", r"sar_cal_tb: (\d+) failures in (\d+) checks"),
    ("reset_unknowns", "sar_cal_reset_tb", r"sar_cal_reset_tb: (\d+) unknown output bits in (\d+) samples"),
]


class BenchError(Exception):
    pass


def parse(text, pattern):
    found = re.findall(rf"^{pattern}\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{len(found)} summary lines, expected one")
    figure, checks = (int(value) for value in found[0])
    if checks == 0:
        raise BenchError("the summary counts no checks")
    return figure


def run(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(command[0]).name} timed out after {TIMEOUT} s")
    except OSError as error:
        raise BenchError(f"{Path(command[0]).name} did not start ({error})")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}\n{tail}")
    return result.stdout


def simulate(name, pattern, folder, table):
    bench = ROOT / "benches" / f"{name}.sv"
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", str(image), str(bench)] + [str(path) for path in RTL],
        folder, folder / f"{name}_compile.log")
    output = run(["vvp", "-n", str(image), f"+table={table}"], folder, folder / f"{name}.log")
    return parse(output, pattern)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus benches of the calibration logic")
    parser.add_argument("--table", type=Path, default=ROOT / "benches" / "amplitude_table.mem",
                        help="amplitude table, hex mV at index 2*code + half")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    table = args.table.resolve()

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"logic: {tool} not found", file=sys.stderr)
            return 1

    failed = False
    for figure, name, pattern in BENCHES:
        try:
            value = simulate(name, pattern, folder, table)
        except BenchError as error:
            print(f"logic: {name}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{figure} = {value}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
