import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "delay_line.sv"
BENCH = ROOT / "verif" / "delay_line_tb.sv"
RESET_TEST = ROOT / "verif" / "delay_line_reset_tb.sv"

STAGES = 32
CLOCKS = 5000                           # CLOCKS in delay_line_tb.sv
RESET_CHECKS = 1 + 2 * 3 + 1 + 2 * 40   # stopped clock, 3 clocks in reset, release, 40 clocks after
COMPILE_S = 600
RUN_S = 120

BENCH_LINE = re.compile(
    r"^delay_line_tb: (\d+) clocks, (\d+) resets, (\d+) outputs compared, (\d+) mismatches$", re.M)
RESET_LINE = re.compile(
    r"^delay_line_reset_tb: (\d+) unknown before reset, (\d+) checks, (\d+) unknown outputs$", re.M)


def summary(pattern, log, name):
    found = pattern.findall(log)
    if len(found) != 1:
        raise ValueError(f"{name}: expected one summary line, found {len(found)}")
    return [int(field) for field in found[0]]


def bench_mismatches(log, clocks=CLOCKS):
    ran, resets, compared, mismatches = summary(BENCH_LINE, log, "delay_line_tb")
    if ran != clocks:
        raise ValueError(f"delay_line_tb: ran {ran} clocks, expected {clocks}")
    if resets < 1:
        raise ValueError("delay_line_tb: no reset was asserted in mid-stream")
    if compared != STAGES * (clocks + resets):
        raise ValueError(f"delay_line_tb: {compared} outputs compared, expected {STAGES * (clocks + resets)}")
    if mismatches > compared:
        raise ValueError(f"delay_line_tb: {mismatches} mismatches in {compared} outputs")
    return mismatches


def reset_unknowns(log, checks=RESET_CHECKS):
    before, ran, unknown = summary(RESET_LINE, log, "delay_line_reset_tb")
    # Outputs that are known before reset would hide a flip-flop without one.
    if before != STAGES:
        raise ValueError(f"delay_line_reset_tb: {before} of {STAGES} outputs unknown before reset, expected all")
    if ran != checks:
        raise ValueError(f"delay_line_reset_tb: ran {ran} checks, expected {checks}")
    if unknown > STAGES * checks:
        raise ValueError(f"delay_line_reset_tb: {unknown} unknown outputs in {checks} checks")
    return unknown


def run(command, folder, log_name, timeout):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    (folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise RuntimeError(f"{command[0]} exited with {result.returncode}:\n{tail}")
    return result.stdout


def self_checking_bench(folder):
    run(["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "--build-jobs", "1",
         "-Wno-fatal", "--top-module", "delay_line_tb", "--Mdir", "verilated", "-o", "delay_line_tb",
         str(RTL), str(BENCH)], folder, "bench_compile.log", COMPILE_S)
    log = run([str(folder / "verilated" / "delay_line_tb")], folder, "bench.log", RUN_S)
    return bench_mismatches(log)


def reset_test(folder):
    run(["iverilog", "-g2012", "-o", "reset_tb.vvp", str(RTL), str(RESET_TEST)],
        folder, "reset_compile.log", COMPILE_S)
    log = run(["vvp", "-n", "reset_tb.vvp"], folder, "reset.log", RUN_S)
    return reset_unknowns(log)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()

    # SIMULATORS
    missing = [tool for tool in ("verilator", "iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        print(f"logic: missing simulator {' '.join(missing)}", file=sys.stderr)
        return 1

    # BENCHES
    figures = {}
    failed = False
    for name, step in (("mismatches", self_checking_bench), ("unknown_outputs", reset_test)):
        try:
            figures[name] = step(folder)
        except (OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
            print(f"logic: {name} not measured: {error}", file=sys.stderr)
            failed = True

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic: {usage.ru_utime + usage.ru_stime:.1f} s of CPU, {time.monotonic() - start:.1f} s of wall time",
          file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
