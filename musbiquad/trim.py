import os
import sys
from pathlib import Path

import numpy as np

from . import measure, post, rawfile, spice

ROOT = Path(__file__).resolve().parent.parent
CODES = range(32)
TARGET_HZ = 1e6
# codes whose f0 lies in the untrimmed range are the ones trim can need
TRIM_RANGE_HZ = (0.7e6, 1.3e6)
# a wrong operating point of the lossless loop puts lp 0.7 V or more from vcm.
# mismatch offset grows with code and passes 100 mV at the top codes in some
# samples, so the check sits between the two
OFFSET_LIMIT_V = 0.25
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

SWEEP_DECK = """musbiquad trim sweep over every code
.include {header}
.include {netlist}
.include {root}/ip/musbiquad.sp
.include {root}/benches/fixture.inc

vsrc src 0 dc {{vcm}} ac 1
ven ensrc 0 {{vdd}}

.control
foreach code {codes}
  alterparam code=$code
  reset
  op
  let offset = v(lp)-v(vcm)
  let supply = -i(vdd)-5u
  echo "trim_op $code $&offset $&supply"
  ac dec 40 10k 50meg
  write ac_raw_$code v(lp)
end
.endc
.end
"""

class TrimError(RuntimeError):
    pass


def _ngspice(folder, name, text):
    (folder / name).write_text(text)
    return spice.run(folder, name, SPICEINIT)


def operating_points(log):
    """{code: (lp less vcm, supply current less the reference)} of each
    trim_op line."""
    points = {}
    for line in log.splitlines():
        parts = line.split()
        if parts[:1] == ["trim_op"]:
            if len(parts) != 4:
                raise TrimError(f"unparsed operating-point line '{line}'")
            points[int(parts[1])] = (float(parts[2]), float(parts[3]))
    return points


def sweep(folder, header, netlist):
    text = SWEEP_DECK.format(header=header, netlist=netlist, root=ROOT, codes=" ".join(str(code) for code in CODES))
    points = operating_points(_ngspice(folder, "trim_sweep.sp", text))
    curve = []
    unfitted = {}
    for code in CODES:
        if code not in points:
            raise TrimError(f"no operating point reported for code {code}")
        offset, supply = points[code]
        if abs(offset) > OFFSET_LIMIT_V:
            raise TrimError(f"code {code}: lp sits {1000 * offset:.0f} mV from vcm, a wrong operating point")
        plot = rawfile.read_one(folder / f"ac_raw_{code}")
        try:
            f0, q, gain, _ = measure.fit_lowpass(plot["frequency"].real, plot["v(lp)"])
        except measure.MeasureError as error:
            unfitted[code] = str(error)
            continue
        curve.append((code, f0, q, gain, offset, supply * 1e6))
    return usable_curve(curve, unfitted)


def usable_curve(curve, unfitted):
    """The fitted codes, after checking that the codes whose response could
    not be fitted cannot matter to trim: they must be the lowest codes, and
    the first fitted code must lie below the untrimmed range, so that f0
    rising with code keeps every unfitted one below it too. At the lowest
    codes I_B is small against the fixed class-A currents, and mismatch
    there can take the response far from second order."""
    if not unfitted:
        return curve
    if not curve:
        raise TrimError("no code could be fitted")
    first = curve[0][0]
    for code, error in sorted(unfitted.items()):
        if code > first:
            raise TrimError(f"code {code}: {error}")
    if curve[0][1] >= TRIM_RANGE_HZ[0]:
        code = max(unfitted)
        raise TrimError(f"code {code}: {unfitted[code]}, and code {first} above it already reaches {curve[0][1] / 1e6:.3g} MHz")
    return curve


def q_at(curve, code):
    """Q of the fitted curve's row at code, the code that the part runs at."""
    for row in curve:
        if row[0] == code:
            return row[2]
    raise TrimError(f"code {code} is not on the fitted curve")


def deck_at_code(folder, bench, code, header, netlist):
    """Writes the bench deck benches/BENCH.sp into folder with the corner's
    header and netlist and the tuning code set, and runs it."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text().replace("$ROOT", str(ROOT))
    title, _, body = text.partition("\n")
    fixture = f".include {ROOT}/benches/fixture.inc\n"
    if fixture not in body:
        raise TrimError(f"benches/{bench}.sp does not include the fixture")
    body = body.replace(fixture, f"{fixture}.param code={code}\n")
    name = f"{bench}_trimmed.sp"
    return _ngspice(folder, name, f"{title}\n.include {header}\n.include {netlist}\n{body}")


def trimmed_code(folder, header, netlist):
    curve = sweep(folder, header, netlist)
    code, best = measure.pick_trim_code([row[0] for row in curve], [row[1] for row in curve], TARGET_HZ)
    with open(folder / "tuning_curve.csv", "w") as handle:
        handle.write("code,f0_hz,q,gain,lp_offset_v,supply_ua\n")
        for row in curve:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")
    return code, best, curve


ERRORS = (TrimError, spice.SpiceError, measure.MeasureError, rawfile.RawFileError, KeyError, OSError)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        code, best, curve = trimmed_code(folder, header, netlist)
        deck_at_code(folder, "thd", code, header, netlist)
        deck_at_code(folder, "noise", code, header, netlist)
        # at low codes the integrators charge slowest from power-down
        deck_at_code(folder, "wake", code, header, netlist)
        figures = {**post.thd(folder), **post.noise(folder), **post.wake(folder)}
    except ERRORS as error:
        sys.stderr.write(f"trim: {error}\n")
        return 1

    f0 = np.array([row[1] for row in curve])
    q = np.array([row[2] for row in curve])
    usable = (f0 >= TRIM_RANGE_HZ[0]) & (f0 <= TRIM_RANGE_HZ[1])
    if not usable.any():
        sys.stderr.write("trim: no code puts f0 within the untrimmed range\n")
        return 1
    print(f"code = {code}")
    print(f"lp_f0_mhz = {best / 1e6:.6g}")
    print(f"lp_q = {q_at(curve, code):.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"lp_q_min = {q[usable].min():.6g}")
    print(f"lp_q_max = {q[usable].max():.6g}")
    print(f"lp_q_all_min = {q.min():.6g}")
    print(f"lp_q_all_max = {q.max():.6g}")
    print(f"lowest_fitted_code = {curve[0][0]}")
    print(f"f0_lowest_fitted_mhz = {f0[0] / 1e6:.6g}")
    print(f"f0_code31_mhz = {f0[-1] / 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
