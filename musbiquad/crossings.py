import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import spice

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "musbiquad.toml"
RECORD = ROOT / "doc" / "crossings.txt"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


@dataclass(frozen=True)
class Crossing:
    name: str
    mos: str
    vdd: float
    temp: float
    passives: str


# the pairings that signoff's three corners leave out
CROSSINGS = [
    Crossing("ss_cold", "ss", 3.0, -40, "res_typical__cap_typical"),
    Crossing("ff_hot_low_supply", "ff", 3.0, 85, "res_typical__cap_typical"),
    Crossing("ss_cold_passives_low", "ss", 3.0, -40, "res_low__cap_low"),
    Crossing("ff_hot_passives_high", "ff", 3.6, 85, "res_high__cap_high"),
]


class CrossingError(RuntimeError):
    pass


def header(crossing, pdk_root):
    # the continuous models, as signoff's corners use them: the binned set under
    # libs.tech/ngspice has no bin for the 200 um single-finger follower
    kit = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    models = kit / "continuous"
    passives = kit / "rescap" / f"{crossing.passives}.spice"
    corner = kit / "corners" / f"{crossing.mos}.spice"
    fet = models / f"parameters_fet_{crossing.mos}.spice"
    for path in (passives, corner, fet):
        if not path.is_file():
            raise CrossingError(f"{path} is missing")
    lines = [
        f"* crossing {crossing.name}: {crossing.mos}, {crossing.vdd:g} V, {crossing.temp:g} C, {crossing.passives}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {fet}",
    ]
    resistor, capacitor = crossing.passives.replace("typical", "nom").split("__")
    lines += [f".include {models}/parameters_{resistor}.spice", f".include {models}/parameters_{capacitor}.spice"]
    lines += [f".include {models}/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [
        f".include {corner}",
        f".include {kit}/corners/{crossing.mos}/specialized_cells.spice",
        f".include {passives}",
        f".include {kit}/rescap/{crossing.passives}__lin.spice",
        ".option seed=1",
        f".temp {crossing.temp:g}",
        f".param vdd={crossing.vdd:g}",
        ".param vcm=1.8",
        "",
    ]
    return "\n".join(lines)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found


def load_config(path=CONFIG):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    rows = list(config.get("spec", []))
    if "include" in config:
        with open(ROOT / config["include"], "rb") as handle:
            rows = list(tomllib.load(handle).get("spec", [])) + rows
    return config, rows


def judge(row, results):
    bench, name = row["figure"].split(".", 1)
    value = results.get(bench, {}).get(name)
    if value is None:
        return None, "not measured"
    low, high = row.get("min"), row.get("max")
    if (low is not None and value < low) or (high is not None and value > high):
        return value, "missed"
    return value, "met"


def run_bench(bench, folder, header_file, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header_file), SIGNOFF_NETLIST=str(netlist))
    if "command" in bench:
        (folder / ".spiceinit").write_text(SPICEINIT)
        return figures(_shell(bench["command"], folder, "run.log", env))
    deck = (ROOT / bench["deck"]).read_text().replace("$ROOT", str(ROOT))
    title, _, body = deck.partition("\n")
    (folder / "run.sp").write_text(f"{title}\n{header_file.read_text()}.include {netlist}\n{body}")
    found = figures(spice.run(folder, "run.sp", SPICEINIT))
    if "post" in bench:
        found.update(figures(_shell(bench["post"], folder, "post.log", env)))
    return found


def _shell(command, folder, name, env):
    log = folder / name
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=ROOT, stdout=handle,
                                    stderr=subprocess.STDOUT, env=env, timeout=spice.TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise CrossingError(f"'{command}' timed out in {folder}") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise CrossingError(f"'{command}' exited {result.returncode}, see {log}")
    return text


def run_crossing(crossing, header_text, benches, cells, out):
    folder = out / crossing.name
    folder.mkdir(parents=True, exist_ok=True)
    header_file = folder / "header.spice"
    header_file.write_text(header_text)
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "ip" / f"{cell}.sp").read_text() + "\n" for cell in cells))
    results, errors = {}, {}
    for bench in benches:
        try:
            results[bench["name"]] = run_bench(bench, folder / bench["name"], header_file, netlist)
        except (CrossingError, spice.SpiceError, OSError) as error:
            errors[bench["name"]] = str(error)
    return crossing.name, results, errors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m musbiquad.crossings")
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--bench", action="append", help="run only these benches")
    parser.add_argument("--crossing", action="append", help="run only these crossings")
    parser.add_argument("-j", dest="workers", type=int, default=len(CROSSINGS))
    options = parser.parse_args(argv)

    try:
        config, rows = load_config()
        benches = [bench for bench in config["bench"] if not options.bench or bench["name"] in options.bench]
        if not benches:
            raise CrossingError(f"no bench named {options.bench}")
        crossings = [crossing for crossing in CROSSINGS if not options.crossing or crossing.name in options.crossing]
        if not crossings:
            raise CrossingError(f"no crossing named {options.crossing}")
        headers = [header(crossing, os.environ.get("PDK_ROOT", "")) for crossing in crossings]
    except (CrossingError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.stderr.write(f"crossings: {error}\n")
        return 1
    cells = config["library"]["cells"]
    out = Path(options.out)

    with ProcessPoolExecutor(max_workers=options.workers) as pool:
        count = len(crossings)
        outcomes = list(pool.map(run_crossing, crossings, headers, [benches] * count, [cells] * count, [out] * count))

    names = {bench["name"] for bench in benches}
    lines = ["generated by make crossings (python3 -m musbiquad.crossings), schematic, ngspice with the kit's corner files",
             ""]
    failed = False
    for crossing, (name, results, errors) in zip(crossings, outcomes):
        lines.append(f"{name}: {crossing.mos}, {crossing.vdd:g} V, {crossing.temp:g} C, {crossing.passives}")
        for bench, message in errors.items():
            lines.append(f"  bench {bench} failed: {message}")
            failed = True
        for row in rows:
            if row["figure"].split(".", 1)[0] not in names:
                continue
            value, verdict = judge(row, results)
            bounds = " ".join(f"{key} {row[key]:g}" for key in ("min", "max") if key in row)
            shown = "-" if value is None else f"{value:.6g}"
            kind = "stretch" if row.get("stretch") else "row"
            unit = f" {row['unit']}" if row.get("unit") else ""
            lines.append(f"  {kind} {row['name']}: {shown}{unit} ({bounds}) {verdict}")
            if verdict != "met" and not row.get("stretch"):
                failed = True
        lines.append("")
    text = "\n".join(lines)
    print(text)
    if not options.bench and not options.crossing:
        RECORD.write_text(text + "\n")
    print("crossings: every row met" if not failed else "crossings: a row is missed or a bench failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
