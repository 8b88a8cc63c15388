import os
import sys
from pathlib import Path

import numpy as np

from . import measure, rawfile, spice

ROOT = Path(__file__).resolve().parent.parent
CODES = range(32)
TARGET_HZ = 1e6
# codes whose f0 lies in the untrimmed range are the ones trim can need
TRIM_RANGE_HZ = (0.7e6, 1.3e6)
OFFSET_LIMIT_V = 0.05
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
  echo "trim_op $code $&offset"
  ac dec 40 10k 50meg
  write ac_raw_$code v(lp)
end
.endc
.end
"""

THD_DECK = """musbiquad thd at the trimmed code
.include {header}
.include {netlist}
.include {root}/ip/musbiquad.sp
.include {root}/benches/fixture.inc
.param code={code}

vsrc src 0 dc {{vcm}} sin({{vcm}} 0.5 100k)
ven ensrc 0 {{vdd}}

.save v(lp)
.control
op
tran 5n 100u 0 5n
write thd_trimmed.raw v(lp)
.endc
.end
"""


class TrimError(RuntimeError):
    pass


def _ngspice(folder, name, text):
    (folder / name).write_text(text)
    return spice.run(folder, name, SPICEINIT)


def operating_points(log):
    offsets = {}
    for line in log.splitlines():
        parts = line.split()
        if parts[:1] == ["trim_op"]:
            if len(parts) != 3:
                raise TrimError(f"unparsed operating-point line '{line}'")
            offsets[int(parts[1])] = float(parts[2])
    return offsets


def sweep(folder, header, netlist):
    text = SWEEP_DECK.format(header=header, netlist=netlist, root=ROOT, codes=" ".join(str(code) for code in CODES))
    offsets = operating_points(_ngspice(folder, "trim_sweep.sp", text))
    curve = []
    for code in CODES:
        if code not in offsets:
            raise TrimError(f"no operating point reported for code {code}")
        if abs(offsets[code]) > OFFSET_LIMIT_V:
            raise TrimError(f"code {code}: lp sits {1000 * offsets[code]:.0f} mV from vcm, a wrong operating point")
        plot = rawfile.read_one(folder / f"ac_raw_{code}")
        try:
            f0, q, gain, _ = measure.fit_lowpass(plot["frequency"].real, plot["v(lp)"])
        except measure.MeasureError as error:
            raise TrimError(f"code {code}: {error}") from None
        curve.append((code, f0, q, gain, offsets[code]))
    return curve


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        curve = sweep(folder, header, netlist)
        codes = [row[0] for row in curve]
        f0 = [row[1] for row in curve]
        code, best = measure.pick_trim_code(codes, f0, TARGET_HZ)
        _ngspice(folder, "thd_trimmed.sp", THD_DECK.format(header=header, netlist=netlist, root=ROOT, code=code))
        plot = rawfile.read_one(folder / "thd_trimmed.raw")
        thd = measure.thd_dbc(plot["time"].real, plot["v(lp)"].real, 100e3, 5)
    except (TrimError, spice.SpiceError, measure.MeasureError, rawfile.RawFileError, KeyError, OSError) as error:
        sys.stderr.write(f"trim: {error}\n")
        return 1

    with open(folder / "tuning_curve.csv", "w") as handle:
        handle.write("code,f0_hz,q,gain,lp_offset_v\n")
        for row in curve:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")
    q = np.array([row[2] for row in curve])
    usable = (np.array(f0) >= TRIM_RANGE_HZ[0]) & (np.array(f0) <= TRIM_RANGE_HZ[1])
    if not usable.any():
        sys.stderr.write("trim: no code puts f0 within the untrimmed range\n")
        return 1
    print(f"code = {code}")
    print(f"lp_f0_mhz = {best / 1e6:.6g}")
    print(f"thd_dbc = {thd:.6g}")
    print(f"lp_q_min = {q[usable].min():.6g}")
    print(f"lp_q_max = {q[usable].max():.6g}")
    print(f"lp_q_all_min = {q.min():.6g}")
    print(f"lp_q_all_max = {q.max():.6g}")
    print(f"f0_code0_mhz = {f0[0] / 1e6:.6g}")
    print(f"f0_code31_mhz = {f0[-1] / 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
