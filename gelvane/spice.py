import re
import subprocess
from pathlib import Path

FATAL = ("error", "timestep too small", "aborted")


def run_batch(folder, name, text, fatal=(), marker=None):
    """Writes NAME.sp in folder, runs ngspice on it in batch mode and returns its log. Raises when ngspice exits
    non-zero, prints a line with a fatal word (FATAL and fatal), or leaves out marker."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    words = "|".join(re.escape(word) for word in (*FATAL, *fatal))
    # The kit's OSDI models print debug lines that may hold the word error.
    found = re.search(rf"(?mi)^(?!OSDI\(debug\)).*({words}).*$", log)
    if done.returncode or found or (marker is not None and marker not in log):
        reason = found[0] if found else f"exit {done.returncode}" if done.returncode else f"no '{marker}'"
        raise RuntimeError(f"ngspice failed in {folder / name}.sp: {reason}")
    return log
