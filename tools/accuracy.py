#!/usr/bin/env python3
"""Each deck of a `signoff sim` run, rerun as it is (reltol 1e-3) and without its `option reltol=1e-3`
lines (the configuration's 1e-4), with every figure and the CPU time of both side by side.

    python3 tools/accuracy.py build/signoff/accuracy.channel/spec/channel ...

Each argument is a bench's folder of runs (one folder a corner or sample, each with run.sp). The
reruns go to build/accuracy/BENCH/RUN/TOLERANCE, one ngspice each, side by side; a bench with a
post script in the configuration gets it run on the rerun too. Sample runs (mismatch) also give
the sigma of each figure over the samples, as the specification's row takes it."""

import argparse
import concurrent.futures
import os
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from wicapring.bench import FIGURE  # noqa: E402

LOOSE = re.compile(r"^\s*option\s+reltol\s*=\s*1e-3\s*$", re.I)


def figures(*logs):
    found = {}
    for log in logs:
        if log.is_file():
            for line in log.read_text(errors="replace").split("\n"):
                match = FIGURE.match(line)
                if match:
                    found[match[1].lower()] = float(match[2])
    return found


def posts(config):
    data = tomllib.loads((ROOT / config).read_text())
    return {bench["name"]: bench.get("post") for bench in data.get("bench", [])}


def rerun(source, target, post, tight):
    """The run's deck, as it is or without its loose-tolerance lines, in a folder of its own; its
    figures and ngspice's CPU seconds."""
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    if (source / "cells.spice").is_file():
        shutil.copy(source / "cells.spice", target / "cells.spice")
    # the kit's init loads the PSP and resistor models, as signoff's own runs have them
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", target / ".spiceinit")
    deck = (source / "run.sp").read_text().split("\n")
    kept = [line for line in deck if not (tight and LOOSE.match(line))]
    if not any(LOOSE.match(line) for line in deck):
        raise SystemExit(f"accuracy: {source / 'run.sp'} has no 'option reltol=1e-3' line")
    (target / "run.sp").write_text("\n".join(kept))
    with open(target / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=target, stdout=log, stderr=subprocess.STDOUT,
                                   env=dict(os.environ, PDK="ihp-sg13g2"))
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = (target / "run.log").read_text(errors="replace")
    if process.returncode != 0 or re.search(r"(?i)\berror\b|timestep too small", text):
        raise SystemExit(f"accuracy: {target / 'run.sp'} failed, see {target / 'run.log'}")
    if post:
        env = dict(os.environ, SIGNOFF_DIR=str(target))
        done = subprocess.run(post.split(), cwd=ROOT, env=env, capture_output=True, text=True)
        (target / "post.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise SystemExit(f"accuracy: post of {target} failed, see {target / 'post.log'}")
    return figures(target / "run.log", target / "post.log"), usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("benches", nargs="+", type=Path)
    parser.add_argument("--config", default="signoff/wicapring.toml")
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--out", type=Path, default=ROOT / "build/accuracy")
    args = parser.parse_args()
    post = posts(args.config)

    jobs = []
    for folder in args.benches:
        runs = sorted(path.parent for path in folder.glob("*/run.sp"))
        if not runs:
            raise SystemExit(f"accuracy: no runs under {folder}")
        for run in runs:
            jobs.append((folder.name, run))
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.workers) as pool:
        futures = [[pool.submit(rerun, run, args.out / bench / run.name / name, post.get(bench), tight)
                     for name, tight in (("reltol_1e-3", False), ("reltol_1e-4", True))] for bench, run in jobs]
        results = [[future.result() for future in pair] for pair in futures]

    print("Bench, run, figure: at reltol 1e-3 (the deck) and 1e-4 (the configuration), the change in % of the 1e-4 value.")
    samples = {}
    cpu = [0.0, 0.0]
    for (bench, run), ((loose, loose_seconds), (tight, seconds)) in zip(jobs, results):
        names = [name for name in loose if name in tight]
        if not names:
            raise SystemExit(f"accuracy: the two runs of {run} share no figure")
        cpu[0] += loose_seconds
        cpu[1] += seconds
        print(f"\n{bench} {run.name}: {loose_seconds:.0f} CPU seconds at 1e-3, {seconds:.0f} at 1e-4")
        for name in names:
            change = (loose[name] - tight[name]) / abs(tight[name]) * 100 if tight[name] else float("nan")
            print(f"  {name:24s} {loose[name]:>12.6g} {tight[name]:>12.6g} {change:>+9.3f} %")
            if "_sample_" in run.name:
                samples.setdefault((bench, name), ([], []))
                samples[bench, name][0].append(loose[name])
                samples[bench, name][1].append(tight[name])
    for (bench, name), (loose, tight) in samples.items():
        print(f"\n{bench} {name}: sigma over {len(loose)} samples {statistics.stdev(loose):.5g} at 1e-3, "
              f"{statistics.stdev(tight):.5g} at 1e-4")
    print(f"\nAll runs: {cpu[0] / 60:.1f} CPU minutes at 1e-3, {cpu[1] / 60:.1f} at 1e-4")


if __name__ == "__main__":
    main()
