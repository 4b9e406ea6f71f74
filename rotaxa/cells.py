"""Transconductor and bias cell netlists and operating-point check"""
import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import netlist, ngspice
from .figures import MeasurementError
from .kits.characterise import CORNERS
from .sizing import CORNERS as SIZING_CORNERS
from .sizing import SizingError, cmfb_cut, predict, reference_budget, size

# a step of the reference's scale moves its current by about the scale to this power
CURRENT_EXPONENT = 1.3
CALIBRATION_STEPS = 4
CALIBRATION_TOLERANCE = 0.01
PARALLEL_RUNS = 2

GM_TOLERANCE = 0.10
# the equations are held to gm at tt; at the other corners gm is reported and the region gated
GM_CORNER = "tt"
OFF_CURRENT = 1e-8
PULL_CURRENT = 2e-6

# placement rows, bottom NMOS rows first
OTA_ROWS = [["m3a", "m1", "m2", "m3b"], ["m6a", "mra", "mrd", "mrb", "m6b"],
            ["m10a", "m8a", "m8b", "m9b", "m9a", "m10b"],
            ["m5a", "m4a", "m11", "m11c", "m12c", "m12", "m4b", "m5b"], ["mca", "mrp", "mcb"]]
BIAS_ROWS = [["n1", "n2", "s1", "s3"], ["rr", "g1", "rb"], ["nlim", "mv", "nlimg", "mvg", "nc1g", "ncg", "nfl"],
             ["nc1", "nm", "nvb", "m1v", "m6v", "mt", "m1w", "ncb"],
             ["p1", "p2"], ["p3", "pf"], ["pc", "pcb", "s2"], ["pcg", "pcv"],
             ["pm", "pv", "pn", "m5r", "m4r"]]


def write_netlists(sizing, folder, source):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for cell in (sizing.ota, sizing.bias, cmfb_cut(sizing.ota)):
        path = folder / f"{cell.name}.spice"
        path.write_text(netlist.render("cell.spice.j2", cell=cell, source=source))
        paths[cell.name] = path
    return paths


def layout_description(cell):
    """The cell as the layout writer takes it: total width and one finger per unit"""
    rows = OTA_ROWS if cell.name.startswith("gm_ota") else BIAS_ROWS
    names = {device.name for device in cell.devices}
    rows = [[name for name in row if name in names] for row in rows]
    rows = [row for row in rows if row]
    devices = [(d.name, d.model, round(d.w * d.m, 2), d.l, d.m, d.d, d.g, d.s, d.b) for d in cell.devices]
    capacitors = [(c.name, c.top, c.bottom, c.w, c.l) for c in cell.capacitors]
    return {"name": cell.name, "ports": list(cell.ports), "devices": devices, "rows": rows,
            "matched": list(cell.matched), "capacitors": capacitors}


def _library():
    root = os.environ.get("PDK_ROOT")
    kit = os.environ.get("PDK", "sky130A")
    if not root:
        raise SizingError("PDK_ROOT is not set, so the kit's models cannot be found")
    library = Path(root) / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SizingError(f"{library}: no such model library")
    return library


def _probes(sizing):
    probes = []
    for cell, prefix in ((sizing.ota, "xdut"), (sizing.bias, "xbias")):
        for device in cell.devices:
            for finger in range(1, device.m + 1):
                instance = f"x{device.name}" + (f"_{finger}" if device.m > 1 else "")
                probes.append({"cell": cell.name, "device": device.name, "finger": finger,
                               "path": f"{prefix}.{instance}", "model": device.model})
    return probes


def parse_operating_point(log, sizing):
    """Device sums and node voltages from the bench's echo lines; every device must appear"""
    devices, nodes = {}, {}
    expected = {(p["cell"], p["device"], p["finger"]) for p in _probes(sizing)}
    seen = set()
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("device", "node", "supply"):
            continue
        try:
            if fields[0] == "device" and len(fields) == 8:
                cell, name, finger = fields[1], fields[2], int(fields[3])
                values = [float(value) for value in fields[4:]]
                seen.add((cell, name, finger))
                entry = devices.setdefault((cell, name), {"id": 0.0, "gm": 0.0, "vds": values[2],
                                                          "vdsat": values[3]})
                entry["id"] += abs(values[0])
                entry["gm"] += values[1]
            elif fields[0] in ("node", "supply") and len(fields) == 3:
                nodes[fields[1]] = float(fields[2])
            else:
                raise ValueError
        except ValueError:
            raise MeasurementError(f"operating point: unreadable line '{line.strip()}'") from None
    missing = expected - seen
    if missing:
        raise MeasurementError(f"operating point: {len(missing)} device fingers missing, "
                               f"for example {sorted(missing)[0]}")
    for name in ("outp", "outn", "vcm", "idd"):
        if name not in nodes:
            raise MeasurementError(f"operating point: no value for {name}")
    return devices, nodes


def compare(sizing, predicted_rows, devices, gate_gm=True):
    """Rows of the report; a device out of its region or a gm more than 10% off fails"""
    roles = {(cell.name, d.name): d.role for cell in (sizing.ota, sizing.bias) for d in cell.devices}
    predicted = {(row["cell"], row["device"]): row for row in predicted_rows}
    rows = []
    for key, simulated in devices.items():
        role = roles[key]
        margin = abs(simulated["vds"]) - simulated["vdsat"]
        if role == "sat":
            # an idle device, such as the converter's at vtune 0 V, has no region to keep
            region_ok = margin >= 0 or simulated["id"] < OFF_CURRENT
        elif role == "triode":
            region_ok = margin < 0 or abs(simulated["vds"]) < 1e-3
        elif role == "off":
            region_ok = simulated["id"] < OFF_CURRENT
        elif role == "pull":
            region_ok = simulated["id"] < PULL_CURRENT
        else:
            region_ok = True
        row = {"cell": key[0], "device": key[1], "role": role, "id": simulated["id"], "gm": simulated["gm"],
               "margin": margin, "region_ok": region_ok, "id_pred": None, "gm_pred": None,
               "gm_error": None, "gm_ok": True}
        if key in predicted and role == "sat":
            row["id_pred"] = predicted[key]["id"]
            row["gm_pred"] = predicted[key]["gm"]
            row["margin_pred"] = predicted[key]["vds"] - predicted[key]["vdsat"]
            row["gm_error"] = simulated["gm"] / predicted[key]["gm"] - 1
            row["gm_ok"] = abs(row["gm_error"]) <= GM_TOLERANCE or not gate_gm
        rows.append(row)
    return rows


def run_deck(netlists, folder, template, conditions, **values):
    """A deck from its template in a fresh run folder beside copies of the netlists"""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for path in netlists.values():
        shutil.copy(path, folder / Path(path).name)
    process, vdd, temperature = conditions
    deck = folder / "run.sp"
    deck.write_text(netlist.render(template, library=_library(), process=process, temperature=temperature,
                                   vdd=vdd, **values))
    return ngspice.run(deck, folder)


def run_operating_point(sizing, netlists, folder, corner="tt", vtune=None):
    vtune = sizing.vtune_tuned if vtune is None else vtune
    log = run_deck(netlists, folder, "cell_op.sp.j2", CORNERS[corner], vtune=f"{vtune:.4f}", probes=_probes(sizing))
    return parse_operating_point(log, sizing)


def report(sizing, rows, nodes, corner, point):
    lines = [f"# Operating point against the sizing equations, {corner}, {point}", "",
             "Generated by python3 -m rotaxa size. Do not edit by hand.", ""]
    lines += [f"- {note}" for note in sizing.notes]
    lines += ["", f"Output common mode {nodes['outp']:.4f} V and {nodes['outn']:.4f} V against vcm "
              f"{nodes['vcm']:.4f} V; supply current {abs(nodes['idd']) * 1e6:.2f} uA.", "",
              "| Cell | Device | Role | Id (uA) | Id predicted | gm (uS) | gm predicted | gm error | "
              "VDS above saturation (mV) | Predicted (mV) | Verdict |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        predicted = row["id_pred"] is not None
        verdict = "ok" if row["region_ok"] and row["gm_ok"] else (
            "WRONG REGION" if not row["region_ok"] else "GM OFF")
        lines.append(
            f"| {row['cell']} | {row['device']} | {row['role']} | {row['id'] * 1e6:.3f} | "
            + (f"{row['id_pred'] * 1e6:.3f}" if predicted else "") + f" | {row['gm'] * 1e6:.2f} | "
            + (f"{row['gm_pred'] * 1e6:.2f}" if predicted else "") + " | "
            + (f"{row['gm_error']:+.1%}" if predicted else "") + f" | {row['margin'] * 1e3:.0f} | "
            + (f"{row['margin_pred'] * 1e3:.0f}" if predicted else "") + f" | {verdict} |")
    return "\n".join(lines) + "\n"


def read_reference(log_text):
    """Reference current and resistor gate from the calibration deck's one line"""
    lines = [line.split() for line in log_text.splitlines() if line.split()[:1] == ["reference"]]
    if len(lines) != 1 or len(lines[0]) != 3:
        raise MeasurementError("reference calibration: no single 'reference' line in the log")
    try:
        current, gate = float(lines[0][1]), float(lines[0][2])
    except ValueError:
        raise MeasurementError(f"reference calibration: unreadable line '{' '.join(lines[0])}'") from None
    if not current > 0 or not 0 < gate < 3:
        raise MeasurementError(f"reference calibration: implausible current {current} A or gate {gate} V")
    return current, gate


def measure_reference(sizing, build, source, corners=SIZING_CORNERS):
    """The reference's current and gate at each corner, from gm_bias's operating point"""
    netlists = write_netlists(sizing, Path(build) / "size" / "calibration" / "netlist", source)

    def one(corner):
        text = run_deck(netlists, Path(build) / "size" / "calibration" / corner, "reference_op.sp.j2",
                        CORNERS[corner], corner=corner)
        return corner, read_reference(text)

    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        return dict(pool.map(one, corners))


def calibrate(table, targets, build, source, log=print):
    """Size, then correct the reference's scale by operating-point runs until its worst corner meets the
    budget; the equations miss its current by tens of percent"""
    budget = reference_budget(targets)
    sizing = size(table, targets)
    scale = sizing.reference_scale
    for step in range(CALIBRATION_STEPS):
        measured = measure_reference(sizing, build, source)
        worst = max(measured, key=lambda c: measured[c][0])
        ratio = measured[worst][0] / budget
        log(f"reference calibration {step + 1}: scale {scale:.4f}, {worst} {measured[worst][0] * 1e6:.3f} uA "
            f"against a budget of {budget * 1e6:.3f} uA")
        if abs(ratio - 1) <= CALIBRATION_TOLERANCE:
            break
        scale *= ratio ** (-1 / CURRENT_EXPONENT)
        sizing = size(table, targets, scale)
        scale = sizing.reference_scale
    else:
        measured = measure_reference(sizing, build, source)
    currents = {c: measured[c][0] for c in measured}
    gates = {c: measured[c][1] for c in measured}
    return size(table, targets, sizing.reference_scale, currents, gates)


def check(sizing, table, build, source, corners=("tt",), log=print):
    """Netlists, then the operating point at each corner against the prediction

    At vtune 0 V the tuning converter is off, so every current follows from the reference and gm is held to
    the equations at tt. At the tuned vtune the converter's current rests on the ramp device's model, so
    there only the regions are checked.
    """
    netlists = write_netlists(sizing, Path(build) / "netlist", source)
    failures = []
    points = [("floor", 0.0, True), ("tuned", sizing.vtune_tuned, False)]
    for corner in corners:
        for point, vtune, held in points:
            devices, nodes = run_operating_point(sizing, netlists, Path(build) / "size" / f"op_{corner}_{point}",
                                                 corner, vtune)
            _, predicted_rows = predict(table, sizing, corner, vtune)
            rows = compare(sizing, predicted_rows, devices, gate_gm=held and corner == GM_CORNER)
            text = report(sizing, rows, nodes, corner, f"vtune {vtune:.3f} V")
            (Path(build) / "size" / f"operating_point_{corner}_{point}.md").write_text(text)
            bad = [row for row in rows if not (row["region_ok"] and row["gm_ok"])]
            log(f"operating point at {corner}, vtune {vtune:.3f} V: output {nodes['outp']:.3f} V, vcm "
                f"{nodes['vcm']:.3f} V, {abs(nodes['idd']) * 1e6:.1f} uA; {len(rows) - len(bad)} of {len(rows)} "
                "devices as predicted")
            for row in bad:
                error = f", gm {row['gm_error']:+.1%}" if row["gm_error"] is not None else ""
                log(f"  {row['cell']} {row['device']}: margin {row['margin'] * 1e3:.0f} mV{error}")
                failures.append((corner, point, row))
    return netlists, failures
