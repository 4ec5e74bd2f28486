#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ["refrx", "cgm_bias", "bias_filter", "dco_cell", "dco_bank", "dco_prop", "dac_r2r", "qbuf", "div2", "div456", "bbpd", "cmux"]
CASES = [(0, 42), (0, -42), (40, 42), (40, -42), (-40, 42), (-40, -42)]
FIGURES = ["phase_ps", "start_ps", "first_error_ps", "settled", "count_errors", "sign_errors", "power_mw",
           "preset_word", "integral_step", "cpu_s"]


def prepare(folder, corner):
    folder.mkdir(parents=True, exist_ok=True)
    subprocess.run([ROOT / "bench" / "hand" / "header.sh", corner, folder], check=True)
    (folder / "cells.spice").write_text("".join((ROOT / "ana" / f"{name}.sp").read_text() for name in LEAVES))
    vdd = {"tt": 1.2, "ss_hot": 1.14, "ff_cold": 1.26}[corner]
    return os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                         "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_VDD": str(vdd),
                         "SPICE_USERINIT_DIR": str(folder)}


def run(environment, *arguments):
    done = subprocess.run([sys.executable, ROOT / "bench" / "loop.py", *map(str, arguments)], env=environment,
                          cwd=ROOT, capture_output=True, text=True)
    Path(environment["SIGNOFF_DIR"], "loop.out").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise RuntimeError(f"loop.py {' '.join(map(str, arguments))} failed: {done.stderr.strip()[-300:]}")
    return dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default="build/loop_review")
    parser.add_argument("--plan", help="a search result of loop.py --plan-out at this corner, to reuse")
    options = parser.parse_args()
    top = ROOT / options.folder
    plan = Path(options.plan).resolve() if options.plan else top / "plan.json"
    if not options.plan:
        # held codes that span the largest preset error of the cases
        run(prepare(top / "search", options.corner), "--plan-out", plan,
            "--span-ppm", max(abs(preset) for preset, _ in CASES))

    def case(values):
        preset, start = values
        environment = prepare(top / f"preset{preset:+d}_start{start:+d}", options.corner)
        try:
            return values, run(environment, "--plan-in", plan, "--preset-ppm", preset, "--start-ps", start), ""
        except RuntimeError as error:
            return values, {}, str(error)

    with ThreadPoolExecutor(3) as pool:  # three ngspice runs at once on a shared machine
        results = list(pool.map(case, CASES))
    lines = ["# written by bench/loop_review.py", "corner,preset_ppm,start_ps_set," + ",".join(FIGURES) + ",failure"]
    for (preset, start), figures, failure in results:
        lines.append(",".join([options.corner, str(preset), str(start)] + [figures.get(name, "") for name in FIGURES]
                              + [failure.replace(",", ";")]))
    Path(options.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
