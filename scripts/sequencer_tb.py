#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLAGS = ["-g2012", "-Wall", "-Wno-timescale"]
BENCH = ["rtl/sequencer.sv", "model/tr_switch_model.sv", "tb/sequencer_tb.sv"]
RESET = ["rtl/sequencer.sv", "tb/sequencer_reset_tb.sv"]

RESET_PASS = re.compile(r"^sequencer_reset_tb: PASS \((\d+) checks, DEAD_CYCLES = \d+\)$", re.M)
RESET_FAIL = re.compile(r"sequencer_reset_tb: FAIL \((\d+) of (\d+) checks failed, (\d+) unknown outputs\)$", re.M)
SHOWN = 10  # failure lines copied to stderr from each log


class BenchError(Exception):
    pass


def figure(text, name, source):
    """The one integer printed as 'name = N' on a line of its own."""
    lines = re.findall(rf"^{name} =(.*)$", text, re.M)
    if len(lines) != 1:
        raise BenchError(f"{source}: {len(lines)} lines of '{name} = ', expected one")
    value = lines[0].strip()
    if not value.isdigit():
        raise BenchError(f"{source}: '{name} = {value}' is not a count")
    return int(value)


def bench_figures(text, source="sequencer_tb"):
    """Failed and total checks of the bench around the model."""
    failures = figure(text, "failures", source)
    checks = figure(text, "checks", source)
    if checks == 0:
        raise BenchError(f"{source}: no checks ran")
    if failures > checks:
        raise BenchError(f"{source}: {failures} failures of {checks} checks")
    return failures, checks


def reset_figures(text, source="sequencer_reset_tb"):
    """Failed checks, total checks and unknown outputs of the reset test."""
    passes = RESET_PASS.findall(text)
    fails = RESET_FAIL.findall(text)
    if len(passes) + len(fails) != 1:
        raise BenchError(f"{source}: {len(passes) + len(fails)} verdict lines, expected one "
                         "(a time-out or a crash prints none)")
    if passes:
        failures, checks, unknowns = 0, int(passes[0]), 0
    else:
        failures, checks, unknowns = (int(value) for value in fails[0])
    if checks == 0:
        raise BenchError(f"{source}: no checks ran")
    if failures > checks:
        raise BenchError(f"{source}: {failures} failures of {checks} checks")
    return failures, checks, unknowns


def combine(bench, reset):
    """Figure lines: failed checks of both benches, their checks, and the reset test's unknowns."""
    return [f"failures = {bench[0] + reset[0]}",
            f"checks = {bench[1] + reset[1]}",
            f"reset_unknowns = {reset[2]}"]


def compile_bench(sources, target, log):
    target.unlink(missing_ok=True)
    result = subprocess.run(["iverilog", *FLAGS, "-o", str(target), *sources],
                            cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise BenchError(f"iverilog failed on {' '.join(sources)}:\n{result.stderr.strip()}")


def simulate(target, log):
    result = subprocess.run(["vvp", "-n", str(target)], cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    failed = [line for line in text.splitlines() if "FAIL" in line]
    for line in failed[:SHOWN]:
        print(line, file=sys.stderr)
    return result.returncode, text


def run(out):
    out.mkdir(parents=True, exist_ok=True)
    compile_bench(BENCH, out / "sequencer_tb.vvp", out / "sequencer_tb.compile.log")
    compile_bench(RESET, out / "sequencer_reset_tb.vvp", out / "sequencer_reset_tb.compile.log")

    status, text = simulate(out / "sequencer_tb.vvp", out / "sequencer_tb.log")
    if status != 0:
        raise BenchError(f"sequencer_tb: vvp exited with {status}, see {out / 'sequencer_tb.log'}")
    bench = bench_figures(text)

    # The reset test stops with $fatal when a check fails, so its exit status
    # must agree with its verdict line.
    status, text = simulate(out / "sequencer_reset_tb.vvp", out / "sequencer_reset_tb.log")
    reset = reset_figures(text)
    if (status == 0) != (reset[0] == 0 and reset[2] == 0):
        raise BenchError(f"sequencer_reset_tb: exit status {status} disagrees with its verdict")
    return bench, reset


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the sequencer benches in Icarus and print their figures.")
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "build/sequencer/tb")),
                        help="folder for the compiled benches and their logs")
    parser.add_argument("--strict", action="store_true", help="exit 1 on any failed check or unknown output")
    args = parser.parse_args(argv)
    try:
        bench, reset = run(args.out.resolve())
    except (BenchError, OSError) as error:
        print(f"sequencer_tb: {error}", file=sys.stderr)
        return 1
    print("\n".join(combine(bench, reset)))
    if args.strict and (bench[0] or reset[0] or reset[2]):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
