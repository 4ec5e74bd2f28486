#!/usr/bin/env python3
"""Phase kick of the proportional unit at each change of q, and its static step, at given bands and corners.
Runs bench/prop_kick.sp twice a case (one q pulse, and none) and prints name = number lines. Not a sign-off bench:
`make kick` runs it by hand (schematic)."""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from gelvane import measure, spice  # noqa: E402

DECK = ROOT / "bench" / "prop_kick.sp"
ON, OFF = 120e-9, 160e-9  # the q pulse in the deck
VECTORS = ["r0", "r180", "q", "tail_a", "park"]


def render(band, qhi):
    title, body = DECK.read_text().split("\n", 1)
    params = f".param seg={band // 16} bin={band % 16} qhi={qhi} vcmid=0.6"
    body, found = re.subn(r"(?m)^\.param seg=.*$", params, body)
    if found != 1:
        raise RuntimeError("prop_kick.sp: no .param seg line")
    return f"{title}\n.include header.spice\n{body.replace('$ROOT', str(ROOT))}"


def case(folder, corner, band):
    folder.mkdir(parents=True, exist_ok=True)
    subprocess.run([ROOT / "bench" / "hand" / "header.sh", corner, folder], check=True)
    cross = {}
    for qhi in (1, 0):
        spice.run_batch(folder, f"q{qhi}", render(band, qhi).replace("wrdata kick.data", f"wrdata q{qhi}.data"))
        vec = measure.read_wrdata(folder / f"q{qhi}.data", VECTORS)
        t, r0 = vec["r0"]
        cross[qhi] = measure.crossings(t, r0 - vec["r180"][1], 0.0)
        if qhi == 0:
            tail = measure.window_mean(*vec["tail_a"], 100e-9, ON)
            park = measure.window_mean(*vec["park"], 100e-9, ON)
    step, kick_on, kick_off = measure.phase_kick(cross[0], cross[1], ON, OFF)
    return step, kick_on, kick_off, tail, park


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corners", default="tt,ss_hot,ff_cold")
    ap.add_argument("--bands", default="64,128,255")
    ap.add_argument("--out", default="build/kick")
    ap.add_argument("-j", type=int, default=2)
    args = ap.parse_args(argv)
    cases = [(c, int(b)) for c in args.corners.split(",") for b in args.bands.split(",")]
    out = Path(args.out).resolve()

    def guarded(cb):
        try:
            return case(out / f"{cb[0]}_b{cb[1]}", *cb)
        except (ValueError, RuntimeError, subprocess.CalledProcessError) as error:
            return error

    with ThreadPoolExecutor(args.j) as pool:
        results = list(pool.map(guarded, cases))
    worst, failed = 0.0, 0
    for (corner, band), result in zip(cases, results):
        if isinstance(result, Exception):
            print(f"{corner} band {band}: {result}", file=sys.stderr)
            failed += 1
            continue
        step, kick_on, kick_off, tail, park = result
        print(f"step_ppm_{corner}_b{band} = {step:.1f}")
        print(f"kick_on_ps_{corner}_b{band} = {kick_on * 1e12:.2f}")
        print(f"kick_off_ps_{corner}_b{band} = {kick_off * 1e12:.2f}")
        print(f"tail_v_{corner}_b{band} = {tail:.3f}")
        print(f"park_v_{corner}_b{band} = {park:.3f}")
        worst = max(worst, abs(kick_on), abs(kick_off))
    print(f"kick_ps_worst = {worst * 1e12:.2f}")
    print(f"failed = {failed}")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
