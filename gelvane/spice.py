import fcntl
import os
import re
import subprocess
import tempfile
import threading
import time
from pathlib import Path

FATAL = ("error", "timestep too small", "aborted")
# KLU, where a deck's options ask for it, factors the same equations as SPARSE several times faster, but in
# the operating point of some runs it meets a singular matrix at a resistor's internal node and stops with a
# time step too small, or warns of one where a deck holds that warning fatal (doc/failures.md, loop bench);
# SPARSE then solves the same deck.
KLU = re.compile(r"(?mi)^(\.options?\s[^\n]*?)\bklu\b")
CPU_S = {}  # CPU seconds of the ngspice runs of each deck, by its path (a retry adds), for a bench's time by part
KLU_LOST_S = {}  # CPU seconds of the KLU attempt of each deck that SPARSE then solved, by its path

# SHARED CORES
# Under a sign-off run each bench holds one of signoff's cores (-j) and may want more ngspice runs at once: a
# process's first run at a time goes on its own core, every further one waits for a token of the pool, a folder of
# token files that .ci/run sizes to the cores that it leaves out of signoff's -j. Signoff's jobs and the tokens
# together then never run more ngspice at once than the machine has cores. Without GELVANE_SPICE_POOL (a bench by
# hand) each bench's own bound of runs at once is all.
POOL = os.environ.get("GELVANE_SPICE_POOL")
POLL_S = 0.2
_own_core = threading.Lock()  # this process's own core: held by the run on it


def run_batch(folder, name, text, fatal=(), marker=None):
    """Writes NAME.sp in folder, runs ngspice on it in batch mode and returns its log. Raises when ngspice exits
    non-zero, prints a line with a fatal word (FATAL and fatal), or leaves out marker. A deck with KLU in its
    options that fails on a time step too small or a singular matrix runs once more with SPARSE; the KLU deck and log stay beside it
    as NAME.klu.sp and NAME.klu.log. A transient that stops on a time step too small after its start, with no
    singular matrix in the log, is not run again."""
    folder = Path(folder)
    try:
        return run_once(folder, name, text, fatal, marker)
    except RuntimeError:
        sparse, found = KLU.subn(r"\1sparse", text)
        log = folder / f"{name}.log"
        text_log = log.read_text().lower() if log.exists() else ""
        if not found or not re.search(r"timestep too small|singular matrix", text_log):
            raise
        # a transient that stopped after its start, with no singular matrix, fails the same way in SPARSE (the
        # loop's closed run at tt, 1.078 us: doc/failures.md, loop bench), so it is not run again
        stopped = re.search(r"timestep too small; time = ([-+0-9.e]+)", text_log)
        if stopped and float(stopped[1]) > 0 and "singular matrix" not in text_log:
            raise
        (folder / f"{name}.sp").replace(folder / f"{name}.klu.sp")
        log.replace(folder / f"{name}.klu.log")
        deck = str(folder.resolve() / f"{name}.sp")
        KLU_LOST_S[deck] = CPU_S.get(deck, 0.0)
        return run_once(folder, name, sparse, fatal, marker)


def run_once(folder, name, text, fatal=(), marker=None):
    """One ngspice run of text as NAME.sp in folder; its log (see run_batch)."""
    (folder / f"{name}.sp").write_text(text)
    returncode, log = ngspice(folder, name)
    (folder / f"{name}.log").write_text(log)
    words = "|".join(re.escape(word) for word in (*FATAL, *fatal))
    # The kit's OSDI models print debug lines that may hold the word error.
    found = re.search(rf"(?mi)^(?!OSDI\(debug\)).*({words}).*$", log)
    if returncode or found or (marker is not None and marker not in log):
        reason = found[0] if found else f"exit {returncode}" if returncode else f"no '{marker}'"
        raise RuntimeError(f"ngspice failed in {folder / name}.sp: {reason}")
    return log


def tokens(pool):
    """The pool's token files; a pool folder that is missing fails (an empty one holds no token: one run at a time)."""
    pool = Path(pool)
    if not pool.is_dir():
        raise RuntimeError(f"GELVANE_SPICE_POOL {pool} is not a folder")
    return sorted(pool.glob("token*"))


def take_core(pool=None):
    """Waits for this process's own core or a token of the pool; returns a release function."""
    pool = POOL if pool is None else pool
    if not pool:
        return lambda: None
    files = tokens(pool)
    while True:
        if _own_core.acquire(blocking=False):
            return _own_core.release
        for path in files:
            handle = open(path, "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            return handle.close  # closing the file drops its lock
        time.sleep(POLL_S)


def ngspice(folder, name):
    """Runs ngspice -b NAME.sp in folder on a core of its own (take_core); its exit code and its output (stdout,
    then stderr). The run's own CPU seconds, from its rusage, are added to its deck's in CPU_S."""
    release = take_core()
    try:
        return ngspice_on_core(folder, name)
    finally:
        release()


def ngspice_on_core(folder, name):
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=err, text=True)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        deck = str(Path(folder).resolve() / f"{name}.sp")
        CPU_S[deck] = CPU_S.get(deck, 0.0) + usage.ru_utime + usage.ru_stime
        out.seek(0)
        err.seek(0)
        return process.returncode, out.read() + err.read()


def under(folder, runs):
    """The entries of runs (by deck path) whose decks lie in folder or below it."""
    top = Path(folder).resolve()
    return {path: value for path, value in runs.items() if Path(path).is_relative_to(top)}


def cpu_under(folder, runs=CPU_S):
    """CPU seconds of the ngspice runs whose decks lie in folder or below it (runs: KLU_LOST_S for the KLU attempts
    that SPARSE replaced)."""
    return sum(under(folder, runs).values())


def sparse_under(folder):
    """Decks in folder or below it that KLU could not solve and SPARSE did."""
    return len(under(folder, KLU_LOST_S))
