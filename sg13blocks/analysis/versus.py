"""Hand figures against ngspice"""

import argparse
import math
import sys
from dataclasses import replace
from pathlib import Path

from .. import build, kit, spice
from ..design import DesignError
from ..layout import capacitor, resistor
from . import process, schematic_table
from .process_fit import CORNERS
from .schematic_table import TableError
from .sizing import (buffer_transconductance, corner_passives, operate, output_resistance,
                     predict, sized)

FACTOR = 2.0
BUFFER_FACTOR = 1.5

# The whole op amp against its schematic benches: specification row, predicted figure, unit,
# how the two are compared and the bound. A ratio bound is the largest |hand / ngspice - 1|,
# a difference bound the largest |hand - ngspice|; a figure past its bound fails.
WHOLE = (
    ("idd", "idd_ma", "mA", "ratio", 0.10),
    ("gain", "gain_db", "dB", "difference", 2.0),
    ("ugf", "ugf_mhz", "MHz", "ratio", 0.10),
    ("pm", "pm_deg", "deg", "difference", 5.0),
    ("rout", "rout_ohm", "Ohm", "ratio", 0.10),
    ("buffer_pm", "buffer_pm_deg", "deg", "difference", 5.0),
    ("noise", "vn_nv", "nV/rtHz", "ratio", 0.20),
    ("psrr", "psrr_db", "dB", "difference", 6.0),
)

# The offset sigma against that of the 300-sample mismatch run at tt; 30 samples alone carry
# about 13 percent of sampling error
OFFSET = ("offset", "vos_3sigma_mv", "mV", "ratio", 0.25)
WHOLE_COMMAND = "python3 -m sg13blocks.analysis.versus"
WHOLE_BEGIN = ".. whole op amp begin"
WHOLE_END = ".. whole op amp end"

# Cells drawn from the passives of the sizing, and the field of the Sizing each one sets
PASSIVES = (("res_rz", "rz"), ("cap_cc", "cc"), ("res_lag", "lag_resistance"),
            ("cap_lag", "lag_capacitance"))


def within(hand, simulated, factor):
    """True when the ratio of hand and simulated, either way, stays under the factor."""
    for value in (hand, simulated):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or \
                not math.isfinite(value):
            raise ValueError(f"{value!r} is not a finite number")
    if hand <= 0 or simulated <= 0:
        raise ValueError(f"figures must be positive, got {hand!r} and {simulated!r}")
    if factor <= 1:
        raise ValueError(f"factor {factor!r} must exceed 1")
    # A ratio of exactly the factor fails, so that a doubled figure is caught at 2
    return max(simulated / hand, hand / simulated) < factor


def widest(pairs):
    """The (name, hand, simulated) entry whose ratio is furthest from 1, either way."""
    return max(pairs, key=lambda entry: (abs(math.log(entry[2] / entry[1])), entry[0]))


def instance(name, device, drain, gate, source, bulk=None):
    bulk = source if bulk is None else bulk
    return (f"X{name} {drain} {gate} {source} {bulk} {device.device} "
            f"w={device.width:.4g}u l={device.length:.4g}u ng={device.fingers}")


def hand_points(sizing, corner):
    """Quiescent point of every device; the switch devices, idle there, at the bottom edge."""
    points = operate(sizing, corner)
    low = operate(sizing, corner, "low")
    return {name: point if point.current > 0 else low[name] for name, point in points.items()}


def device_deck(sizing, corner):
    """Every sized device alone, at its hand VGS, VDS and VSB."""
    process, temp, _ = CORNERS[corner]
    points = hand_points(sizing, corner)
    lines = [f"* sized devices at their hand bias, {corner}",
             f".lib cornerMOSlv.lib mos_{process}", f".temp {temp}"]
    probes = []
    for name, device in sizing.devices.items():
        point = points[name]
        sign = 1 if device.device.endswith("nmos") else -1
        # A source above its bulk in the op amp has its bulk below the source here
        lines += [f"Vd{name} d{name} 0 {sign * point.vds:.6g}",
                  f"Vg{name} g{name} 0 {sign * point.vgs:.6g}",
                  f"Vb{name} b{name} 0 {-sign * point.vsb:.6g}",
                  instance(name, device, f"d{name}", f"g{name}", "0", f"b{name}")]
        probes.append(f"{name}_id=$&{name}_id {name}_gm=$&{name}_gm")
    lets = []
    for name, device in sizing.devices.items():
        model = f"@n.x{name.lower()}.n{device.device}"
        lets += [f"let {name}_id=abs({model}[ids])", f"let {name}_gm={model}[gm]"]
    lines += [".control", "set noaskquit", "set num_threads=1", "op", *lets,
              "echo \"device " + " ".join(probes) + "\"", ".endc", ".end", ""]
    return "\n".join(lines)


def device_figures(sizing, corner, folder):
    text = spice.run_deck(device_deck(sizing, corner), Path(folder) / f"devices_{corner}",
                          "devices")
    row = spice.values(text, "device")[0]
    points = hand_points(sizing, corner)
    rows = []
    for name, device in sizing.devices.items():
        for key in (f"{name}_id", f"{name}_gm"):
            if not isinstance(row.get(key), float):
                raise spice.SpiceError(f"{corner}: no number for {key} in the operating point")
        rows.append((name, points[name].current, row[f"{name}_id"], points[name].gm,
                     row[f"{name}_gm"]))
    return rows


def buffer_deck(sizing, corner):
    """Both error pairs, the diodes, the fold and both output paths, with ideal tails and bleeds.

    Copy a measures A G as the short-circuit output current per volt at the input, with the
    output held at AC ground by a large capacitor. Copy b measures the output resistance with
    1 A of AC into the output and no load.
    """
    process, temp, _ = CORNERS[corner]
    devices = sizing.devices
    values = corner_passives(sizing, corner)
    vdd, vcm = sizing.inputs.vdd, sizing.inputs.vcm
    body = [
        ".subckt buffer in out vdd",
        f"Itail vdd tail {2 * devices['MA1'].current:.6g}",
        instance("MA1", devices["MA1"], "d3", "in", "tail", "vdd"),
        instance("MA2", devices["MA2"], "d4", "out", "tail", "vdd"),
        f"Itailn sn 0 {2 * devices['MA5'].current:.6g}",
        instance("MA5", devices["MA5"], "p", "in", "sn", "0"),
        instance("MA6", devices["MA6"], "q", "out", "sn", "0"),
        instance("MA7", devices["MA7"], "q", "q", "vdd"),
        instance("MA8", devices["MA8"], "d3", "q", "vdd"),
        instance("MA3", devices["MA3"], "d3", "d3", "0"),
        instance("MA4", devices["MA4"], "d4", "d4", "0"),
        f"Ibleed3 d3 0 {devices['MBL3'].current:.6g}",
        f"Ibleed4 d4 0 {devices['MBL4'].current:.6g}",
        instance("MN", devices["MN"], "p", "d4", "0"),
        instance("MP", devices["MP"], "p", "p", "vdd"),
        instance("M9", devices["M9"], "out", "d3", "0"),
        instance("M8", devices["M8"], "out", "p", "vdd"),
    ]
    if values["lag_capacitance"] > 0:
        for node, rail in (("d3", "0"), ("p", "vdd")):
            body += [f"Rlag{node} {node} lag{node} {values['lag_resistance']:.6g}",
                     f"Clag{node} lag{node} {rail} {values['lag_capacitance']:.6g}"]
    body.append(".ends")
    return "\n".join([
        f"* buffer A G and Rout against the hand figures, {corner}",
        f".lib cornerMOSlv.lib mos_{process}", f".temp {temp}",
        *body,
        f"Vdd vdd 0 {vdd}",
        f"Vina ina 0 {vcm} ac 1",
        "Xa ina outa vdd buffer",
        "Vsense outa held 0",
        "Chold held 0 1",
        f"Vinb inb 0 {vcm}",
        "Xb inb outb vdd buffer",
        "Iout 0 outb dc 0 ac 1",
        ".control", "set noaskquit", "set num_threads=1",
        "ac lin 1 1meg 1meg",
        "let ag=real(i(vsense))",
        "let rout=abs(v(outb))",
        "print ag rout",
        "echo \"buffer ag=$&ag rout=$&rout\"",
        ".endc", ".end", ""])


def buffer_figures(sizing, corner, folder):
    text = spice.run_deck(buffer_deck(sizing, corner), Path(folder) / f"buffer_{corner}",
                          "buffer")
    row = spice.values(text, "buffer")[0]
    for key in ("ag", "rout"):
        if not isinstance(row.get(key), float):
            raise spice.SpiceError(f"{corner}: no number for {key} in the buffer run")
    points = operate(sizing, corner)
    return {"ag": (buffer_transconductance(sizing, points), row["ag"]),
            "rout": (output_resistance(sizing, points, corner), row["rout"])}


def built(path="designs/opamp.toml"):
    """The sizing with each passive as its cell draws it: whole rppd segments and whole
    cap_cmim units, at the typical corner."""
    sizing = sized(path)
    design = build.load_design(path)
    values = {}
    for cell, field in PASSIVES:
        params, module = build.params_for(design, cell, path)
        if module is resistor:
            _, _, total = resistor.validate(params)
        elif module is capacitor:
            count, _, _, _, _, each = capacitor.validate(params)
            total = count * each
        else:
            raise DesignError(f"cell {cell} is drawn by {module.__name__}, not by the resistor "
                              "or the capacitor generator")
        values[field] = total
    inputs = replace(sizing.inputs, cc=values.pop("cc"))
    return replace(sizing, inputs=inputs, **values)


def agrees(kind, bound, hand, simulated):
    """True when the hand figure lies within the bound of the simulated one."""
    for value in (hand, simulated):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or \
                not math.isfinite(value):
            raise ValueError(f"{value!r} is not a finite number")
    if kind == "ratio":
        if simulated <= 0 or hand <= 0:
            raise ValueError(f"a ratio needs positive figures, got {hand!r} and {simulated!r}")
        return abs(hand / simulated - 1) <= bound
    if kind == "difference":
        return abs(hand - simulated) <= bound
    raise ValueError(f"unknown comparison {kind!r}")


def read_benches(paths):
    """Schematic figures of the WHOLE rows by (row, corner), from one or more values.csv."""
    found = {}
    units = {row: unit for row, _, unit, _, _ in WHOLE}
    for path in paths:
        # Each file holds the rows of its bench, each at every corner
        for key, value in schematic_table.read_values(path, units, every=False).items():
            if key in found and found[key] != value:
                raise TableError(f"{key[0]} at {key[1]} is given twice, as {found[key]:g} and "
                                 f"{value:g}")
            found[key] = value
    missing = [f"{row} at {corner}" for row in units for corner in CORNERS
               if (row, corner) not in found]
    if missing:
        raise TableError(f"the values files hold no schematic figure for {', '.join(missing)}")
    return found


def whole_rows(predictions, benches):
    """(corner, row, unit, hand, ngspice, ratio or difference, kind, bound, agrees) per figure."""
    rows = []
    for corner in CORNERS:
        figures = predictions[corner]
        for row, key, unit, kind, bound in WHOLE:
            hand, simulated = figures[key], benches[row, corner]
            good = agrees(kind, bound, hand, simulated)
            measure = hand / simulated if kind == "ratio" else hand - simulated
            rows.append((corner, row, unit, hand, simulated, measure, kind, bound, good))
    return rows


def bound_text(kind, bound):
    return f"within {bound * 100:g} %" if kind == "ratio" else f"within {bound:g}"


def whole_table(rows):
    """The comparison as plain text, one block per corner."""
    lines = []
    for corner in CORNERS:
        lines.append(f"{corner}: {'figure':10s} {'unit':4s} {'hand':>9s} {'ngspice':>9s} "
                     f"{'hand/ngspice or hand-ngspice':>29s}  bound")
        for where, row, unit, hand, simulated, measure, kind, bound, good in rows:
            if where != corner:
                continue
            shown = f"ratio {measure:.3f}" if kind == "ratio" else f"difference {measure:+.2f}"
            lines.append(f"{corner}: {row:10s} {unit:4s} {hand:9.4g} {simulated:9.4g} "
                         f"{shown:>29s}  {bound_text(kind, bound)}{'' if good else '  OFF'}")
    return "\n".join(lines)


def whole_block(rows, source, revision):
    """The comparison as the document's generated block."""
    lines = [f"{WHOLE_BEGIN} (generated by {WHOLE_COMMAND} --document, do not edit)", "",
             f"Hand figures of the op amp as built against the schematic benches of {source}, "
             f"in the checkout at commit {revision}. A figure marked (off) lies past its bound.",
             ""]
    for corner in CORNERS:
        lines += [f"{corner}:", "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Figure", "     - Unit", "     - Hand", "     - ngspice",
                  "     - Hand / ngspice or hand - ngspice", "     - Bound"]
        for where, row, unit, hand, simulated, measure, kind, bound, good in rows:
            if where != corner:
                continue
            shown = f"{measure:.3f}" if kind == "ratio" else f"{measure:+.2f}"
            lines += [f"   * - {row}", f"     - {unit}", f"     - {hand:.4g}",
                      f"     - {simulated:.4g}", f"     - {shown}{'' if good else ' (off)'}",
                      f"     - {bound_text(kind, bound)}"]
        lines.append("")
    lines.append(WHOLE_END)
    return "\n".join(lines) + "\n"


def whole(design, values, document=None):
    """Compare the op amp as built with its benches; print the table and, when asked, write it
    into the document. Returns the number of figures past their bounds."""
    sizing = built(design)
    predictions = {corner: predict(sizing, corner).figures for corner in CORNERS}
    rows = whole_rows(predictions, read_benches(values))
    print(whole_table(rows), flush=True)
    off = sum(not row[-1] for row in rows)
    if document is not None:
        document = Path(document)
        if not document.is_file():
            raise TableError(f"document {document} is missing")
        source = ", ".join(str(Path(path).parent.parent) for path in values)
        block = whole_block(rows, source, schematic_table.commit())
        document.write_text(schematic_table.replace_between_markers(
            document.read_text(), block, WHOLE_BEGIN, WHOLE_END))
        print(f"wrote the comparison into {document}", flush=True)
    return off


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare hand figures with ngspice")
    parser.add_argument("--design", default="designs/opamp.toml")
    parser.add_argument("--work", default="build/versus")
    parser.add_argument("--values", nargs="+", help="values.csv of signoff sim runs of the "
                        "loop, rout, supply and buffer benches on the schematic; with it, the "
                        "whole op amp is compared with them")
    parser.add_argument("--document", help="rst document whose generated comparison to rewrite")
    args = parser.parse_args(argv)
    if args.values:
        try:
            off = whole(args.design, args.values, args.document)
        except (TableError, DesignError, kit.KitError, process.ProcessError, ValueError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        print(f"{off} figures of the whole op amp past their bounds")
        return 1 if off else 0
    sizing = sized(args.design)
    failures = 0
    for corner in CORNERS:
        print(f"{corner}: device   Id hand   Id sim  gm hand   gm sim  (uA, uS)")
        rows = device_figures(sizing, corner, args.work)
        for name, id_hand, id_sim, gm_hand, gm_sim in rows:
            good = within(id_hand, id_sim, FACTOR) and within(gm_hand, gm_sim, FACTOR)
            failures += not good
            print(f"{corner}: {name:6s} {id_hand * 1e6:8.1f} {id_sim * 1e6:8.1f} "
                  f"{gm_hand * 1e6:8.1f} {gm_sim * 1e6:8.1f}  {'ok' if good else 'OFF'}")
        for label, columns in (("Id", (1, 2)), ("gm", (3, 4))):
            name, hand, simulated = widest([(row[0], row[columns[0]], row[columns[1]])
                                            for row in rows])
            print(f"{corner}: widest {label} ratio {simulated / hand:.2f} at {name}")
        buffer = buffer_figures(sizing, corner, args.work)
        for key, (hand, simulated) in buffer.items():
            good = within(hand, simulated, BUFFER_FACTOR)
            failures += not good
            print(f"{corner}: buffer {key} hand {hand:.4g} ngspice {simulated:.4g} "
                  f"{'ok' if good else 'OFF'}")
    print(f"{failures} figures off, where the ratio to ngspice must stay under {FACTOR:g} "
          f"for a device and under {BUFFER_FACTOR:g} for the buffer")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
