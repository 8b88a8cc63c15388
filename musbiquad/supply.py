import os
import sys
from pathlib import Path

from . import trim

FIGURES = ("active_ua", "off_na")


def figures(log):
    found = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] in FIGURES and parts[1] == "=":
            found[parts[0]] = float(parts[2])
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise trim.TrimError(f"the supply deck printed no {', '.join(missing)}")
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        code, _, _ = trim.trimmed_code(folder, header, netlist)
        found = figures(trim.deck_at_code(folder, "supply", code, header, netlist))
    except trim.ERRORS as error:
        sys.stderr.write(f"supply: {error}\n")
        return 1
    print(f"code = {code}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
