# ----------------------------------------------------------------------------
# polarity.py    series gate source against inner delvto
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fanos import cells, corners, netlist, rawfile, rtn, sens, spice, tables, transient


class PolarityError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    model:  str
    width:  float
    length: float

    @property
    def name(self):
        return f"{self.model.removeprefix('sky130_fd_pr__')}_w{self.width:.2f}".replace(".", "p")


CORNER       = "hot125"
SHIFT        = 0.03
PROBE_SHIFT  = 0.005
GATE_BIASES  = (0.8, 1.2, 1.6)
SECOND_ROUTE = 1e-6
CARDS        = ("kit", "zeroed")
DEVICES      = (
    Device("sky130_fd_pr__nfet_01v8",     0.42, 0.15),
    Device("sky130_fd_pr__nfet_01v8",     1.00, 0.15),
    Device("sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.15),
    Device("sky130_fd_pr__pfet_01v8_hvt", 1.00, 0.15),
)

SHIFTED = "shifted"
COPIED  = "copied"
PROBE   = "Xprobe"
ROUTES  = ("unshifted", "delvto", "series", "reversed", "direct", "copy")


# ----------------------------------------------------------------------------
# One device, every route
# ----------------------------------------------------------------------------

@dataclass
class DeviceRun:
    device:   Device
    kind:     str
    cards:    str
    vth:      dict
    biases:   np.ndarray
    currents: dict

    @property
    def raising_sign(self):
        return raising_sign(self.device.name, self.vth)

    def difference(self, route, reference="delvto"):
        return (self.currents[route] - self.currents[reference]) / self.currents[reference]


@dataclass
class DeviceFigures:
    device: Device
    kit:    DeviceRun
    zeroed: DeviceRun

    @property
    def agrees(self):
        return netlist.currents_agree(self.zeroed.currents["series"],
                                      self.zeroed.currents["delvto"])


def raising_sign(name, vth):
    """The sign of a small delvto that gave the larger |Vth|, from Vth
    read with +delvto ('up') and -delvto ('down')."""
    up, down = abs(vth["up"]), abs(vth["down"])
    if up == down:
        raise PolarityError(f"{name}: delvto of either sign gives |Vth| {up:.6f} V")
    return 1.0 if up > down else -1.0


def device_cell(device, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "device.spice"
    path.write_text(f".subckt {device.name} d g s b\n"
                    f"X1 d g s b {device.model} w={device.width:g} l={device.length:g}\n"
                    f".ends {device.name}\n")
    return netlist.read_subckt(path, device.name)


def gate_sweep(kind, vdd):
    """Gate voltages of the sweep, lowest first, for the gate biases |Vgs|
    with the source on its rail."""
    gates = sorted(bias if kind == "n" else vdd - bias for bias in GATE_BIASES)
    steps = np.diff(gates)
    if len(gates) < 2 or not np.allclose(steps, steps[0], atol=1e-12) or steps[0] <= 0.0:
        raise PolarityError(f"gate biases {GATE_BIASES} are not evenly spaced")
    return gates[0], gates[-1], float(steps[0])


def device_deck(cell, corner, bins, copies, zeroed):
    """Every route of one device in one deck.

    unshifted  the kit device as it is
    delvto     the kit device, inner delvto raised by alter
    series     the series gate source at +sh
    reversed   the series gate source at -sh
    direct     the kit device, gate driven at Vg - sh (nMOS) or Vg + sh (pMOS)
    copy       the run-time copy of the subcircuit, delvto raised through dv
    """
    device = cell.transistors[0]
    sign = netlist.RAISING_DELVTO_SIGN[device.kind]
    if device.kind == "n":
        rail, drain, direct = "0", corner.vdd, f"v(g) - {SHIFT}"
    else:
        rail, drain, direct = "vdd", 0.0, f"v(g) + {SHIFT}"
    start, stop, step = gate_sweep(device.kind, corner.vdd)

    routes = {
        "unshifted": ("g",        cell.name, {}),
        "delvto":    ("g",        cell.name, {}),
        "series":    ("g",        SHIFTED,   {netlist.shift_parameter(device): SHIFT}),
        "reversed":  ("g",        SHIFTED,   {netlist.shift_parameter(device): -SHIFT}),
        "direct":    ("g_direct", cell.name, {}),
        "copy":      ("g",        COPIED,    {netlist.copy_parameter(device): sign * SHIFT}),
    }
    instances = [f"Bdirect g_direct 0 V = {direct}"]
    for route, (gate, subckt, parameters) in routes.items():
        arguments = " ".join(f"{key}={spice.spice_number(value)}"
                             for key, value in parameters.items())
        instances += [f"Vd_{route} d_{route} 0 {spice.spice_number(drain)}",
                      f"X{route} d_{route} {gate} {rail} {rail} {subckt} {arguments}".rstrip()]
    instances += [f"Vd_probe d_probe 0 {spice.spice_number(drain)}",
                  f"{PROBE} d_probe g {rail} {rail} {cell.name}"]

    controls = []
    if zeroed:
        controls += netlist.deck_mobility_field_lines(
            cell, [f"X{route}" for route in routes] + [PROBE], bins)

    # Raising sign
    probe = netlist.inner_device_paths(cell, PROBE)[device.name]
    controls.append(f"let delvto_probe = @{probe}[delvto]")
    for label, delta in (("up", PROBE_SHIFT), ("down", -PROBE_SHIFT)):
        controls += [f"alter @{probe}[delvto] = delvto_probe + ({delta})",
                     "op",
                     f"let vth = @{probe}[vth]",
                     f"write vth_{label}.raw vth"]
    controls.append(f"alter @{probe}[delvto] = delvto_probe")

    controls += netlist.delvto_alter_lines(cell, "Xdelvto", {device.name: SHIFT})
    netlists = [f'.include "{copies}"', "\n".join(cell.lines),
                netlist.insert_shift_sources(cell, name=SHIFTED).rstrip(),
                netlist.rewrite_with_copies(cell, COPIED).rstrip()]
    cards = "mobility-field terms zeroed" if zeroed else "kit cards"
    return spice.render(
        "polarity",
        title=f"{cell.name} at {corner.name}, {cards}",
        models="\n".join(spice.model_lines(corner.process)),
        netlists="\n".join(netlists),
        temp=spice.spice_number(corner.temp),
        vdd=spice.spice_number(corner.vdd),
        gate=spice.spice_number(start),
        instances="\n".join(instances),
        controls="\n".join(controls),
        start=spice.spice_number(start),
        stop=spice.spice_number(stop),
        step=spice.spice_number(step),
        raw="currents.raw",
        saves=" ".join(f"i(vd_{route})" for route in routes),
    )


def read_device_run(folder, device, kind, cards, vdd):
    folder = Path(folder)
    vth = {}
    for label in ("up", "down"):
        vector = rawfile.read_vectors(folder / f"vth_{label}.raw", "vth")["vth"]
        vth[label] = float(np.real(vector)[0])

    plot = rawfile.read(folder / "currents.raw")[-1]
    sweep = np.real(plot.vector("v(v-sweep)"))
    biases = sweep if kind == "n" else vdd - sweep
    order = np.argsort(biases)
    if biases.size != len(GATE_BIASES) or not np.allclose(biases[order], GATE_BIASES, atol=1e-9):
        raise PolarityError(f"{device.name}: gate biases {np.round(biases, 6).tolist()} in "
                            f"{folder / 'currents.raw'} are not {list(GATE_BIASES)}")
    currents = {route: np.real(plot.vector(f"i(vd_{route})"))[order] for route in ROUTES}
    for route, values in currents.items():
        if not np.all(np.isfinite(values)) or np.any(values == 0.0):
            raise PolarityError(f"{device.name}: {route} drain current is zero or not finite "
                                f"in {folder / 'currents.raw'}")
    return DeviceRun(device, kind, cards, vth, biases[order], currents)


def measure_device(device, folder, corner):
    """Runs one device on the kit's cards and on cards with the
    mobility-field terms zeroed."""
    folder = Path(folder).resolve() / device.name
    cell = device_cell(device, folder)
    kind = cell.transistors[0].kind
    bins = netlist.model_bins(folder / "bins", cell, corner.process)
    copies = netlist.delvto_copies(folder, [device.model], corner.process)
    runs = {}
    for cards in CARDS:
        deck = device_deck(cell, corner, bins, copies, zeroed=cards == "zeroed")
        spice.run_ngspice(folder / cards, "polarity", deck)
        runs[cards] = read_device_run(folder / cards, device, kind, cards, corner.vdd)
    return DeviceFigures(device, runs["kit"], runs["zeroed"])


# ----------------------------------------------------------------------------
# Mean delay shift of a cell
# ----------------------------------------------------------------------------

MEAN_SHIFT_CELL    = "sky130_fd_sc_hd__dlxtn_1"
MEAN_SHIFT_SEED    = 11
MEAN_SHIFT_SAMPLES = 8


@dataclass
class MeanShiftRun:
    cell:          str
    corner:        str
    devices:       list
    shifts:        np.ndarray
    nominal:       dict
    method:        dict
    reference:     dict
    sensitivities: dict
    prediction:    dict


def mean_shift_run(folder, cell_name=MEAN_SHIFT_CELL, corner_name=CORNER, seed=MEAN_SHIFT_SEED,
                   samples=MEAN_SHIFT_SAMPLES, step=sens.STEP, corner_file="corners.toml"):
    """One transient of the cell at the reference point, every instance on
    cards with the mobility-field terms zeroed.

    0                        series sources at zero
    1 to samples             series sources at each sample's shifts
    samples + 1              delvto copies at dv = 0
    samples + 2 to 2 samples + 1
                             delvto copies at each sample's shifts
    then one a transistor    series source of that transistor at step

    Each route's shifts are taken against its own nominal instance, and k
    against the series nominal. Delay shifts are in s, k in s/V."""
    folder = Path(folder).resolve()
    cell = cells.load(cell_name)
    table = corners.load(corner_file)
    corner = table.get(corner_name)
    thresholds = table.thresholds()
    path = tables.extracted_path(cell_name)
    subckt = netlist.read_subckt(path, cell_name)
    devices = subckt.transistors

    bins = netlist.model_bins(folder / "bins", subckt, corner.process)
    copies = netlist.delvto_copies(folder, [device.model for device in devices], corner.process)
    copied = f"{cell_name}__dv"
    rewritten = folder / f"{copied}.spice"
    rewritten.write_text(netlist.rewrite_with_copies(subckt, copied))

    slew, load = cell.reference
    load = load * 1e-12
    plan = transient.plan(cell, slew * 1e-9, load, corner.vdd, thresholds)
    shifts = rtn.draw_shifts([device.kind for device in devices],
                             [device.width_m for device in devices], seed, samples)

    series = [transient.Variant(load)]
    series += [transient.Variant(load, shifts={device.name: float(sample[index])
                                               for index, device in enumerate(devices)})
               for sample in shifts]
    delvto = [transient.Variant(load, subckt=copied)]
    delvto += [transient.Variant(load, subckt=copied, params={
                   netlist.copy_parameter(device):
                   netlist.RAISING_DELVTO_SIGN[device.kind] * float(sample[index])
                   for index, device in enumerate(devices)})
               for sample in shifts]
    stepped = [transient.Variant(load, shifts={device.name: step}) for device in devices]
    variants = series + delvto + stepped

    controls = netlist.deck_mobility_field_lines(
        subckt, [f"X{number}" for number in range(len(variants))], bins)
    vectors = ["time"] + [f"v({transient.output_node(pin, number)})"
                          for number in range(len(variants)) for pin in cell.outputs]

    def make(scale):
        return transient.deck(f"{cell_name} {corner_name} mean delay shift, series sources "
                              f"against delvto copies, mobility-field terms zeroed",
                              corner, corner.vdd, plan, subckt, cell, variants,
                              [path, rewritten, copies], "mean_shift.raw", scale,
                              shift_sources=True, controls=controls)

    _, plot = spice.simulate(folder, "mean_shift", make, plan.stop, vectors)
    edges = [transient.measure_edges(plot, plan, cell, number, corner.vdd, thresholds)
             for number in range(len(variants))]

    copy_nominal = 1 + samples
    first_step = 2 + 2 * samples
    nominals, method, reference, sensitivities, prediction = {}, {}, {}, {}, {}
    for key, nominal in edges[0].items():
        nominals[key] = (nominal.delay, edges[copy_nominal][key].delay)
        method[key] = np.array([edges[1 + sample][key].delay - nominal.delay
                                for sample in range(samples)])
        reference[key] = np.array([edges[copy_nominal + 1 + sample][key].delay
                                   - edges[copy_nominal][key].delay for sample in range(samples)])
        sensitivities[key] = np.array([(edges[first_step + index][key].delay - nominal.delay) / step
                                       for index in range(len(devices))])
        prediction[key] = linear_prediction(sensitivities[key], shifts)
    return MeanShiftRun(cell_name, corner_name, [device.name for device in devices], shifts,
                        nominals, method, reference, sensitivities, prediction)


def linear_prediction(sensitivities, shifts):
    """sum(k_i * dV_i) for each sample, with k in s/V and shifts in V as
    samples x transistors."""
    sensitivities = np.asarray(sensitivities, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if sensitivities.ndim != 1 or shifts.ndim != 2 or shifts.shape[1] != sensitivities.size:
        raise PolarityError(f"{sensitivities.size} sensitivities against shifts of shape "
                            f"{shifts.shape}")
    if sensitivities.size == 0 or shifts.shape[0] == 0:
        raise PolarityError("no sensitivities or no samples")
    if not (np.all(np.isfinite(sensitivities)) and np.all(np.isfinite(shifts))):
        raise PolarityError("a sensitivity or shift is not finite")
    return shifts @ sensitivities


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def _device(device):
    return device.model.removeprefix("sky130_fd_pr__")


def _micro(value):
    return f"{abs(value) * 1e6:.4f}"


def largest(values):
    return float(np.max(np.abs(values)))


def second_routes_hold(entry):
    """The figures behind the check against their second routes: the sign
    read from Vth is the one used, the series source equals the gate driven
    directly at the shifted voltage, delvto by alter equals the run-time
    copy, and the reversed source misses the bound."""
    for run in (entry.kit, entry.zeroed):
        if run.raising_sign != netlist.RAISING_DELVTO_SIGN[run.kind]:
            return False
        if largest(run.difference("series", "direct")) > SECOND_ROUTE:
            return False
        if largest(run.difference("delvto", "copy")) > SECOND_ROUTE:
            return False
    return not netlist.currents_agree(entry.zeroed.currents["reversed"],
                                      entry.zeroed.currents["delvto"])


def format_zeroed(figures):
    header = ("Device", "W (um)", "|Vgs| (V)", "unshifted (uA)", "delvto (uA)", "series (uA)",
              "difference", "Result")
    body = []
    for entry in figures:
        run = entry.zeroed
        result = "pass" if entry.agrees else "fail"
        for index, bias in enumerate(run.biases):
            body.append((_device(entry.device), f"{entry.device.width:.2f}", f"{bias:.1f}",
                         _micro(run.currents["unshifted"][index]),
                         _micro(run.currents["delvto"][index]),
                         _micro(run.currents["series"][index]),
                         f"{run.difference('series')[index] + 0.0:+.1e}", result))
    return rtn.format_table(header, body)


def format_kit(figures):
    header = ("Device", "W (um)", "|Vgs| (V)", "unshifted (uA)", "delvto (uA)", "series (uA)",
              "difference", "zeroed cards")
    body = []
    for entry in figures:
        run = entry.kit
        for index, bias in enumerate(run.biases):
            body.append((_device(entry.device), f"{entry.device.width:.2f}", f"{bias:.1f}",
                         _micro(run.currents["unshifted"][index]),
                         _micro(run.currents["delvto"][index]),
                         _micro(run.currents["series"][index]),
                         f"{100 * run.difference('series')[index]:+.2f}%",
                         f"{entry.zeroed.difference('series')[index] + 0.0:+.1e}"))
    return rtn.format_table(header, body)


def format_second_routes(figures):
    header = ("Device", "W (um)", "Cards", "raising sign", "series vs direct",
              "delvto vs copy", "reversed vs delvto")
    body = []
    for entry in figures:
        for run in (entry.kit, entry.zeroed):
            body.append((_device(entry.device), f"{entry.device.width:.2f}", run.cards,
                         f"{run.raising_sign:+.0f}",
                         f"{largest(run.difference('series', 'direct')):.1e}",
                         f"{largest(run.difference('delvto', 'copy')):.1e}",
                         f"{100 * largest(run.difference('reversed')):.1f}%"))
    return rtn.format_table(header, body)


def report(figures, corner, command, commit):
    """The report text and whether the check and its second routes held."""
    if not figures:
        raise PolarityError("no device figures to report")
    failed = [entry.device.name for entry in figures if not entry.agrees]
    unheld = [entry.device.name for entry in figures if not second_routes_hold(entry)]
    kit = np.concatenate([entry.kit.difference("series") for entry in figures])
    zeroed = np.concatenate([entry.zeroed.difference("series") for entry in figures])
    bound = f"{100 * netlist.POLARITY_BOUND:.1f}%"
    second = f"{SECOND_ROUTE:.0e}".replace("e-0", "e-")
    shares = {}
    for entry in figures:
        share = entry.zeroed.currents["unshifted"] / entry.kit.currents["unshifted"]
        shares.setdefault(_device(entry.device), []).extend(share)
    carried = [f"{100 * min(values):.0f}% to {100 * max(values):.0f}% ({model})"
               for model, values in shares.items()]

    biases = ", ".join(f"{bias:.1f}" for bias in GATE_BIASES)
    lengths = sorted({f"{entry.device.length:.2f}" for entry in figures})
    label = f", {corner.label}" if corner.label else ""
    verdict = (f"The check passes on all {len(figures)} devices." if not failed else
               f"The check fails on {', '.join(failed)}.")
    routes = ("Every pair holds on every device, and the reversed source misses the bound."
              if not unheld else f"The second routes do not hold on {', '.join(unheld)}.")

    blocks = [
        f"Generated by `{command}` at commit {commit}.",
        "1. Design",
        "Both methods apply each transistor's RTN threshold shift as a DC source in series "
        "with its gate. The source lowers an nMOS gate and raises a pMOS gate by the shift, "
        "so that the channel sees the unshifted device at the shifted gate voltage. The "
        "reference is a delvto of the same magnitude on the kit's inner BSIM4 device, added "
        "by alter to the kit's own value with the sign that raises |Vth|.",
        f"Each device is one sky130_fd_pr instance of L = {', '.join(lengths)} um at corner "
        f"{corner.name} ({corner.process}, {corner.vdd:.2f} V, {corner.temp:g} C{label}), "
        f"with |Vds| = {corner.vdd:.2f} V, a shift of {1e3 * SHIFT:.0f} mV and gate biases "
        f"|Vgs| of {biases} V. Every route is an instance of its own on its own drain source "
        f"in one deck, so that all routes share one solution.",
        "2. Series source against delvto, mobility-field terms zeroed",
        f"In every route the {len(netlist.MOBILITY_FIELD_TERMS)} mobility-field terms of "
        f"each device's model bin (ua, ub and uc with their length, width, product and "
        f"temperature terms) are set to zero by altermod, on the bin that ngspice reports "
        f"for that device. The check holds the series source to delvto within {bound} in "
        f"drain current at every bias. The table below lists the drain current magnitudes "
        f"of both routes and their relative difference, with the unshifted device for scale.",
        format_zeroed(figures),
        f"{verdict} The largest difference is {largest(zeroed):.1e} of the current.",
        "3. The kit's own cards",
        f"On the kit's unaltered cards the two routes differ by {100 * np.min(np.abs(kit)):.2f}% "
        f"to {100 * largest(kit):.2f}% in drain current over the same devices and biases. "
        f"The table below sets these differences beside those on zeroed cards. They are "
        f"printed and not gated.",
        format_kit(figures),
        "The cause is the mobility model. The kit's cards use mobmod = 0, whose mobility "
        "degradation is built from the vertical field (Vgsteff + 2 Vth)/toxe. A delvto lowers "
        "Vgsteff and raises Vth by the shift, so that this field rises by sh/toxe, while the "
        "series source lowers Vgsteff alone and the field falls by as much. The mobility of "
        "the two routes therefore sees fields 2 sh/toxe apart. With ua, ub and uc and their "
        "terms at zero the mobility no longer depends on that field, and the routes agree as "
        "section 2 shows.",
        f"Zeroing the terms changes the devices themselves. On zeroed cards the unshifted "
        f"devices carry {' and '.join(carried)} of their current on the kit's cards over "
        f"the same biases. The zeroed cards therefore serve the comparison of the two routes, and "
        f"both methods measure the cells' delays on the kit's own cards.",
        "4. Second routes",
        f"The figures above are compared with second routes in the same deck. The sign of "
        f"delvto that raises |Vth| is read from Vth at +{1e3 * PROBE_SHIFT:.0f} mV and "
        f"-{1e3 * PROBE_SHIFT:.0f} mV of delvto, and must be the sign used. The series source "
        f"is compared with the kit device whose gate a behavioural source drives at Vg - sh "
        f"(nMOS) or Vg + sh (pMOS), and the delvto by alter with a run-time copy of the kit "
        f"subcircuit whose delvto takes the added term dv. Each pair must agree within "
        f"{second} of the current, and the series source of reversed sign must miss "
        f"the {bound} bound. The table below lists the largest relative difference of each "
        f"pair over the three biases.",
        format_second_routes(figures),
        routes,
    ]
    return "\n\n".join(blocks) + "\n", not failed and not unheld


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m fanos.polarity",
                                     description="series gate source against inner delvto")
    parser.add_argument("-o", "--output", type=Path, help="report file (default: stdout)")
    parser.add_argument("--folder", type=Path, default=Path("build") / "polarity",
                        help="run folder (default: build/polarity)")
    parser.add_argument("--corners", type=Path, default=Path("corners.toml"),
                        help="corner table (default: corners.toml)")
    arguments = parser.parse_args(argv)

    from fanos import library

    try:
        corner = corners.load(arguments.corners).get(CORNER)
        figures = [measure_device(device, arguments.folder, corner) for device in DEVICES]
    except (corners.CornerError, netlist.NetlistError, spice.SpiceError, rawfile.RawFileError,
            PolarityError) as error:
        sys.exit(f"polarity: {error}")
    command = " ".join(["python -m fanos.polarity"] + argv)
    text, passed = report(figures, corner, command, library.commit())
    if arguments.output:
        arguments.output.parent.mkdir(parents=True, exist_ok=True)
        arguments.output.write_text(text)
    else:
        sys.stdout.write(text)
    if not passed:
        sys.exit("polarity: the series source misses delvto or a second route, see the report")


if __name__ == "__main__":
    main()
