#!/usr/bin/env python3
# ----------------------------------------------------------------------
# cmti_search.py  highest ground slew without an upset
# ----------------------------------------------------------------------
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import shlex
import shutil
import subprocess
import sys

ROOT   = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/olexa.toml"
RUNS   = ROOT / "build" / "cmti"

# slew range in kV/us, and the curves as (state, pol)
SLOWEST = 0.01
FASTEST = 500.0
GRID    = [0.01, 0.03, 0.1, 0.3, 1.0, 3.0, 10.0, 30.0, 100.0, 300.0, 500.0]
STEPS   = 4
CURVES  = [(0, -1), (0, 1), (1, -1), (1, 1)]

UPSETS_LINE = re.compile(r"upsets = (\S+)")
MISSED_LINE = re.compile(r"row (\w+), missed\b")


class RunError(Exception):
    """A run that gave no upset count."""


# ======================================================================
# One run
# ======================================================================


def sim_command(corner, temp, vdd, state, pol, slew, folder):
    command = ["signoff", "sim", CONFIG, "cmti", "--corner", corner, "--samples", "0", "-j", "1",
               "--out", os.path.relpath(folder, ROOT)]
    for name, value in (("temp", temp), ("vdd", vdd), ("state", state), ("pol", pol),
                        ("slew_kvus", slew)):
        command += ["--at", f"{name}={value:g}"]
    return command


def read_upsets(folder):
    """Upset count printed by the bench's post-processing in one run folder."""
    logs = sorted(folder.glob("spec/cmti/*/post.log"))
    if len(logs) != 1:
        raise RunError(f"{len(logs)} post.log files under {folder}, expected 1")
    lines = [line.strip() for line in logs[0].read_text(errors="replace").splitlines()]
    values = [match[1] for match in map(UPSETS_LINE.fullmatch, lines) if match]
    if len(values) != 1:
        raise RunError(f"{logs[0]}: {len(values)} upsets lines, expected 1")
    try:
        count = float(values[0])
    except ValueError:
        count = math.nan
    if not (math.isfinite(count) and count >= 0 and count == int(count)):
        raise RunError(f"{logs[0]}: upsets = {values[0]} is not a count")
    return int(count)


class Runner:
    """Runs one point of a curve through signoff sim, each in its own folder."""

    def __init__(self, corner, temp, vdd, runs=RUNS):
        self.corner, self.temp, self.vdd = corner, temp, vdd
        self.folder = runs / f"{corner}_{temp:g}C_{vdd:g}V"

    def __call__(self, state, pol, slew):
        folder = self.folder / f"state{state}_pol{pol:+d}" / f"{slew:g}kvus"
        command = sim_command(self.corner, self.temp, self.vdd, state, pol, slew, folder)

        # A run that stops early must not leave an older post.log to be
        # read, so the folder is removed first.
        shutil.rmtree(folder, ignore_errors=True)
        try:
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                    stdin=subprocess.DEVNULL)
        except OSError as error:
            raise RunError(f"cannot start signoff ({error})")
        folder.mkdir(parents=True, exist_ok=True)
        log = folder / "search.log"
        log.write_text(shlex.join(command) + "\n\n" + result.stdout + result.stderr
                       + f"\nexit status {result.returncode}\n")

        # signoff sim exits with 1 when a row is missed, which is how an
        # upset or a gate excursion shows. That exit counts only when every
        # missed row is one of the bench's own, and the upsets row must be
        # named missed exactly when the bench counted an upset.
        missed = [match[1] for match in map(MISSED_LINE.match, result.stdout.splitlines()) if match]
        rows_only = result.returncode == 1 and missed and all(name.startswith("cmti") for name in missed)
        if result.returncode != 0 and not rows_only:
            last = ((result.stderr + result.stdout).strip().splitlines() or ["no message"])[-1]
            raise RunError(f"signoff sim exited with {result.returncode} at {slew:g} kV/us "
                           f"({last}), see {os.path.relpath(log, ROOT)}")
        # A hold still asserted near the window's end leaves upsets after
        # its release uncounted, so that run decides nothing.
        if "cmti_window" in missed:
            raise RunError(f"the hold released too near the window's end at {slew:g} kV/us, "
                           f"see {os.path.relpath(log, ROOT)}")
        upsets = read_upsets(folder)
        if (upsets > 0) != ("cmti_upsets" in missed):
            raise RunError(f"signoff sim and the bench disagree at {slew:g} kV/us ({upsets} upsets, "
                           f"exit {result.returncode}), see {os.path.relpath(log, ROOT)}")
        return upsets


# ======================================================================
# Search
# ======================================================================


def rounded(slew):
    return float(f"{slew:.4g}")


def search(run, steps=STEPS):
    """Highest slew that passed below the lowest that upset, in kV/us. The
    first is None when the slowest slew upsets, the second None when no
    slew of the range upsets."""

    # A receiver that holds its output on fast steps can still upset on a
    # band of slow ones, so the grid is climbed from the slow end and the
    # bisection narrows the first upset it meets.
    passing = None
    for slew in GRID:
        if run(slew) > 0:
            failing = slew
            break
        passing = slew
    else:
        return FASTEST, None
    if passing is None:
        return None, SLOWEST

    for _ in range(steps):
        slew = rounded(math.sqrt(passing * failing))
        if run(slew) == 0:
            passing = slew
        else:
            failing = slew
    return passing, failing


def search_curves(runner, jobs, steps=STEPS, report=print):
    """Search every curve, jobs at a time, each curve's runs in sequence.
    Returns (passing, failing) or a RunError for each curve."""

    def curve(state, pol):
        def run(slew):
            upsets = runner(state, pol, slew)
            report(f"state {state} pol {pol:+d}: {slew:g} kV/us, {upsets} upsets")
            return upsets
        return search(run, steps)

    results = {}
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        running = {pool.submit(curve, *key): key for key in CURVES}
        for done in concurrent.futures.as_completed(running):
            key = running[done]
            try:
                results[key] = done.result()
            except RunError as error:
                results[key] = error
                report(f"state {key[0]} pol {key[1]:+d}: stopped, {error}")
    return results


def table_lines(results):
    lines = [f"{'state':<6}{'pol':<5}{'pass_kvus':<11}upset_kvus"]
    for state, pol in CURVES:
        result = results[state, pol]
        if isinstance(result, RunError):
            passing, failing = "error", str(result)
        elif result[1] is None:
            passing, failing = f">= {FASTEST:g}", "-"
        elif result[0] is None:
            passing, failing = f"< {SLOWEST:g}", f"{result[1]:g}"
        else:
            passing, failing = f"{result[0]:g}", f"{result[1]:g}"
        lines.append(f"{state:<6}{pol:<+5d}{passing:<11}{failing}")
    return lines


# ======================================================================
# Command line
# ======================================================================


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cmti_search.py", description="Highest ground slew "
                                     "without an upset, for each output state and step sign.")
    parser.add_argument("--corner", default="tt", help="sign-off corner (default tt)")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("-j", "--jobs", type=int, default=len(CURVES),
                        help=f"curves searched at once (default {len(CURVES)})")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("-j takes 1 or more")

    runner = Runner(args.corner, args.temp, args.vdd)
    print(f"cmti_search.py: {args.corner}, {args.temp:g} C, {args.vdd:g} V, "
          f"{SLOWEST:g} to {FASTEST:g} kV/us, {args.jobs} curves at once", flush=True)
    results = search_curves(runner, args.jobs, report=lambda line: print(line, flush=True))

    print()
    for line in table_lines(results):
        print(line)
    failed = [key for key, result in results.items() if isinstance(result, RunError)]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
