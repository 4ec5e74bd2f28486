#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from gelvane import measure, netlist  # noqa: E402

N = 12
F_REF = 50e6
TARGET_HZ = N * F_REF
PERIOD = 1 / F_REF
SEGMENT = 16
MAX_STEP = 20e-12  # the same in every run, so that the open runs' frequency holds in the closed one
SERIES_OHMS = 2000  # a kit buffer's output resistance, for lines that stay static through a run
CLOSED_CYCLES = 61
LAST = 15
RELEASE = 2e-9  # ring and div2 leave hold
DIVIDER_RELEASE = 12e-9  # about 3 d2 cycles later
# The ring's bias and RC node settle for about 100 ns after release, so the loop is closed at a later edge,
# ALIGN_EDGE (counted from 0), and open runs measure frequency over the settled part only.
ALIGN_EDGE = 8
SETTLED = 120e-9
WORD_RUN = 180e-9
REF_DELAY = 5e-9  # first rising edge of the reference source in the open runs


# NETLIST

def static_line(name, level):
    """A line that stays put through a run: a source through a kit buffer's output resistance."""
    return f"V{name} {name}_src 0 {level}\nR{name} {name}_src {name} {SERIES_OHMS}"


def band_lines(band):
    """Thermometer and binary code lines of the bank."""
    segments, units = divmod(band, SEGMENT)
    lines = [static_line(f"t{i}", "{vdd}" if i < segments else 0) for i in range(15)]
    lines += [static_line(f"b{i}", "{vdd}" if units >> i & 1 else 0) for i in range(4)]
    return "\n".join(lines)


def buffered_pwl(name, points):
    """A line that moves once in the run: a source with real edges into a kit buffer at transistor level."""
    pwl = " ".join(f"{t:.6e} {v}" for t, v in points)
    return f"V{name} {name}_src 0 PWL({pwl})\nX{name}_buf {name} {name}_src vddd vss sg13g2_buf_1"


def deck(settings, header, netlist, wrdata, closed):
    """One deck: the IP's analog top level with the logic either through d_cosim (closed) or static (open)."""
    s = settings
    vdd = s["vdd"]
    edge = 100e-12
    hold = [(0, vdd), (RELEASE, vdd), (RELEASE + edge, 0)]
    # div456 resets synchronously: it needs d2 edges under reset, or the operating point picks its state.
    divider_reset = [(0, vdd), (DIVIDER_RELEASE, vdd), (DIVIDER_RELEASE + edge, 0)]
    lines = [
        f"* gelvane loop, {'closed' if closed else 'open'}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{os.environ["PDK_ROOT"]}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"',
        *(f'.include "{ROOT / "ana" / name}"' for name in ("dco.sp", "dco_wires.sp", "gelvane_ana.sp", "gelvane_wires.sp")),
        "* SUPPLIES",
        "Vvdda vdda_src 0 {vdd}", "Rvdda vdda_src vdda 1",
        "Vvddd vddd_src 0 {vdd}", "Rvddd vddd_src vddd 1",
        "Vvss vss 0 0",
        "* REFERENCE: 50 ohm source, 1 pF at the pin",
        f"Vref ref_src 0 PULSE(0 {{vdd}} {s['ref_delay']:.6e} 0.5n 0.5n {PERIOD / 2 - 0.5e-9:.6e} {PERIOD:.6e})",
        "Rref ref_src ref_in 50", "Cpin ref_in 0 1p",
        "* SETTINGS OF PARTS NOT BUILT YET (sequencer, registers)",
        band_lines(s["band"]),
        static_line("pd", 0), static_line("sel0", 0), static_line("sel1", "{vdd}"),
        static_line("qbuf_en", "{vdd}"), static_line("mux_sel", "{vdd}"),
        static_line("a_dead", 0), static_line("b_dead", 0),
        buffered_pwl("hold", hold), buffered_pwl("div_rst", divider_reset),
    ]
    if closed:
        lines += [
            f'.include "{ROOT / "bench" / "cosim" / "gv_logic_cosim.sp"}"',
            buffered_pwl("rst_n", [(0, 0), (s["t_reset"], 0), (s["t_reset"] + edge, vdd)]),
            f"Xlogic vddd vss rst_n ref_clk q d2 fb d0 d1 d2code d3 d4 d5 d6 prop_en win"
            " preset0 preset1 preset2 preset3 preset4 preset5 preset6 gv_logic_cosim"
            f" k={s['k']} acc_preset={s['acc_preset']} sdm_preset={s['sdm_preset']}",
            "* RC NODE PRESET: the held code on the logic's preset lines until the ring leaves hold",
            *(f"V{name} {name} 0 PWL(0 {level} {RELEASE:.6e} {level} {RELEASE + edge:.6e} 0)"
              for name, level in ((f"preset{bit}", vdd * (s['held'] >> bit & 1)) for bit in range(7))),
        ]
    else:
        code = s["code"]
        for bit in range(7):
            name = "d2code" if bit == 2 else f"d{bit}"
            lines.append(f"V{name} {name}_src 0 {'{vdd}' if code >> bit & 1 else 0}")
            lines.append(f"X{name}_buf {name} {name}_src vddd vss sg13g2_buf_1")
        lines += [static_line("prop_en", 0), f"Vwin_src win_src 0 0\nXwin_buf win win_src vddd vss sg13g2_buf_1"]
    lines += [
        "* IP",
        "Xip vdda vddd vss pd ref_in hold div_rst sel0 sel1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14"
        " b0 b1 b2 b3 d0 d1 d2code d3 d4 d5 d6 prop_en win qbuf_en mux_sel a_dead b_dead"
        " ref_clk q d2 fb ph0 ph90 ph180 ph270 clk_out vc gelvane_ana",
        "Cclk_out clk_out 0 100f",
        *(f"Cload_{name} {name} 0 100f" for name in ("ph0", "ph90", "ph180", "ph270")),
        ".options method=trap",
        ".control",
        # The operating point needs ngspice's transient fallback; its default of 10 us from zero failed with the
        # logic's preset lines in. 100 ns in 100 ps steps converges but leaves the DAC's RC node short of its
        # value in the open runs (doc/failures.md).
        "optran 1 1 1 100p 100n 0",
        f"tran {MAX_STEP:.3e} {s['t_stop']:.6e} 0 {MAX_STEP:.3e}",
        f"wrdata {wrdata} v(ref_in) v(ref_clk) v(fb) v(q) v(xip.pa0) v(vc) i(vvdda) i(vvddd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


VECTORS = ["ref_in", "ref_clk", "fb", "q", "pa0", "vc", "idda", "iddd"]


# RUNS

def simulate(folder, name, text, env):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    # A missing or mismatched logic image only warns, and the run goes on with the logic's outputs at 0.
    fatal = re.search(r"(?mi)^.*(error|timestep too small|aborted|mismatched xspice).*$", done.stdout + done.stderr)
    if done.returncode or fatal:
        raise RuntimeError(f"ngspice failed in {name}: {fatal[0] if fatal else done.returncode}")
    return folder / f"{name}.data"


class Corner:
    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = folder, header, netlist, vdd
        self.env = dict(os.environ)

    def open_run(self, name, band, code, t_stop):
        settings = {"vdd": self.vdd, "band": band, "code": code, "ref_delay": REF_DELAY, "t_stop": t_stop}
        data = self.folder / f"{name}.data"
        simulate(self.folder, name, deck(settings, self.header, self.netlist, data, closed=False), self.env)
        signals = measure.read_wrdata(data, VECTORS)
        t, pa0 = signals["pa0"]
        edges = measure.crossings(t, pa0, self.vdd / 2)
        settle = SETTLED if t_stop > SETTLED + 50e-9 else RELEASE + 10e-9
        edges = edges[edges > settle]
        if len(edges) < 10:
            raise RuntimeError(f"{name}: the ring did not start (band {band}, code {code})")
        return {"band": band, "code": code, "hz": (len(edges) - 1) / (edges[-1] - edges[0]),
                "fb": measure.crossings(*signals["fb"], self.vdd / 2),
                "ref_clk": measure.crossings(*signals["ref_clk"], self.vdd / 2)}

    def many(self, jobs):
        with ThreadPoolExecutor(len(jobs)) as pool:
            return list(pool.map(lambda job: self.open_run(*job), jobs))


def choose_band(corner):
    """Band nearest the target at DAC mid, from a quadratic through three bands."""
    runs = corner.many([(f"band{b}", b, 64, 40e-9) for b in (48, 128, 208)])
    fit = np.polyfit([r["band"] for r in runs], [r["hz"] for r in runs], 2)
    roots = [x.real for x in np.roots(fit - np.array([0, 0, TARGET_HZ])) if abs(x.imag) < 1e-9 and -20 <= x.real <= 275]
    if not roots:
        raise RuntimeError(f"no band reaches {TARGET_HZ / 1e6:.0f} MHz at DAC mid: {[round(r['hz'] / 1e6, 1) for r in runs]}")
    return int(np.clip(round(roots[0]), 0, 255)), fit


def choose_code(corner, band, band_fit):
    """DAC code of the target in the chosen band; a band whose fine range misses it moves the band on."""
    for _ in range(4):
        coarse = corner.many([(f"code{band}_{c}", band, c, 40e-9) for c in (32, 64, 96)])
        fit = np.polyfit([r["code"] for r in coarse], [r["hz"] for r in coarse], 2)
        roots = [x.real for x in np.roots(fit - np.array([0, 0, TARGET_HZ])) if abs(x.imag) < 1e-9 and -64 <= x.real <= 192]
        if not roots:
            raise RuntimeError(f"band {band}: no DAC code near the target, {[round(r['hz'] / 1e6, 2) for r in coarse]}")
        code = roots[0]
        if 2 <= code <= 125:
            return band, int(round(code))
        # Move by the bands that the missing part of the fine range is worth, at least one.
        step = np.polyval(np.polyder(band_fit), band)
        missing = np.polyval(fit, 2 if code < 2 else 125) - TARGET_HZ
        band = int(np.clip(band - np.sign(missing) * max(1, round(abs(missing / step))), 0, 255))
    raise RuntimeError("no band and DAC code found for the target")


def choose_word(corner, band, centre):
    """Three words around the target in longer open runs; the preset word by interpolation between them."""
    for _ in range(3):
        words = corner.many([(f"word{c}", band, c, WORD_RUN) for c in (centre - 1, centre, centre + 1)])
        codes = np.array([r["code"] for r in words], float)
        hz = np.array([r["hz"] for r in words])
        if not np.all(np.diff(hz) > 0):
            raise RuntimeError(f"frequency does not rise with the DAC code at band {band}: {hz}")
        if hz[0] <= TARGET_HZ <= hz[-1]:
            return float(np.interp(TARGET_HZ, hz, codes)), words
        # The short runs of the code search see the ring before its bias has settled; step by the local slope.
        slope = (hz[-1] - hz[0]) / 2
        centre = int(np.clip(centre + round((TARGET_HZ - hz[1]) / slope), 1, 126))
    raise RuntimeError(f"no three words at band {band} bracket the target")


def search(corner):
    """Band, and three words around the target with their frequency and fb edge at the alignment."""
    band, band_fit = choose_band(corner)
    band, centre = choose_code(corner, band, band_fit)
    _, words = choose_word(corner, band, centre)
    t_align = float(words[1]["ref_clk"][ALIGN_EDGE])
    # the first fb edge from the alignment on, so that the reference moves later, never before its start
    fb = [float(r["fb"][np.searchsorted(r["fb"], t_align)]) for r in words]
    return {"band": band, "codes": [r["code"] for r in words], "hz": [r["hz"] for r in words],
            "fb_align": fb, "t_align": t_align}


def closed(corner, plan, preset_ppm, start_ps, k, cycles):
    """The closed run from the plan's preset, and its figures."""
    codes, hz = np.array(plan["codes"], float), np.array(plan["hz"])
    code = float(np.interp(TARGET_HZ * (1 + preset_ppm * 1e-6), hz, codes, left=np.nan, right=np.nan))
    if np.isnan(code):
        raise RuntimeError(f"a preset error of {preset_ppm} ppm lies outside the three words")
    word = int(round(code * 8))

    # Until the logic leaves reset it holds the DAC at word[9:3] + (sdm_preset < word[2:0]): the nearest code,
    # one of the open runs', so the ring runs as it did there and its fb edge at the alignment is known.
    # The reference is shifted to put its edge the start error before (after) that fb edge.
    held = (word >> 3) + (word & 7 >= 4)
    index = plan["codes"].index(held)
    start = start_ps * 1e-12
    shift = plan["fb_align"][index] - start - plan["t_align"]
    t_align = plan["t_align"] + shift
    settings = {
        "vdd": corner.vdd, "band": plan["band"], "k": k, "acc_preset": word << 6,
        "sdm_preset": 0 if word & 7 >= 4 else 7, "held": held,
        "ref_delay": REF_DELAY + shift,
        # three falling reference edges later the logic takes its first decision, that of the aligned edge
        "t_reset": t_align - 1.75 * PERIOD,
        "t_stop": t_align + (cycles + 0.5) * PERIOD,
    }
    logic = ROOT / "build" / "logic" / "gv_loop.vvp"
    if not logic.exists():
        raise RuntimeError(f"{logic} is missing: run make cosim first")
    shutil.copy(logic, corner.folder / "gv_loop.vvp")
    data = corner.folder / "closed.data"
    deck_path = corner.folder / "closed.sp"
    simulate(corner.folder, "closed", deck(settings, corner.header, corner.netlist, data, closed=True), corner.env)

    signals = measure.read_wrdata(data, VECTORS)
    t_from = t_align - 1e-9
    figures = measure.loop_figures(signals, N, corner.vdd, LAST, t_from=t_from, supplies=("idda", "iddd"))
    write_cycles(corner.folder / "cycles.csv", signals, corner.vdd, t_from)
    logic_mw = logic_power()
    return {
        "band": plan["band"], "preset_word": word, "preset_ppm": preset_ppm,
        "phase_ps": figures["phase"] * 1e12, "start_ps": figures["start"] * 1e12,
        "count_errors": figures["count_errors"], "sign_errors": figures["sign_errors"],
        "analog_power_mw": figures["power"] * 1e3, "logic_power_mw": logic_mw,
        "power_mw": figures["power"] * 1e3 + logic_mw,
        "devices": count_devices(deck_path, included(deck_path)),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--preset-ppm", type=float, default=0.0, help="frequency error of the preset word")
    parser.add_argument("--start-ps", type=float, default=42.0, help="start error t(fb) - t(ref_clk)")
    parser.add_argument("--k", type=int, default=N // 2, help="proportional window, d2 cycles")
    parser.add_argument("--cycles", type=int, default=CLOSED_CYCLES, help="reference cycles after alignment")
    parser.add_argument("--plan-out", help="write the search's result here and stop (review runs)")
    parser.add_argument("--plan-in", help="take the search's result from here (review runs)")
    options = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = Corner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    plan = json.loads(Path(options.plan_in).read_text()) if options.plan_in else search(corner)
    if options.plan_out:
        Path(options.plan_out).write_text(json.dumps(plan, indent=1) + "\n")
        return
    figures = closed(corner, plan, options.preset_ppm, options.start_ps, options.k, options.cycles)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {corner_cpu():.0f}")


def write_cycles(path, signals, vdd, t_from):
    """Phase error and decision of each reference cycle, for the plot."""
    ref = measure.crossings(*signals["ref_clk"], vdd / 2)
    ref = ref[ref >= t_from][:-1]
    errors = measure.phase_errors(ref, measure.crossings(*signals["fb"], vdd / 2))
    q = measure.decisions(ref, *signals["q"], measure.reference_period(ref) / 2, vdd)
    lines = ["cycle,t_ns,error_ps,q"] + [f"{k},{t * 1e9:.4f},{e * 1e12:.3f},{d}" for k, (t, e, d) in enumerate(zip(ref, errors, q))]
    path.write_text("\n".join(lines) + "\n")


def logic_power():
    """The logic's power from OpenSTA on the synthesised netlist (make power), which the transistor run lacks."""
    report = ROOT / "build" / "logic" / "power.log"
    found = re.findall(r"logic_power_mw = (\S+)", report.read_text()) if report.exists() else []
    if not found:
        raise RuntimeError(f"no logic_power_mw in {report}: run make power first")
    return float(found[-1])


def count_devices(deck, paths):
    """Devices of the closed deck, kit cells expanded, each kit device counted once."""
    return netlist.count_devices(paths, deck.read_text())


def included(deck):
    return re.findall(r'(?m)^\.include "([^"]+)"', deck.read_text())


def corner_cpu():
    """CPU seconds of this command and the ngspice runs that it waited for."""
    usage = os.times()
    return usage.user + usage.system + usage.children_user + usage.children_system


if __name__ == "__main__":
    main()
