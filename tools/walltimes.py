"""Print each bench's wall time from the file times of the last sign-off run.

Usage: python3 tools/walltimes.py build/signoff/NAME/report.json
Exits non-zero when the report or the run folders are missing.
"""
import sys
from pathlib import Path


def run_seconds(folder):
    files = [p for p in folder.rglob("*") if p.is_file()]
    if not files:
        raise ValueError(f"empty run folder {folder}")
    times = [p.stat().st_mtime for p in files]
    return max(times) - min(times)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-2], file=sys.stderr)
        return 2
    report = Path(argv[1])
    if not report.is_file():
        print(f"walltimes: no report {report}: run signoff first", file=sys.stderr)
        return 1
    spec = report.parent / "spec"
    benches = sorted(p for p in spec.iterdir() if p.is_dir()) if spec.is_dir() else []
    if not benches:
        print(f"walltimes: no bench run folders under {spec}", file=sys.stderr)
        return 1
    print(f"== wall time of each bench run ({report.parent.name}), seconds from file times")
    for bench in benches:
        runs = sorted(p for p in bench.iterdir() if p.is_dir())
        if not runs:
            print(f"walltimes: bench {bench.name} has no run folder", file=sys.stderr)
            return 1
        secs = [run_seconds(r) for r in runs]
        worst = max(zip(secs, [r.name for r in runs]))
        print(f"{bench.name:12s} runs {len(runs):3d}  total {sum(secs):7.1f} s  "
              f"longest {worst[0]:6.1f} s ({worst[1]})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
