"""Hand figures against ngspice"""

import argparse
import math
import sys
from pathlib import Path

from .. import spice
from .process_fit import CORNERS
from .sizing import (buffer_transconductance, corner_passives, operate, output_resistance,
                     sized)

FACTOR = 2.0
BUFFER_FACTOR = 1.5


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
    """Every sized device alone, at its hand VGS and VDS."""
    process, temp, _ = CORNERS[corner]
    points = hand_points(sizing, corner)
    lines = [f"* sized devices at their hand bias, {corner}",
             f".lib cornerMOSlv.lib mos_{process}", f".temp {temp}"]
    probes = []
    for name, device in sizing.devices.items():
        point = points[name]
        sign = 1 if device.device.endswith("nmos") else -1
        lines += [f"Vd{name} d{name} 0 {sign * point.vds:.6g}",
                  f"Vg{name} g{name} 0 {sign * point.vgs:.6g}",
                  instance(name, device, f"d{name}", f"g{name}", "0")]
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
        rows.append((name, device.current, row[f"{name}_id"], points[name].gm, row[f"{name}_gm"]))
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare hand figures with ngspice")
    parser.add_argument("--design", default="designs/opamp.toml")
    parser.add_argument("--work", default="build/versus")
    args = parser.parse_args(argv)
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
