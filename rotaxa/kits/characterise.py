"""Device characterisation for transconductor sizing"""
import argparse
import math
import os
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import numpy as np
from scipy.optimize import least_squares, minimize

from ..ngspice import SimulationError, run

COMMAND = "python3 -m rotaxa.kits.characterise"
KITS = {"sky130A": {"library": "libs.tech/combined/sky130.lib.spice", "prefix": "sky130_fd_pr__"}}
TABLES = Path(__file__).parent
TEMPLATES = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TABLES.parent / "templates")),
                               undefined=jinja2.StrictUndefined, keep_trailing_newline=True)

# device polarity
DEVICES = {"nfet_01v8": 1, "pfet_01v8": -1}
# process, vdd and temperature of every corner
CORNERS = {
    "tt": ("tt", 1.8, 27.0),
    "ss": ("ss", 1.62, 125.0),
    "ff": ("ff", 1.98, -40.0),
    "ss_cold": ("ss", 1.62, -40.0),
    "ff_hot": ("ff", 1.62, 125.0),
}
LENGTHS_UM = (0.5, 1.0, 2.0, 4.0, 8.0, 16.0)

# bench geometry and bias
WIDTH_PER_LENGTH = 4.0
DIFFUSION_UM = 0.29
GATE_STOP_V = 1.8
GATE_STEP_V = 0.002
SOURCE_BULK_V = (0.0, 0.2, 0.4, 0.6, 0.8)
EARLY_VDS_V = (0.3, 0.6)
TRIODE_VDS_V = 0.02
TRIODE_OVERDRIVE_V = 0.15

# fit ranges and limits
SIZING_IC = (0.05, 30.0)
CHECK_IC = (0.1, 10.0)
REFERENCE_IC = 1.0
GM_ERROR_LIMIT = 0.10
MINIMUM_POINTS = 20
PARALLEL_RUNS = 2
BOLTZMANN_V_PER_K = 8.617333262e-5

QUANTITIES = ("id", "gm", "gds", "cgg", "capbd")
KEYS = ("n", "ispec_a", "vth_v", "gamma_sqrt_v", "phi_v", "early_v_per_um_0v3", "early_v_per_um_0v6",
        "cgg_f_per_um2", "cdb_f_per_um", "triode_kp_a_per_v2", "triode_vth_v", "triode_theta_per_v",
        "fit_triode_error", "fit_gm_error", "fit_gm_error_wide", "fit_vgs_error_mv", "fit_vgs_error_wide_mv")


class KitError(ValueError):
    pass


class CharacterisationError(RuntimeError):
    pass


# EKV helpers

def thermal_voltage(temperature_c):
    return BOLTZMANN_V_PER_K * (temperature_c + 273.15)


def gm_over_id(ic, n, ut):
    return 2.0 / (n * ut * (1.0 + np.sqrt(1.0 + 4.0 * np.asarray(ic))))


def ic_from_gm_over_id(gm_over_id, n, ut):
    """Inversion coefficient that gives the gm/Id, which must lie below 1/(n Ut)"""
    ratio = 2.0 / (n * ut * np.asarray(gm_over_id))
    if np.any(ratio <= 2.0):
        raise ValueError(f"gm/Id at or above the weak-inversion limit {1 / (n * ut):.2f} 1/V")
    return ((ratio - 1.0) ** 2 - 1.0) / 4.0


def gm(id, ic, n, ut):
    return np.asarray(id) * gm_over_id(ic, n, ut)


def vgs(ic, vth, n, ut):
    return vth + 2.0 * n * ut * np.log(np.expm1(np.sqrt(ic)))


def vdsat(ic, ut):
    return 2.0 * ut * np.sqrt(np.asarray(ic) + 0.25) + 3.0 * ut


def width_for(id, ic, ispec, l):
    return id * l / (ispec * ic)


# table access

def table_path(kit):
    return TABLES / f"{kit}_devices.toml"


def check_kit(kit):
    if kit not in KITS:
        raise KitError(f"unknown kit '{kit}' (device data exists for: {', '.join(sorted(KITS))})")


def load(kit="sky130A"):
    check_kit(kit)
    try:
        with open(table_path(kit), "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise KitError(f"{table_path(kit)}: no device table, run {COMMAND} --kit {kit}") from None


def entry(table, device, corner, l_um):
    """Parameters of one device, corner and channel length"""
    columns = table[device][corner]
    index = table["lengths_um"].index(l_um)
    return {key: columns[key][index] for key in KEYS}


# benches

def instance(l_um):
    return f"xl{l_um:g}".replace(".", "p")


def probe(device, l_um, quantity, kit):
    model = KITS[kit]["prefix"] + device
    return f"@m.{instance(l_um)}.m{model}[{quantity}]"


def sweeps(device, corner):
    """Gate sweeps of one deck: body sweeps at vdd/2, then the Early sweeps"""
    sign = DEVICES[device]
    _, vdd, _ = CORNERS[corner]
    result = []
    for vsb in SOURCE_BULK_V:
        result.append({"label": f"vds {vdd / 2:g} V, vsb {vsb:g} V", "vds": vdd / 2, "vsb": vsb,
                       "file": f"body_{vsb:g}.txt"})
    for vds in EARLY_VDS_V:
        result.append({"label": f"vds {vds:g} V, vsb 0 V", "vds": vds, "vsb": 0.0, "file": f"early_{vds:g}.txt"})
    result.append({"label": f"triode, vds {TRIODE_VDS_V:g} V, vsb 0 V", "vds": TRIODE_VDS_V, "vsb": 0.0,
                   "file": "triode.txt"})
    for sweep in result:
        sweep["vd"] = f"{sign * sweep['vds'] + 0.0:g}"
        sweep["vb"] = f"{-sign * sweep['vsb'] + 0.0:g}"
    return result


def model_library(kit):
    check_kit(kit)
    if "PDK_ROOT" not in os.environ:
        raise KitError("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"]) / kit / KITS[kit]["library"]
    if not library.is_file():
        raise KitError(f"{library}: no model library")
    return library


def write_deck(folder, kit, device, corner, library):
    sign = DEVICES[device]
    process, _, temperature = CORNERS[corner]
    transistors = []
    for l_um in LENGTHS_UM:
        w_um = WIDTH_PER_LENGTH * l_um
        transistors.append({"instance": instance(l_um), "w": f"{w_um:g}", "l": f"{l_um:g}",
                            "area": f"{DIFFUSION_UM * w_um:.6g}",
                            "perimeter": f"{2 * (w_um + DIFFUSION_UM):.6g}"})
    vectors = [probe(device, l_um, quantity, kit) for l_um in LENGTHS_UM for quantity in QUANTITIES]
    text = TEMPLATES.get_template("device_sweep.sp.j2").render(
        kit=kit, device=device, corner=corner, command=f"{COMMAND} --kit {kit}", library=library, process=process,
        temperature=f"{temperature:g}", model=KITS[kit]["prefix"] + device, transistors=transistors,
        sweeps=sweeps(device, corner), vectors=vectors,
        gate_stop=f"{sign * GATE_STOP_V:g}", gate_step=f"{sign * GATE_STEP_V:g}")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "device_sweep.sp"
    deck.write_text(text)
    return deck


def read_sweep(path, names, points):
    """Columns of one wrdata file, which must hold exactly the named vectors over every gate point"""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CharacterisationError(f"{path}: cannot be read ({error.strerror})") from None
    if not lines or lines[0].split() != ["v-sweep"] + list(names):
        raise CharacterisationError(f"{path}: header does not name the expected vectors")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names) + 1:
            raise CharacterisationError(f"{path}:{number}: expected {len(names) + 1} columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CharacterisationError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(rows) != points:
        raise CharacterisationError(f"{path}: {len(rows)} gate points instead of {points}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise CharacterisationError(f"{path}: a value is not a finite number")
    return {name: data[:, column + 1] for column, name in enumerate(names)} | {"gate": data[:, 0]}


def gate_points():
    return int(round(GATE_STOP_V / GATE_STEP_V)) + 1


def simulate(folder, kit, device, corner, library):
    """Run one deck and return the sweeps of every length, keyed by sweep file"""
    deck = write_deck(folder, kit, device, corner, library)
    started = time.monotonic()
    run(deck, folder)
    names = [probe(device, l_um, quantity, kit) for l_um in LENGTHS_UM for quantity in QUANTITIES]
    result = {}
    for sweep in sweeps(device, corner):
        columns = read_sweep(folder / sweep["file"], names, gate_points())
        for l_um in LENGTHS_UM:
            curves = {quantity: np.abs(columns[probe(device, l_um, quantity, kit)]) for quantity in QUANTITIES}
            curves["vgs"] = np.abs(columns["gate"])
            result[(sweep["file"], l_um)] = curves
    print(f"  {device} {corner}: ngspice done in {time.monotonic() - started:.1f} s", flush=True)
    return result


# fits

def inside(ic, bounds):
    return (ic >= bounds[0]) & (ic <= bounds[1])


def fit_slope_and_current(curve, squares, ut):
    """Slope factor and specific current with the least worst gm/Id error over the checked range"""
    ratio = curve["gm"] / curve["id"]
    peak = np.max(ratio)
    # start from IC = 2, where gm/Id has fallen to half of its peak
    half = curve["id"][np.argmin(np.abs(ratio - peak / 2))]
    parameters = [1.0 / (ut * peak), math.log(half / (2.0 * squares))]

    def worst(parameters):
        ic = curve["id"] / (math.exp(parameters[1]) * squares)
        selection = inside(ic, CHECK_IC)
        if np.count_nonzero(selection) < MINIMUM_POINTS:
            return math.inf
        return np.max(np.abs(gm_over_id(ic[selection], parameters[0], ut) / ratio[selection] - 1.0))

    # restart the simplex, which can stall on a kink of the worst-case error
    for _ in range(3):
        parameters = minimize(worst, parameters, method="Nelder-Mead",
                              options={"xatol": 1e-8, "fatol": 1e-10, "maxiter": 4000}).x
    if not math.isfinite(worst(parameters)):
        raise CharacterisationError(f"fewer than {MINIMUM_POINTS} gate points inside IC {CHECK_IC}")
    return float(parameters[0]), math.exp(parameters[1])


def fitted_threshold(curve, squares, n, ispec, ut):
    """Threshold that halves the worst EKV gate-voltage error over the checked range"""
    ic = curve["id"] / (ispec * squares)
    selection = inside(ic, CHECK_IC)
    if np.count_nonzero(selection) < MINIMUM_POINTS:
        raise CharacterisationError(f"fewer than {MINIMUM_POINTS} gate points inside IC {CHECK_IC}")
    offset = curve["vgs"][selection] - vgs(ic[selection], 0.0, n, ut)
    return float((offset.max() + offset.min()) / 2)


def fit_body(vsb, thresholds, vth):
    def residual(parameters):
        gamma, phi = parameters
        return vth + gamma * (np.sqrt(phi + vsb) - math.sqrt(phi)) - thresholds

    solution = least_squares(residual, [0.4, 0.8], bounds=([0.0, 0.2], [3.0, 2.0]))
    gamma, phi = solution.x
    return float(gamma), float(phi), float(np.max(np.abs(residual(solution.x))))


def worst_errors(curve, squares, n, ispec, vth, ut, bounds):
    """Worst relative gm error at a given Id and worst gate-voltage error in mV"""
    ic = curve["id"] / (ispec * squares)
    selection = inside(ic, bounds)
    gm_error = np.abs(gm(curve["id"][selection], ic[selection], n, ut) / curve["gm"][selection] - 1.0)
    vgs_error = np.abs(vgs(ic[selection], vth, n, ut) - curve["vgs"][selection])
    return float(gm_error.max()), float(vgs_error.max() * 1e3)


def at_current(curve, quantity, current):
    """Value of a quantity at a drain current, interpolated on log Id"""
    order = np.argsort(curve["id"])
    logarithm = np.log(curve["id"][order])
    target = math.log(current)
    if not logarithm[0] <= target <= logarithm[-1]:
        raise CharacterisationError(f"{current:.3g} A is outside the swept drain current")
    return float(np.interp(target, logarithm, curve[quantity][order]))


def characterise_length(data, device, corner, l_um):
    _, _, temperature = CORNERS[corner]
    ut = thermal_voltage(temperature)
    squares = WIDTH_PER_LENGTH
    w_um = WIDTH_PER_LENGTH * l_um
    saturated = data[("body_0.txt", l_um)]
    where = f"{device} {corner} L={l_um:g}"

    # fit slope, specific current and threshold
    n, ispec = fit_slope_and_current(saturated, squares, ut)
    ic = saturated["id"] / (ispec * squares)
    if ic.min() > SIZING_IC[0] or ic.max() < SIZING_IC[1]:
        raise CharacterisationError(f"{where}: sweep spans IC {ic.min():.3g} to {ic.max():.3g} only")
    vth = fitted_threshold(saturated, squares, n, ispec, ut)

    # measure fit quality
    gm_error, vgs_error = worst_errors(saturated, squares, n, ispec, vth, ut, CHECK_IC)
    gm_error_wide, vgs_error_wide = worst_errors(saturated, squares, n, ispec, vth, ut, SIZING_IC)

    # fit the body effect
    thresholds = np.array([fitted_threshold(data[(f"body_{vsb:g}.txt", l_um)], squares, n, ispec, ut)
                           for vsb in SOURCE_BULK_V])
    gamma, phi, body_error = fit_body(np.array(SOURCE_BULK_V), thresholds, vth)

    # take Early voltage, gate and drain capacitance at the reference IC
    reference = ispec * squares * REFERENCE_IC
    early = [reference / at_current(data[(f"early_{vds:g}.txt", l_um)], "gds", reference) / l_um
             for vds in EARLY_VDS_V]
    cgg = at_current(saturated, "cgg", reference) / (w_um * l_um)
    cdb = at_current(saturated, "capbd", reference) / w_um

    # fit the triode conductance with mobility degradation
    kp, triode_vth, theta, triode_error = fit_triode(data[("triode.txt", l_um)], squares, vth,
                                                     CORNERS[corner][1])

    print(f"  {where}: n {n:.3f}, ispec {ispec * 1e9:.0f} nA, vth {vth:.3f} V, gamma {gamma:.3f}, "
          f"phi {phi:.3f} V (body fit {body_error * 1e3:.1f} mV), gm error {gm_error * 100:.1f} % "
          f"({gm_error_wide * 100:.1f} % wide), vgs error {vgs_error:.1f} mV ({vgs_error_wide:.1f} mV wide)",
          flush=True)
    return {"n": n, "ispec_a": ispec, "vth_v": vth, "gamma_sqrt_v": gamma, "phi_v": phi,
            "early_v_per_um_0v3": early[0], "early_v_per_um_0v6": early[1],
            "cgg_f_per_um2": cgg, "cdb_f_per_um": cdb, "triode_kp_a_per_v2": kp,
            "triode_vth_v": triode_vth, "triode_theta_per_v": theta, "fit_triode_error": triode_error,
            "fit_gm_error": gm_error, "fit_gm_error_wide": gm_error_wide,
            "fit_vgs_error_mv": vgs_error, "fit_vgs_error_wide_mv": vgs_error_wide}


def fit_triode(curve, squares, vth, vdd):
    """Conductance per square in strong inversion, kp vov / (1 + theta vov), with its worst error"""
    gate = curve["vgs"]
    conductance = curve["id"] / TRIODE_VDS_V / squares
    chosen = gate >= vth + TRIODE_OVERDRIVE_V
    if chosen.sum() < MINIMUM_POINTS:
        raise CharacterisationError("too few triode points above threshold")

    def error(parameters):
        kp, shift, theta = parameters
        overdrive = gate[chosen] - (vth + shift)
        return kp * overdrive / (1 + theta * overdrive) / conductance[chosen] - 1

    fit = least_squares(error, [1e-4, 0.0, 0.5], bounds=([1e-7, -0.3, 0.0], [1e-2, 0.3, 5.0]))
    kp, shift, theta = fit.x
    return kp, vth + shift, theta, float(np.max(np.abs(error(fit.x))))


# table writing

def render_table(kit, results):
    lines = [
        f"# {kit} device table for transconductor sizing",
        f"# Generated by {COMMAND} --kit {kit}. Do not edit by hand.",
        "# Every entry comes from nf = 1 devices of W = width_per_length * L with ad = as = 0.29 um * W and",
        "# pd = ps = 2 * (W + 0.29 um), in saturation at |vds| = vdd / 2 unless the key names another vds.",
        "# pfet voltages are magnitudes. n and ispec_a give the least worst gm error at a given Id over",
        "# check_ic, and vth_v the least worst Vgs error there. The *_wide errors cover sizing_ic.",
        "# Early voltages, cgg and cdb (junction capacitance only) are taken at reference_ic.",
        "# triode_* fit the conductance per square at |vds| = 20 mV above threshold as",
        "# kp (vgs - vth) / (1 + theta (vgs - vth)).",
        f'kit = "{kit}"',
        f"lengths_um = [{', '.join(repr(float(l_um)) for l_um in LENGTHS_UM)}]",
        f"width_per_length = {WIDTH_PER_LENGTH!r}",
        f"sizing_ic = [{SIZING_IC[0]!r}, {SIZING_IC[1]!r}]",
        f"check_ic = [{CHECK_IC[0]!r}, {CHECK_IC[1]!r}]",
        f"reference_ic = {REFERENCE_IC!r}",
        f"source_bulk_v = [{', '.join(repr(vsb) for vsb in SOURCE_BULK_V)}]",
    ]
    for device in DEVICES:
        for corner, (process, vdd, temperature) in CORNERS.items():
            lines += ["", f"[{device}.{corner}]", f'process = "{process}"', f"vdd_v = {vdd!r}",
                      f"temperature_c = {temperature!r}"]
            for key in KEYS:
                values = ", ".join(f"{results[(device, corner, l_um)][key]:.5g}" for l_um in LENGTHS_UM)
                lines.append(f"{key} = [{values}]")
    return "\n".join(lines) + "\n"


def characterise(kit, build):
    library = model_library(kit)
    started = time.monotonic()
    runs = [(device, corner) for device in DEVICES for corner in CORNERS]
    print(f"characterising {kit}: {len(runs)} decks, {PARALLEL_RUNS} at a time, models from {library}", flush=True)

    # run the decks
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {(device, corner): pool.submit(simulate, Path(build) / "devices" / kit / f"{device}_{corner}",
                                                 kit, device, corner, library)
                   for device, corner in runs}
        data = {key: future.result() for key, future in futures.items()}

    # fit every length
    results = {}
    for device, corner in runs:
        for l_um in LENGTHS_UM:
            results[(device, corner, l_um)] = characterise_length(data[(device, corner)], device, corner, l_um)

    # refuse a table whose gm is off by more than the limit
    poor = [f"{device} {corner} L={l_um:g} ({result['fit_gm_error'] * 100:.1f} %)"
            for (device, corner, l_um), result in results.items() if result["fit_gm_error"] > GM_ERROR_LIMIT]
    if poor:
        raise CharacterisationError(f"gm fit worse than {GM_ERROR_LIMIT * 100:g} % for: {', '.join(poor)}")
    path = table_path(kit)
    path.write_text(render_table(kit, results))
    worst = {key: max(result[key] for result in results.values())
             for key in ("fit_gm_error", "fit_gm_error_wide", "fit_vgs_error_mv", "fit_vgs_error_wide_mv")}
    print(f"worst gm error {worst['fit_gm_error'] * 100:.1f} % over IC {CHECK_IC[0]:g} to {CHECK_IC[1]:g} "
          f"({worst['fit_gm_error_wide'] * 100:.1f} % over {SIZING_IC[0]:g} to {SIZING_IC[1]:g}), "
          f"worst vgs error {worst['fit_vgs_error_mv']:.1f} mV ({worst['fit_vgs_error_wide_mv']:.1f} mV)")
    print(f"wrote {path} in {time.monotonic() - started:.1f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="fit EKV parameters of the kit's core devices")
    parser.add_argument("--kit", default=os.environ.get("PDK", "sky130A"))
    parser.add_argument("--build", default="build")
    arguments = parser.parse_args(argv)
    try:
        characterise(arguments.kit, arguments.build)
    except KitError as error:
        print(f"{COMMAND}: error: {error}", file=sys.stderr)
        return 2
    except (SimulationError, CharacterisationError) as error:
        print(f"{COMMAND}: characterisation failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
