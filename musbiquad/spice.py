import subprocess
from pathlib import Path

TIMEOUT_S = 1800


class SpiceError(RuntimeError):
    pass


def run(folder, deck, spiceinit):
    """Runs ngspice in batch on folder/deck and returns its log, deck stem + .log."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(spiceinit)
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise SpiceError(f"ngspice timed out after {TIMEOUT_S} s on {folder / deck}") from None
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceError(f"ngspice failed on {folder / deck} (exit {result.returncode}), see {log}")
    for line in output.splitlines():
        if line.lower().startswith("error") or "fatal" in line.lower():
            raise SpiceError(f"ngspice reported '{line.strip()}' on {folder / deck}")
    return output
