#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOGIC_TESTS = ROOT / "tests" / "logic"
sys.path.insert(0, str(LOGIC_TESTS))
sys.path.insert(0, str(ROOT))
import figures  # noqa: E402
from gelvane import measure  # noqa: E402

HARNESS = LOGIC_TESTS / "gv_logic_harness.sv"
CASES_MODULE = LOGIC_TESTS / "logic_cases.py"
RESET_TEST = ROOT / "tests" / "rtl" / "tb_gv_logic_reset.sv"
TOP = "gv_logic_harness"
WORKERS = 3
CASE_SECONDS = 200
RESET_SECONDS = 60
# ref_watch, the one-shot that releases the ring when the reference dies in ALIGN: its deck at the three corners
ONE_SHOT_DECK = ROOT / "bench" / "ref_watch.sp"
ONE_SHOT_CORNERS = ("tt", "ss_hot", "ff_cold")
ONE_SHOT_RELEASES = 2  # the deck's reference stops once high and once low
SPICE_SECONDS = 300
NEVER_PRINTED = 1e9  # lor_periods when lor never rose with the codes frozen


def case_names():
    """The cocotb tests of the case module, in file order."""
    text = CASES_MODULE.read_text()
    names = re.findall(r"^@cocotb\.test\(\)\nasync def (\w+)\(dut\):", text, re.MULTILINE)
    if not names:
        raise SystemExit(f"no cases in {CASES_MODULE}")
    return names


def sources():
    found = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "gv_logic.sv" for path in found):
        raise SystemExit("rtl/gv_logic.sv is missing")
    return found + [HARNESS]


# ONE CASE, IN ITS OWN SIMULATOR

def run_case(name, build, folder):
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.test(test_module="logic_cases", hdl_toplevel=TOP, hdl_toplevel_lang="verilog", build_dir=build, test_dir=folder, testcase=name,
                results_xml=str(folder / "results.xml"),
                extra_env={"LOGIC_RESULTS": str(folder / "record.jsonl"),
                           **{key: value for key, value in os.environ.items() if key.startswith("ONE_SHOT_")}},
                seed=1, log_file=folder / "sim.log")


def launch(name, build, work):
    folder = work / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    command = [sys.executable, __file__, "--case", name, "--build", str(build), "--folder", str(folder)]
    started = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                timeout=CASE_SECONDS, text=True)
        (folder / "runner.log").write_text(result.stdout)
        outcome = "exit" if result.returncode else "ok"
    except subprocess.TimeoutExpired:
        outcome = "timeout"
    return name, outcome, time.monotonic() - started


def collect(names, work):
    records, tests = [], {}
    for name in names:
        folder = work / name
        if (folder / "record.jsonl").exists():
            records += figures.read_cases(folder / "record.jsonl")
        if (folder / "results.xml").exists():
            tests.update(figures.read_xml_tests(folder / "results.xml"))
    return records, tests


# ONE-SHOT WIDTHS

def one_shot_widths(work):
    """{corner: release widths in s} of bench/ref_watch.sp, run by hand at each corner (bench/hand/run.sh)."""
    widths = {}
    for corner in ONE_SHOT_CORNERS:
        folder = work / "ref_watch" / corner
        try:
            ran = subprocess.run([str(ROOT / "bench" / "hand" / "run.sh"), corner, str(ONE_SHOT_DECK), str(folder)],
                                 capture_output=True, text=True, timeout=SPICE_SECONDS)
        except subprocess.TimeoutExpired:
            raise SystemExit(f"ref_watch deck at {corner}: timed out")
        if ran.returncode:
            raise SystemExit(f"ref_watch deck at {corner} failed:\n{ran.stderr}")
        vdd = float(re.search(r"^\.param vdd=(\S+)", (folder / "header.spice").read_text(), re.MULTILINE)[1])
        try:
            vectors = measure.read_wrdata(folder / "ref_watch.data", ["ref_clk", "hold", "hold_ring"])
            t = vectors["ref_clk"][0]
            found = measure.release_widths(t, vectors["ref_clk"][1], vectors["hold"][1], vectors["hold_ring"][1], vdd)
        except (OSError, ValueError) as error:
            raise SystemExit(f"ref_watch deck at {corner}: {error}")
        if len(found) != ONE_SHOT_RELEASES:
            raise SystemExit(f"ref_watch deck at {corner}: {len(found)} releases, expected {ONE_SHOT_RELEASES}")
        widths[corner] = found
    return widths


def width_range(widths):
    """Shortest and longest of {corner: [widths]}; a corner without a width fails."""
    if not widths or not all(widths.values()):
        raise ValueError(f"a corner without a one-shot width: {widths}")
    everything = [width for found in widths.values() for width in found]
    return min(everything), max(everything)


# RESET TEST OF THE LOGIC

def reset_test(work):
    """reset_unknowns from the Icarus reset test, or None when it is missing or did not run."""
    if not RESET_TEST.exists():
        print(f"reset test {RESET_TEST.relative_to(ROOT)} is missing", file=sys.stderr)
        return None
    binary = work / "reset.vvp"
    rtl = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", RESET_TEST.stem, *rtl,
                               str(RESET_TEST)], capture_output=True, text=True)
    if compiled.returncode:
        print(f"reset test does not compile:\n{compiled.stderr}", file=sys.stderr)
        return None
    try:
        ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=RESET_SECONDS,
                             cwd=work)
    except subprocess.TimeoutExpired:
        print("reset test timed out", file=sys.stderr)
        return None
    (work / "reset.log").write_text(ran.stdout + ran.stderr)
    try:
        unknowns = figures.reset_unknowns(ran.stdout)
    except figures.Garbled as error:
        print(f"reset test: {error}", file=sys.stderr)
        return None
    if ran.returncode and unknowns == 0:
        # known outputs, but not the reset codes
        print(f"reset test failed:\n{ran.stdout}", file=sys.stderr)
        return None
    return unknowns


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--case")
    parser.add_argument("--build", type=Path)
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--only", nargs="*", help="run these cases alone (while designing)")
    args = parser.parse_args()
    if args.case:
        run_case(args.case, args.build, args.folder)
        return 0

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SystemExit(f"missing tool: {tool}")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise SystemExit(f"cocotb is not installed: {error}")

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "cocotb" / "logic")).resolve() / "logic"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    started = time.monotonic()

    widths = one_shot_widths(work)
    shortest, longest = width_range(widths)
    os.environ["ONE_SHOT_SHORTEST"] = f"{shortest:.6e}"
    os.environ["ONE_SHOT_LONGEST"] = f"{longest:.6e}"
    for corner, found in widths.items():
        os.environ[f"ONE_SHOT_{corner.upper()}"] = f"{max(found):.6e}"
    print("one-shot widths from bench/ref_watch.sp (ngspice on the schematic, reference stopped high and low): "
          + ", ".join(f"{corner} {' / '.join(f'{w * 1e9:.2f}' for w in found)} ns" for corner, found in widths.items()))
    print("lor_in_align runs at the shortest, lor_in_align_longest at the longest, each lor_early case at its"
          " corner's longest")

    build = work / "sim"
    try:
        get_runner("icarus").build(sources=sources(), hdl_toplevel=TOP, build_dir=build, always=True,
                                   log_file=work / "build.log")
    except RuntimeError as error:
        print((work / "build.log").read_text(), file=sys.stderr)
        raise SystemExit(f"harness does not compile: {error}")

    names = case_names()
    if args.only:
        names = [name for name in names if name in args.only]
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(lambda name: launch(name, build, work), names))
    records, tests = collect(names, work)
    unknowns = reset_test(work)

    broken = [f"{name}: {outcome}" for name, outcome, _ in runs if outcome != "ok"]
    for record in records:
        print(f"case {record['name']}: {'pass' if record['passed'] else 'MISS'}")
        for item in record["expectations"]:
            if not item["ok"]:
                print(f"    missed: {item['label']} ({item['detail']})")
        if record["crashed"]:
            broken.append(f"{record['name']}: crashed")
            print("    " + record["crashed"].replace("\n", "\n    "))
    try:
        result = figures.summary(records, tests, names)
    except figures.Garbled as error:
        raise SystemExit(f"logic bench: {error}")
    broken += [f"{name}: no record" for name in result["missing"]]

    print(f"failures = {result['failures']}")
    print(f"cases = {result['cases']}")
    print(f"one_shot_min_ns = {shortest * 1e9:.3f}")
    print(f"one_shot_max_ns = {longest * 1e9:.3f}")
    if result["lor_periods"] is not None:
        if result["lor_periods"] == figures.NEVER:
            print("lor never rose with the codes frozen in a loss-of-reference case")
            print(f"lor_periods = {NEVER_PRINTED:g}")
        else:
            print(f"lor_periods = {result['lor_periods']:.3f}")
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    usage = os.times()  # this command and the simulators that it waited for
    print(f"cpu_s = {usage.user + usage.system + usage.children_user + usage.children_system:.0f}")

    if broken or unknowns is None or result["lor_periods"] is None:
        for line in broken:
            print(f"logic bench: {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
