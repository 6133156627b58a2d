"""Command bench of the calibration logic: the self-checking bench and the reset test in Icarus."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

BENCHES = ["cal_sar_tb", "cal_sar_reset_tb"]
FIGURE = re.compile(r"^(checks|failures) = (\d+)$")


class BenchError(Exception):
    pass


def parse(text, name):
    counts = {"checks": [], "failures": []}
    failed = []
    for line in text.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            counts[found[1]].append(int(found[2]))
        elif line.startswith("FAIL"):
            failed.append(line)

    for key, values in counts.items():
        if len(values) != 1:
            raise BenchError(f"{name}: {len(values)} lines of {key}, expected one")
    checks = counts["checks"][0]
    failures = counts["failures"][0]
    if checks == 0:
        raise BenchError(f"{name}: no check ran")
    if failures != len(failed):
        raise BenchError(f"{name}: {failures} failures counted but {len(failed)} failure lines")
    if failures > checks:
        raise BenchError(f"{name}: {failures} failures in {checks} checks")
    return failures, failed


def run(root, build):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not installed")
    build.mkdir(parents=True, exist_ok=True)

    total = 0
    lines = []
    for name in BENCHES:
        sources = [root / "rtl/cal_sar.sv", root / f"rtl/{name}.sv"]
        for source in sources:
            if not source.is_file():
                raise BenchError(f"{source} is missing")
        image = build / f"{name}.vvp"
        image.unlink(missing_ok=True)

        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                                  capture_output=True, text=True)
        if compiled.returncode != 0 or not image.is_file():
            raise BenchError(f"{name} does not build:\n{compiled.stdout}{compiled.stderr}")

        ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=build)
        (build / f"{name}.log").write_text(ran.stdout + ran.stderr)
        if ran.returncode != 0:
            raise BenchError(f"{name} stopped with code {ran.returncode}:\n{ran.stdout[-2000:]}{ran.stderr}")

        failures, failed = parse(ran.stdout, name)
        total += failures
        lines += [f"{name}: {line}" for line in failed]
    return total, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=Path, default=Path(__file__).resolve().parent.parent)
    parser.add_argument("--build", type=Path)
    options = parser.parse_args(argv)

    # signoff gives each run its own folder
    build = options.build or Path(os.environ.get("SIGNOFF_DIR") or options.root / "build/rtl_bench")

    try:
        total, lines = run(options.root, build)
    except (BenchError, OSError) as error:
        print(f"rtl bench: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
