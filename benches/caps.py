"""Capacitor bench of lpf5_caps: each capacitor of the extracted block against its unit count times the unit

Run by signoff once for each corner, from the project's root, with SIGNOFF_NETLIST naming the extracted block and
SIGNOFF_HEADER the corner's model includes. The unit's value at the corner comes from the kit's area and perimeter
capacitance of cap_mim_m3_1 in the capacitor-corner file that the header includes. A capacitor's extracted value is
the MIM units between its two nets, at the same area and perimeter capacitance, plus every wiring capacitance
between those two nets. Prints one line per capacitor and cap_error_pct, the largest error in either sense.
"""
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rotaxa import filter_netlist, tuning  # noqa: E402

DEVICE = "sky130_fd_pr__cap_mim_m3_1"
CELL = "lpf5_caps"
SYNTHESIS = "build/synth/lpf5/synth.json"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "": 1.0}


class BenchError(ValueError):
    pass


def number(text):
    """A SPICE number with an optional scale letter"""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnum]?)", text.strip().lower())
    if not match or match.group(2) == "meg":
        raise BenchError(f"not a number: {text!r}")
    value = float(match.group(1)) * SCALE[match.group(2)]
    if not math.isfinite(value):
        raise BenchError(f"not a finite number: {text!r}")
    return value


def read_netlist(text, cell=CELL):
    """MIM units (top, bottom, w um, l um) and wiring capacitors (a, b, farad) of one subcircuit"""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise BenchError("a continuation line comes first")
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    inside, found, units, wires, ports = False, False, [], [], set()
    for line in lines:
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            if inside:
                ports = set(fields[2:])
            found = found or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head.startswith("x"):
            nets = [f for f in fields[1:] if "=" not in f]
            params = dict(f.lower().split("=", 1) for f in fields[1:] if "=" in f)
            if len(nets) != 3 or nets[2] != DEVICE or "w" not in params or "l" not in params:
                raise BenchError(f"not a {DEVICE} unit with w and l: {line}")
            units.append((nets[0], nets[1], number(params["w"]), number(params["l"])))
        elif head.startswith("c"):
            if len(fields) != 4:
                raise BenchError(f"a capacitor line that is not 'name a b value': {line}")
            wires.append((fields[1], fields[2], number(fields[3])))
        elif head.startswith("r") and len(fields) == 4 and not ports & set(fields[1:3]):
            # the extraction's ties of the untied substrate, which touch no capacitor's net
            number(fields[3])
        else:
            raise BenchError(f"a line of the extracted block that this bench does not read: {line}")
    if not found:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    if not units:
        raise BenchError(f"no {DEVICE} unit in {cell}")
    return units, wires


def corner_mim(header_text):
    """Area and perimeter capacitance from the capacitor-corner file that a deck header includes"""
    files = re.findall(r"^\s*\.(?:include|lib)\s+['\"]?(\S*?__lin\.spice)['\"]?", header_text,
                       re.MULTILINE | re.IGNORECASE)
    if len(set(files)) != 1:
        raise BenchError(f"the header includes {len(set(files))} capacitor-corner files, not one")
    try:
        return tuning.read_mim(files[0])
    except tuning.TuningError as error:
        raise BenchError(str(error)) from None


def capacitors(synthesis_path):
    """(name, net a, net b, units) for each capacitor, each half of a bridging capacitor on its own"""
    document = filter_netlist.read_synthesis(synthesis_path)
    rows = []
    for capacitor in filter_netlist.capacitors(document, synthesis_path):
        pairs = {}
        for instance in capacitor["instances"]:
            key = tuple(sorted((instance["top"], instance["bottom"])))
            pairs[key] = pairs.get(key, 0) + 1
        for (a, b), count in pairs.items():
            rows.append((capacitor["name"], a, b, count))
    return rows, document["unit"]["side_um"]


def errors(rows, side_um, units, wires, area, perimeter):
    """Per capacitor: expected and extracted farad and the error in percent"""
    unit = tuning.unit_farad(side_um, area, perimeter)
    results = []
    for name, a, b, count in rows:
        pair = {a, b}
        mim = sum(tuning.mim_farad(w, l, area, perimeter) for top, bottom, w, l in units if {top, bottom} == pair)
        wiring = sum(value for x, y, value in wires if {x, y} == pair)
        expected = count * unit
        extracted = mim + wiring
        results.append({"name": name, "nets": f"{a}-{b}", "units": count, "expected": expected,
                        "extracted": extracted, "error_pct": (extracted - expected) / expected * 100})
    return unit, results


def worst(results):
    """The result of the largest error in either sense"""
    if not results:
        raise BenchError("no capacitor to compare")
    return max(results, key=lambda result: abs(result["error_pct"]))


def main():
    try:
        netlist = os.environ.get("SIGNOFF_NETLIST")
        header = os.environ.get("SIGNOFF_HEADER")
        if not netlist or not header:
            raise BenchError("SIGNOFF_NETLIST and SIGNOFF_HEADER must name the extracted block and the corner's header")
        texts = []
        for path in (netlist, header):
            try:
                texts.append(Path(path).read_text())
            except OSError as error:
                raise BenchError(f"{path}: cannot be read ({error.strerror})") from None
        units, wires = read_netlist(texts[0])
        area, perimeter = corner_mim(texts[1])
        rows, side_um = capacitors(os.environ.get("CAPS_SYNTHESIS", SYNTHESIS))
        unit, results = errors(rows, side_um, units, wires, area, perimeter)
    except (BenchError, filter_netlist.NetlistError) as error:
        print(f"caps: failed: {error}")
        return 1
    print(f"caps: unit {side_um:.2f} um square, {unit * 1e15:.3f} fF at {area * 1e15:.4g} fF/um2 and "
          f"{perimeter * 1e15:.4g} fF/um")
    for result in results:
        print(f"caps: {result['name']} {result['nets']}: {result['units']} units, {result['expected'] * 1e15:.2f} fF "
              f"expected, {result['extracted'] * 1e15:.2f} fF extracted, {result['error_pct']:+.3f}%")
    print(f"cap_error_pct = {abs(worst(results)['error_pct']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
