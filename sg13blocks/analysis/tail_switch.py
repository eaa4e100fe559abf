"""Output-device currents of the follower across its range, and the steered tail"""

import argparse
import math
import sys
from pathlib import Path

from .. import benches, spice
from ..design import DesignError
from .process_fit import CORNERS
from .sizing import operate, sized
from .versus import BUFFER_FACTOR, within

LEVELS = (0.2, 0.5, 0.8)
MIDDLE = 0.5

# The output devices' summed current at an edge may differ from the middle's by this share
LIMIT = 0.30

# Cell of each probed device and the drain port of its fingers
PROBES = {"m8": ("mirror_source", "DM8"), "m9": ("mirror_sink", "DM9"),
          "steered": ("mirror_steer", "DMS2")}

BENCH = """* Output-device currents of the follower at three levels
Vdd vdd 0 {{vdd}}
Ibias vdd ibias 20u
Vinp inp 0 0.5
Vcm cm 0 0.5
Rload out cm 2k
Cload out cm 2p
Xop inp out out out ibias vdd 0 opamp

.control
set noaskquit
set num_threads=1
foreach level {levels}
  alter vinp dc=$level
  op
{sums}
  echo "level level=$level out=$&v(out) {echoes}"
end
.endc
.end
"""


class CheckError(RuntimeError):
    """A tail-switch run that can't be made or read, or a figure out of its bound."""


def cell_instance(top_text, cell):
    """Instance name of the one line of the top subcircuit that places a cell."""
    found = [line.split()[0] for line in benches.logical_lines(top_text)
             if line[0] in "xX" and line.split()[-1] == cell]
    if len(found) != 1:
        raise CheckError(f"the op amp places {cell} {len(found)} times, where one was expected")
    return found[0].lower()


def finger_names(cell_text, drain):
    """Instance names of the fingers of a cell whose drain is the given port."""
    names = [line.split()[0].lower() for line in benches.logical_lines(cell_text)
             if line[0] in "xX" and line.split()[1] == drain]
    if not names:
        raise CheckError(f"no finger has its drain on {drain}")
    return names


def probe_lines(folder=benches.NETLISTS):
    """ngspice lines that sum each probed device's finger currents, and their echo fields."""
    folder = Path(folder)
    top = folder / f"{benches.TOP}.spice"
    if not top.is_file():
        raise CheckError(f"netlist {top} is missing")
    top_text = top.read_text()
    sums, echoes = [], []
    for name, (cell, drain) in PROBES.items():
        path = folder / f"{cell}.spice"
        if not path.is_file():
            raise CheckError(f"netlist {path} is missing")
        text = path.read_text()
        device = "sg13_lv_pmos" if "sg13_lv_pmos" in text else "sg13_lv_nmos"
        where = cell_instance(top_text, cell)
        sums.append(f"  let {name}=0")
        for finger in finger_names(text, drain):
            sums.append(f"  let {name}={name}+abs(@n.xop.{where}.{finger}.n{device}[ids])")
        echoes.append(f"{name}=$&{name}")
    return sums, echoes


def deck(corner, folder=benches.NETLISTS):
    sums, echoes = probe_lines(folder)
    text = BENCH.format(levels=" ".join(f"{level:g}" for level in LEVELS),
                        sums="\n".join(sums), echoes=" ".join(echoes))
    return benches.assemble(text, corner, folder=folder, name="the tail-switch bench")


def read_levels(stdout):
    """One row of figures per level, every level present and every figure a finite number."""
    try:
        rows = spice.values(stdout, "level")
    except spice.SpiceError as error:
        raise CheckError(str(error)) from None
    found = {}
    for row in rows:
        for key in ("level", "out", *PROBES):
            value = row.get(key)
            if not isinstance(value, float) or not math.isfinite(value):
                raise CheckError(f"the run printed no number for {key} in {row}")
        found[round(row["level"], 6)] = row
    missing = [level for level in LEVELS if round(level, 6) not in found]
    if missing:
        raise CheckError(f"the run printed no row at {', '.join(f'{m:g} V' for m in missing)}")
    return [found[round(level, 6)] for level in LEVELS]


def edge_ratios(rows):
    """Summed output-device current at each level over its value at the middle level."""
    middle = [row for row in rows if math.isclose(row["level"], MIDDLE)]
    if len(middle) != 1:
        raise CheckError(f"no single row at {MIDDLE:g} V")
    total = middle[0]["m8"] + middle[0]["m9"]
    if total <= 0:
        raise CheckError("the output devices carry no current at the middle level")
    return {row["level"]: (row["m8"] + row["m9"]) / total for row in rows}


def worst_edge(ratios):
    """The level whose ratio lies furthest from 1, and that ratio."""
    level = max(ratios, key=lambda key: (abs(ratios[key] - 1), key))
    return level, ratios[level]


def run(corner, work, folder=benches.NETLISTS):
    stdout = spice.run_deck(deck(corner, folder), Path(work) / corner, "tail_switch")
    return read_levels(stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the tail switch across the range")
    parser.add_argument("--design", default="designs/opamp.toml")
    parser.add_argument("--work", default="build/tail_switch")
    args = parser.parse_args(argv)
    failures = 0
    try:
        design = sized(args.design)
        for corner in CORNERS:
            rows = run(corner, args.work)
            ratios = edge_ratios(rows)
            for row in rows:
                print(f"{corner}: OUT {row['out']:.3f} V  M8 {row['m8'] * 1e6:7.1f} uA  "
                      f"M9 {row['m9'] * 1e6:7.1f} uA  sum {ratios[row['level']]:.3f} of 0.5 V  "
                      f"steered {row['steered'] * 1e6:6.1f} uA")
            level, ratio = worst_edge(ratios)
            good = abs(ratio - 1) <= LIMIT
            failures += not good
            print(f"{corner}: widest edge {level:g} V at {ratio:.3f} of 0.5 V, "
                  f"{'ok' if good else 'OFF'} (within {LIMIT:.0%})")

            # The switch steers the NMOS tail at the bottom edge
            hand = operate(design, corner, "low")["MS2"].current
            steered = rows[0]["steered"]
            good = steered > 0 and within(hand, steered, BUFFER_FACTOR)
            failures += not good
            print(f"{corner}: steered at {LEVELS[0]:g} V hand {hand * 1e6:.1f} uA ngspice "
                  f"{steered * 1e6:.1f} uA {'ok' if good else 'OFF'}")
    except (CheckError, DesignError, spice.SpiceError, benches.BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"{failures} figures off")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
