# ----------------------------------------------------------------------------
# test_netlist.py    transistor lists, shift sources, delvto and polarity
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import numpy as np
import pytest

from fanos import cells, corners, netlist, rawfile, rtn, spice, tables, transient
from fanos.netlist import NetlistError

CASES     = Path(__file__).parent / "cases" / "netlist"
FIXTURES  = Path(__file__).parent / "fixtures" / "netlist"
KIT_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref"
             / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice")
DLXTN     = "sky130_fd_sc_hd__dlxtn_1"
INV       = "sky130_fd_sc_hd__inv_1"

VDD         = 1.6
TEMPERATURE = 125
SHIFT       = 0.03
PROBE_SHIFT = 0.005
GATE_BIASES = (0.8, 1.2, 1.6)
SINGLES     = ("nfet_01v8_w0p42", "nfet_01v8_w1p00",
               "pfet_01v8_hvt_w0p42", "pfet_01v8_hvt_w1p00")


def dlxtn():
    return netlist.read_subckt(FIXTURES / f"{DLXTN}.spice", DLXTN)


def sizes(cell):
    return sorted((device.kind, round(device.width_m * 1e9), round(device.length_m * 1e9))
                  for device in cell.transistors)


# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("0.42",     0.42),
    ("420000u",  0.42),
    ("1e+06u",   1.0),
    ("150n",     150e-9),
    ("2MEG",     2e6),
    ("3k",       3e3),
    ("4m",       4e-3),
    ("5f",       5e-15),
    ("6p",       6e-12),
    ("7U",       7e-6),
    (".5",       0.5),
    ("-2.5e-3",  -2.5e-3),
    ("0.42um",   0.42e-6),
])
def test_spice_numbers(text, value):
    assert netlist.parse_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["wide", "", "1.2.3", "{w}", "u5"])
def test_garbled_number_fails(text):
    with pytest.raises(NetlistError, match="is not a SPICE number"):
        netlist.parse_value(text)


# ----------------------------------------------------------------------------
# Width scale
# ----------------------------------------------------------------------------

def test_scale_read_from_models_is_one_micron():
    assert netlist.width_scale("ss") == pytest.approx(1e-6, rel=1e-12)


def test_scale_option_skips_the_xyce_form():
    assert netlist.scale_option([CASES / "scale_one_micron.spice"]) == pytest.approx(1e-6)


def test_scale_option_missing_fails():
    with pytest.raises(NetlistError, match="no '.option scale'"):
        netlist.scale_option([CASES / "scale_xyce_only.spice"])


def test_scale_options_that_differ_fail():
    with pytest.raises(NetlistError, match="different scale options"):
        netlist.scale_option([CASES / "scale_conflict.spice"])


def test_scale_of_missing_model_file_fails():
    with pytest.raises(NetlistError, match="model file not found"):
        netlist.scale_option([CASES / "nokit.spice"])


# ----------------------------------------------------------------------------
# Transistor lists
# ----------------------------------------------------------------------------

def test_dlxtn_transistors():
    cell = dlxtn()
    assert cell.name == DLXTN
    assert cell.ports == ["D", "GATE_N", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert [device.name for device in cell.transistors] == [f"X{index}" for index in range(18)]
    assert sum(device.kind == "n" for device in cell.transistors) == 9
    assert sum(device.kind == "p" for device in cell.transistors) == 9

    x5 = cell.transistors[5]
    assert x5.name == "X5"
    assert x5.kind == "n"
    assert x5.model == "sky130_fd_pr__nfet_01v8"
    assert x5.width_m == pytest.approx(0.42e-6, rel=1e-12)
    assert x5.length_m == pytest.approx(0.15e-6, rel=1e-12)
    assert (x5.drain, x5.gate, x5.source, x5.bulk) == (
        "a_193_47__a_193_47t0", "a_27_47__a_27_47t3", "VGND__label10xt5", "VNB__label6xt4")
    assert cell.transistors[1].kind == "n"
    assert cell.transistors[1].model == "sky130_fd_pr__special_nfet_01v8"
    assert cell.transistors[0].kind == "p"


def test_kit_spice_widths_match_the_extracted_cell():
    kit = netlist.read_subckt(KIT_CELLS, DLXTN)
    assert kit.transistors[2].width_m == pytest.approx(0.42e-6, rel=1e-12)
    assert kit.transistors[1].width_m == pytest.approx(1.0e-6, rel=1e-12)
    assert sizes(kit) == sizes(dlxtn())


def test_inv_transistors():
    cell = netlist.read_subckt(FIXTURES / f"{INV}.spice", INV)
    assert cell.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert len(cell.transistors) == 2
    nmos, pmos = cell.transistors
    assert (nmos.name, nmos.kind, nmos.gate) == ("X0", "n", "A__label2xt0")
    assert (pmos.name, pmos.kind, pmos.gate) == ("X1", "p", "A__label2xt1")
    assert nmos.width_m == pytest.approx(0.65e-6, rel=1e-12)
    assert pmos.width_m == pytest.approx(1.0e-6, rel=1e-12)
    assert pmos.model == "sky130_fd_pr__pfet_01v8_hvt"


def test_continuation_lines_and_keyword_case():
    cell = netlist.read_subckt(CASES / "continued.spice", "CONTINUED")
    assert cell.ports == ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]
    nmos, pmos = cell.transistors
    assert (nmos.kind, nmos.model, nmos.bulk) == ("n", "sky130_fd_pr__special_nfet_01v8", "VNB")
    assert nmos.width_m == pytest.approx(0.36e-6, rel=1e-12)
    assert nmos.length_m == pytest.approx(0.15e-6, rel=1e-12)
    assert (pmos.kind, pmos.drain, pmos.gate, pmos.source, pmos.bulk) == ("p", "Y", "A", "VPWR", "VPB")
    assert pmos.width_m == pytest.approx(1.0e-6, rel=1e-12)


@pytest.mark.parametrize("case, cell, message", [
    ("garbled.spice",      "garbled",      "does not read as name, drain, gate, source, bulk and model"),
    ("no_width.spice",     "no_width",     "X0 has no w"),
    ("no_length.spice",    "no_length",    "X0 has no l"),
    ("unknown_kind.spice", "unknown_kind", "unknown model kind"),
    ("bad_width.spice",    "bad_width",    "'wide' is not a SPICE number"),
    ("no_ends.spice",      "no_ends",      "has no .ends"),
    ("empty.spice",        "empty",        "is empty"),
    ("nokit.spice",        "nokit",        "netlist not found"),
])
def test_bad_netlist_fails(case, cell, message):
    with pytest.raises(NetlistError, match=message) as error:
        netlist.read_subckt(CASES / case, cell)
    assert "\n" not in str(error.value)


def test_cell_not_in_file_fails():
    with pytest.raises(NetlistError, match="cell sky130_fd_sc_hd__dfxtp_1 not found"):
        netlist.read_subckt(FIXTURES / f"{DLXTN}.spice", "sky130_fd_sc_hd__dfxtp_1")


# ----------------------------------------------------------------------------
# Shift sources
# ----------------------------------------------------------------------------

def test_every_gate_gets_its_own_source(tmp_path):
    cell = dlxtn()
    text = netlist.insert_shift_sources(cell, name="dlxtn_shifted")
    assert sum(line.startswith("VSH_") for line in text.splitlines()) == 18

    (tmp_path / "shifted.spice").write_text(text)
    shifted = netlist.read_subckt(tmp_path / "shifted.spice", "dlxtn_shifted")
    assert shifted.ports == cell.ports
    assert shifted.parameters == [f"sh_X{index}=0" for index in range(18)]
    for original, rewritten in zip(cell.transistors, shifted.transistors):
        assert rewritten.gate == f"g_{original.name}"
        assert (rewritten.drain, rewritten.source, rewritten.bulk, rewritten.width_m) == (
            original.drain, original.source, original.bulk, original.width_m)

    sources = {line.split()[0]: line.split()[1:] for line in text.splitlines()
               if line.startswith("VSH_")}
    for device in cell.transistors:
        plus, minus, dc, value = sources[f"VSH_{device.name}"]
        assert (dc, value) == ("DC", f"{{sh_{device.name}}}")
        if device.kind == "n":
            assert (plus, minus) == (device.gate, f"g_{device.name}")
        else:
            assert (plus, minus) == (f"g_{device.name}", device.gate)


def test_shift_sources_keep_name_and_take_a_prefix():
    text = netlist.insert_shift_sources(dlxtn(), prefix="rtn_")
    assert text.splitlines()[0] == f".subckt {DLXTN} D GATE_N VGND VNB VPB VPWR Q"
    assert text.splitlines()[-1] == f".ends {DLXTN}"
    assert "VSH_X5 a_27_47__a_27_47t3 g_X5 DC {rtn_X5}" in text
    assert "VSH_X0 g_X0 D__label0xt1 DC {rtn_X0}" in text
    assert "rtn_X17=0" in text


def test_gate_net_collision_fails():
    cell = netlist.read_subckt(CASES / "gate_collision.spice", "gate_collision")
    with pytest.raises(NetlistError, match="net g_X0 already exists"):
        netlist.insert_shift_sources(cell)


def test_inner_device_paths():
    paths = netlist.inner_device_paths(dlxtn(), "Xdut")
    assert len(paths) == 18
    assert paths["X5"] == "m.xdut.x5.msky130_fd_pr__nfet_01v8"
    assert paths["X1"] == "m.xdut.x1.msky130_fd_pr__special_nfet_01v8"
    assert paths["X0"] == "m.xdut.x0.msky130_fd_pr__pfet_01v8_hvt"


def test_alter_of_unknown_device_fails():
    with pytest.raises(NetlistError, match="no transistor X99"):
        netlist.delvto_alter_lines(dlxtn(), "Xdut", {"X99": 0.01})


# ----------------------------------------------------------------------------
# Current comparison
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, agree", [
    ([1.0049, 1.0],    True),
    ([1.0, 0.9951],    True),
    ([1.0051, 1.0],    False),
    ([1.0, 1.0051],    False),
    ([0.9949, 1.0],    False),
    ([1.0, 0.9949],    False),
])
def test_half_percent_bound(values, agree):
    assert netlist.currents_agree(values, [1.0, 1.0]) is agree


def test_largest_difference_in_either_order():
    assert netlist.largest_relative_difference([1.002, 1.004], [1.0, 1.0]) == pytest.approx(0.004)
    assert netlist.largest_relative_difference([1.004, 1.002], [1.0, 1.0]) == pytest.approx(0.004)
    assert netlist.largest_relative_difference([-2.01e-6], [-2.0e-6]) == pytest.approx(0.005)


@pytest.mark.parametrize("values, references, message", [
    ([],           [],           "cannot compare"),
    ([1.0, 1.0],   [1.0],        "cannot compare"),
    ([np.nan],     [1.0],        "not finite"),
    ([1.0],        [np.inf],     "not finite"),
    ([1.0],        [0.0],        "reference current is zero"),
])
def test_bad_comparison_fails(values, references, message):
    with pytest.raises(NetlistError, match=message):
        netlist.currents_agree(values, references)


# ----------------------------------------------------------------------------
# Run-time delvto copies
# ----------------------------------------------------------------------------

KIT_COPIES = CASES / "kit_copies.spice"


def kit_copy(model):
    path, first, lines = netlist.find_kit_subckts([model], [KIT_COPIES])[model]
    return netlist.copy_subckt(model, path, first, lines)


def dlxtn_models():
    return list(dict.fromkeys(device.model for device in dlxtn().transistors))


def test_copies_of_the_dlxtn_models(tmp_path):
    models = dlxtn_models()
    assert sorted(models) == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt",
                              "sky130_fd_pr__special_nfet_01v8"]
    path = netlist.delvto_copies(tmp_path, models + models[:1])
    assert path == tmp_path / "delvto_copies.spice"
    statements = [statement for _, statement in netlist.logical_lines(path.read_text())]

    headers = [s for s in statements if s.lower().startswith(".subckt")]
    assert [s.split()[1] for s in headers] == [f"{model}__dv" for model in models]
    assert all(s.split()[2:6] == ["d", "g", "s", "b"] and s.split()[-1] == "dv=0" for s in headers)
    assert sum(s.lower().startswith(".ends") for s in statements) == 3

    devices = {s.split()[0].lower(): s for s in statements if s.lower().startswith("msky130")}
    assert sorted(devices) == sorted(f"m{model}" for model in models)
    for model in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"):
        line = devices[f"m{model}"]
        assert line.count("delvto") == 1
        assert f"sw_vth0_{model}" in line if "pfet" in model else "swx_vth*" in line
        assert line.endswith(") + dv}")
    assert devices["msky130_fd_pr__special_nfet_01v8"].endswith("delvto = {dv}")


def test_copy_adds_dv_to_a_braced_delvto():
    copied = kit_copy("sky130_fd_pr__nfet_nokit_plain")
    assert copied[0] == ".subckt sky130_fd_pr__nfet_nokit_plain__dv d g s b mult=1 dv=0"
    assert copied[-1] == ".ends sky130_fd_pr__nfet_nokit_plain__dv"
    assert "* + delvto = {0.5}" in copied
    assert "+ delvto = {(swx_vth*(0.008*8/l+0.992)) + dv}" in copied
    assert ".model plain_model.1 nmos level = 54 dvt0 = 0" in copied


def test_copy_adds_dv_to_a_numeric_delvto():
    copied = kit_copy("sky130_fd_pr__pfet_nokit_number")
    assert copied[-1] == ".ends sky130_fd_pr__pfet_nokit_number__dv"
    assert ("Msky130_fd_pr__pfet_nokit_number d g s b number_model l = {l} w = {w} "
            "delvto = {(0.02) + dv} nf = 1") in copied


def test_copy_gives_a_device_without_delvto_dv_alone():
    copied = kit_copy("sky130_fd_pr__special_nfet_nokit_bare")
    statements = [s for _, s in netlist.logical_lines("\n".join(copied))]
    assert statements[2] == ("msky130_fd_pr__special_nfet_nokit_bare d g s b bare_model "
                             "l = {l} delvto = {dv} w = {w}")


@pytest.mark.parametrize("model, message", [
    ("sky130_fd_pr__nfet_nokit_twice",    "sets delvto on 2 lines"),
    ("sky130_fd_pr__nfet_nokit_outside",  "sets delvto outside its inner device"),
    ("sky130_fd_pr__nfet_nokit_nodevice", "has no inner device Msky130_fd_pr__nfet_nokit_nodevice"),
    ("sky130_fd_pr__nfet_nokit_taken",    "already uses the name 'dv'"),
])
def test_bad_kit_subckt_fails(model, message):
    with pytest.raises(NetlistError, match=message) as error:
        kit_copy(model)
    assert "\n" not in str(error.value)


def test_kit_subckt_defined_twice_fails():
    with pytest.raises(NetlistError, match="sky130_fd_pr__nfet_nokit_plain is defined twice"):
        netlist.find_kit_subckts(["sky130_fd_pr__nfet_nokit_plain"],
                                 [KIT_COPIES, CASES / "kit_copies_again.spice"])


def test_kit_subckt_without_ends_fails():
    with pytest.raises(NetlistError, match="sky130_fd_pr__pfet_nokit_open in .* has no .ends"):
        netlist.find_kit_subckts(["sky130_fd_pr__pfet_nokit_open"], [CASES / "kit_copies_again.spice"])


@pytest.mark.parametrize("models, message", [
    (["sky130_fd_pr__nfet_nokit"], "subckt sky130_fd_pr__nfet_nokit not found in the 'ss' model files"),
    (["nokit"],                    "model 'nokit' is not a sky130_fd_pr MOSFET"),
    ([],                           "no device model to copy"),
])
def test_bad_copy_request_fails(tmp_path, models, message):
    with pytest.raises(NetlistError, match=message) as error:
        netlist.delvto_copies(tmp_path, models)
    assert "\n" not in str(error.value)
    assert not (tmp_path / "delvto_copies.spice").exists()


def test_copy_from_unknown_process_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="process section 'nokit' not in"):
        netlist.delvto_copies(tmp_path, ["sky130_fd_pr__nfet_01v8"], process="nokit")


def test_cell_rewritten_on_the_copies(tmp_path):
    cell = dlxtn()
    text = netlist.rewrite_with_copies(cell, "dlxtn_dv")
    (tmp_path / "rewritten.spice").write_text(text)
    rewritten = netlist.read_subckt(tmp_path / "rewritten.spice", "dlxtn_dv")
    assert rewritten.ports == cell.ports
    assert rewritten.parameters == [f"dv_X{index}=0" for index in range(18)]
    for original, copy in zip(cell.transistors, rewritten.transistors):
        assert copy.model == f"{original.model}__dv"
        assert (copy.name, copy.kind, copy.drain, copy.gate, copy.source, copy.bulk, copy.width_m,
                copy.length_m) == (original.name, original.kind, original.drain, original.gate,
                                   original.source, original.bulk, original.width_m,
                                   original.length_m)
    assert text.splitlines()[-1] == ".ends dlxtn_dv"
    assert sum(f" dv={{dv_{device.name}}}" in text for device in cell.transistors) == 18


def test_rewrite_takes_a_prefix():
    text = netlist.rewrite_with_copies(dlxtn(), "dlxtn_dv", prefix="rtn_")
    x5 = next(line for line in text.splitlines() if line.startswith("X5 "))
    assert " sky130_fd_pr__nfet_01v8__dv " in x5
    assert x5.endswith(" dv={rtn_X5}")
    assert "rtn_X17=0" in text


# ----------------------------------------------------------------------------
# Mean delay shift comparison
# ----------------------------------------------------------------------------

PS = 1e-12


def spread(mean_ps):
    return [(mean_ps - 0.3) * PS, (mean_ps + 0.3) * PS]


@pytest.mark.parametrize("method_ps, reference_ps, agree", [
    (10.49,  10.0,  True),
    (10.51,  10.0,  False),
    (9.51,   10.0,  True),
    (9.49,   10.0,  False),
    (-9.51,  -10.0, True),
    (-10.51, -10.0, False),
    (1.099,  1.0,   True),
    (1.101,  1.0,   False),
    (0.901,  1.0,   True),
    (0.899,  1.0,   False),
])
def test_mean_shift_limits(method_ps, reference_ps, agree):
    ok, figures = netlist.mean_shift_agrees({("D_Q", "rise"): spread(method_ps)},
                                            {("D_Q", "rise"): spread(reference_ps)})
    figure = figures[("D_Q", "rise")]
    assert ok is agree
    assert figure.ok is agree
    assert figure.method == pytest.approx(method_ps * PS, rel=1e-9)
    assert figure.reference == pytest.approx(reference_ps * PS, rel=1e-9)
    assert figure.limit == pytest.approx(max(0.05 * abs(reference_ps), 0.1) * PS, rel=1e-9)


def test_one_edge_past_the_limit_fails_in_either_order():
    passing, failing = ("D_Q", "rise"), ("GATE_N_Q", "fall")
    for good, bad in ((passing, failing), (failing, passing)):
        method = {good: spread(10.2), bad: spread(10.8)}
        reference = {good: spread(10.0), bad: spread(10.0)}
        ok, figures = netlist.mean_shift_agrees(method, reference)
        assert not ok
        assert figures[good].ok and not figures[bad].ok
        assert figures[bad].difference == pytest.approx(0.8 * PS, rel=1e-9)


@pytest.mark.parametrize("method, reference, message", [
    ({},                          {},                          "no delay shifts"),
    ({("D_Q", "rise"): [1e-12]},  {},                          "no delay shifts"),
    ({("D_Q", "rise"): []},       {("D_Q", "rise"): []},       "0 method shifts against 0"),
    ({("D_Q", "rise"): [1e-12]},  {("D_Q", "rise"): [1e-12, 2e-12]}, "1 method shifts against 2"),
    ({("D_Q", "rise"): [np.nan]}, {("D_Q", "rise"): [1e-12]},  "not finite"),
    ({("D_Q", "rise"): [1e-12]},  {("D_Q", "rise"): [np.inf]}, "not finite"),
    ({("D_Q", "rise"): [1e-12]},  {("D_Q", "fall"): [1e-12]},  "cover different edges"),
])
def test_bad_mean_shift_input_fails(method, reference, message):
    with pytest.raises(NetlistError, match=message) as error:
        netlist.mean_shift_agrees(method, reference)
    assert "\n" not in str(error.value)


# ----------------------------------------------------------------------------
# Shift sources in the cell, ngspice
# ----------------------------------------------------------------------------

def cell_deck(cell, shifted, shifts):
    pins = {"D": VDD, "GATE_N": 0.0, "VGND": 0.0, "VNB": 0.0, "VPB": VDD, "VPWR": VDD}
    lines = ["* shift sources and inner delvto in dlxtn_1"]
    lines += spice.model_lines("ss")
    lines += [f".temp {TEMPERATURE}", "\n".join(cell.lines), shifted]
    lines += [f"V{pin} {pin.lower()}_pin 0 {value}" for pin, value in pins.items()]

    def nodes(instance):
        return " ".join(f"{port.lower()}_pin" if port in pins else f"{port.lower()}_{instance}"
                        for port in cell.ports)

    arguments = " ".join(f"sh_{name}={value}" for name, value in shifts.items())
    lines += [f"Xref {nodes('ref')} {cell.name}",
              f"Xdut {nodes('dut')} dlxtn_shifted {arguments}",
              ".control",
              "set num_threads=1"]
    lines += netlist.delvto_alter_lines(cell, "Xref", shifts)
    lines.append("op")

    paths = netlist.inner_device_paths(cell, "Xref")
    saved = []
    for device in cell.transistors:
        name = device.name.lower()
        lines.append(f"let delvto_{name} = @{paths[device.name]}[delvto]")
        saved += [f"delvto_{name}", f"v(xdut.{device.gate.lower()})", f"v(xdut.g_{name})"]
        if device.name in shifts:
            lines.append(f"let kit_{name} = delvto_kit_xref_{name}")
            saved.append(f"kit_{name}")
    lines += [f"write cell_op.raw {' '.join(saved)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.ngspice
def test_shift_sources_and_alter_reach_the_devices(tmp_path):
    cell = dlxtn()
    shifted = netlist.insert_shift_sources(cell, name="dlxtn_shifted")
    shifts = {"X5": 0.01, "X0": 0.02, "X1": 0.015}
    spice.run_ngspice(tmp_path, "cell_op", cell_deck(cell, shifted, shifts))
    plot = rawfile.read(tmp_path / "cell_op.raw")[-1]

    def value(name):
        return float(np.real(plot.vector(name))[0])

    for device in cell.transistors:
        name = device.name.lower()
        across = value(f"v(xdut.{device.gate.lower()})") - value(f"v(xdut.g_{name})")
        expected = shifts.get(device.name, 0.0) * (1.0 if device.kind == "n" else -1.0)
        assert across == pytest.approx(expected, abs=1e-9), device.name
        if device.name in shifts:
            raised = value(f"kit_{name}") + netlist.RAISING_DELVTO_SIGN[device.kind] * shifts[device.name]
            assert value(f"delvto_{name}") == pytest.approx(raised, abs=1e-12), device.name


# ----------------------------------------------------------------------------
# Polarity against delvto, ngspice
# ----------------------------------------------------------------------------

def polarity_deck(cell, plain, shifted):
    kind = cell.transistors[0].kind
    path = netlist.inner_device_paths(cell, "Xref")["X1"]
    if kind == "n":
        rail, drain, sweep = "0", VDD, "dc Vg 0.8 1.6 0.4"
        middle = 1.2
    else:
        rail, drain, sweep = "vdd", 0.0, "dc Vg 0 0.8 0.4"
        middle = 0.4
    lines = ["* gate shift source against inner delvto"]
    lines += spice.model_lines("ss")
    lines += [f".temp {TEMPERATURE}", plain, shifted,
              f"Vdd vdd 0 {VDD}",
              f"Vg g 0 {middle}"]
    for role, argument in (("ref", ""), ("shift", f"sh_X1={SHIFT}"), ("wrong", f"sh_X1={-SHIFT}")):
        subckt = cell.name if role == "ref" else "shifted"
        lines += [f"Vd_{role} d_{role} 0 {drain}",
                  f"X{role} d_{role} g {rail} {rail} {subckt} {argument}"]
    lines += [".control",
              "set num_threads=1",
              f"let delvto_kit = @{path}[delvto]"]
    for label, delta in (("up", PROBE_SHIFT), ("down", -PROBE_SHIFT)):
        lines += [f"alter @{path}[delvto] = delvto_kit + ({delta})",
                  "op",
                  f"let vth = @{path}[vth]",
                  f"write vth_{label}.raw vth"]
    for label, delta in (("up", SHIFT), ("down", -SHIFT)):
        lines += [f"alter @{path}[delvto] = delvto_kit + ({delta})",
                  sweep,
                  f"write currents_{label}.raw i(vd_ref) i(vd_shift) i(vd_wrong)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def raising_sign(device, vth):
    """The sign of a small delvto that gave the larger |vth|, from the
    threshold read with +delvto ('up') and -delvto ('down')."""
    if abs(vth["up"]) == abs(vth["down"]):
        raise AssertionError(f"{device}: delvto of either sign gives |vth| {abs(vth['up']):.6f} V")
    return 1.0 if abs(vth["up"]) > abs(vth["down"]) else -1.0


def run_polarity(single, folder):
    """Gate-source biases, the delvto sign that raised |vth|, and the drain
    currents of the reference, the shift source and its reverse."""
    cell = netlist.read_subckt(CASES / "single_devices.spice", single)
    plain = "\n".join(cell.lines)
    shifted = netlist.insert_shift_sources(cell, name="shifted")
    spice.run_ngspice(folder, "polarity", polarity_deck(cell, plain, shifted))

    vth = {label: float(np.real(rawfile.read_vectors(folder / f"vth_{label}.raw", "vth")["vth"])[0])
           for label in ("up", "down")}
    sign = raising_sign(single, vth)

    plots = {label: rawfile.read(folder / f"currents_{label}.raw")[-1] for label in ("up", "down")}
    plot = plots["up"]
    sweep = np.real(plot.vector("v(v-sweep)"))
    biases = sweep if cell.transistors[0].kind == "n" else VDD - sweep
    order = np.argsort(biases)
    if not np.allclose(biases[order], GATE_BIASES, atol=1e-9):
        raise AssertionError(f"{single}: gate biases {biases} are not {GATE_BIASES}")
    reference = plots["up" if sign > 0 else "down"]
    return {
        "kind":      cell.transistors[0].kind,
        "sign":      sign,
        "vth":       vth,
        "biases":    biases[order],
        "reference": np.real(reference.vector("i(vd_ref)"))[order],
        "shift":     np.real(plot.vector("i(vd_shift)"))[order],
        "wrong":     np.real(plot.vector("i(vd_wrong)"))[order],
    }


@pytest.fixture(scope="module", params=SINGLES)
def polarity(request, tmp_path_factory):
    return run_polarity(request.param, tmp_path_factory.mktemp(request.param))


@pytest.mark.ngspice
def test_delvto_sign_raising_threshold(polarity):
    assert polarity["sign"] == netlist.RAISING_DELVTO_SIGN[polarity["kind"]]


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="listed miss: check:shift_source_delvto in signoff/pending; "
                                       "series source differs from delvto by up to 3% in drain current")
def test_shift_source_matches_delvto(polarity):
    differences = (polarity["shift"] - polarity["reference"]) / polarity["reference"]
    shown = ", ".join(f"{difference:+.3%} at |Vgs| {bias:.1f} V"
                      for difference, bias in zip(differences, polarity["biases"]))
    assert netlist.currents_agree(polarity["shift"], polarity["reference"]), (
        f"series source against delvto: {shown}")


@pytest.mark.ngspice
def test_reversed_shift_source_fails_the_bound(polarity):
    assert not netlist.currents_agree(polarity["wrong"], polarity["reference"])


# ----------------------------------------------------------------------------
# Delvto copies, ngspice
# ----------------------------------------------------------------------------

CORNER     = "hot125"
SEED       = 11
SAMPLES    = 8
GATE_DRIVE = 0.8


def probe_copies(folder, cell, temperature, vdd):
    """Threshold and delvto of a bare device of each model in the cell, on
    the kit subcircuit and on its copy with dv = +PROBE_SHIFT ('up') and
    -PROBE_SHIFT ('down'), at one operating point."""
    models = list(dict.fromkeys(device.model for device in cell.transistors))
    copies = netlist.delvto_copies(folder, models)
    scale = netlist.width_scale()
    lines = ["* delvto copies on bare devices"]
    lines += spice.model_lines("ss")
    lines += [f'.include "{copies}"', f".temp {temperature}",
              f"Vdd vdd 0 {vdd}",
              f"Vgn gn 0 {GATE_DRIVE}",
              f"Vgp gp 0 {vdd - GATE_DRIVE}"]
    saved = []
    for index, model in enumerate(models):
        device = next(device for device in cell.transistors if device.model == model)
        size = f"w={device.width_m / scale:.6g} l={device.length_m / scale:.6g}"
        nodes = "vdd gn 0 0" if device.kind == "n" else "0 gp vdd vdd"
        for role, subckt, argument in (("kit", model, ""),
                                       ("up", netlist.copy_name(model), f"dv={PROBE_SHIFT}"),
                                       ("down", netlist.copy_name(model), f"dv={-PROBE_SHIFT}")):
            lines.append(f"X{role}_{index} {nodes} {subckt} {size} {argument}".rstrip())
            saved += [f"vth_{role}_{index}", f"delvto_{role}_{index}"]
    lines += [".control", "set num_threads=1", "op"]
    for index, model in enumerate(models):
        for role in ("kit", "up", "down"):
            path = f"m.x{role}_{index}.m{model}".lower()
            lines += [f"let vth_{role}_{index} = @{path}[vth]",
                      f"let delvto_{role}_{index} = @{path}[delvto]"]
    lines += [f"write copies_op.raw {' '.join(saved)}", ".endc", ".end"]
    spice.run_ngspice(folder, "copies_op", "\n".join(lines) + "\n")

    values = {name: float(np.real(vector)[0])
              for name, vector in rawfile.read_vectors(folder / "copies_op.raw", saved).items()}
    kinds = {device.model: device.kind for device in cell.transistors}
    return {model: {"kind": kinds[model],
                    "vth": {role: values[f"vth_{role}_{index}"] for role in ("kit", "up", "down")},
                    "delvto": {role: values[f"delvto_{role}_{index}"]
                               for role in ("kit", "up", "down")}}
            for index, model in enumerate(models)}


def copy_signs(probe):
    """The dv sign that raises |Vth| on each kind, agreed by all its models."""
    signs = {}
    for model, figures in probe.items():
        sign = raising_sign(model, figures["vth"])
        if signs.setdefault(figures["kind"], sign) != sign:
            raise AssertionError(f"{model}: raising sign {sign:+.0f} differs from the other "
                                 f"{figures['kind']}MOS models")
    if set(signs) != {"n", "p"}:
        raise AssertionError(f"probe covered kinds {sorted(signs)}, not n and p")
    return signs


@pytest.mark.ngspice
def test_copies_add_dv_to_the_kit_delvto(tmp_path):
    probe = probe_copies(tmp_path, dlxtn(), TEMPERATURE, VDD)
    assert len(probe) == 3
    for model, figures in probe.items():
        delvto = figures["delvto"]
        assert delvto["up"] - delvto["kit"] == pytest.approx(PROBE_SHIFT, abs=1e-12), model
        assert delvto["down"] - delvto["kit"] == pytest.approx(-PROBE_SHIFT, abs=1e-12), model
        vth = figures["vth"]
        assert min(vth["up"], vth["down"]) < vth["kit"] < max(vth["up"], vth["down"]), model


def mean_shift_deck(folder):
    """One transient of dlxtn_1 at hot125 and the reference point: instance
    0 nominal, 1 to 8 the method's shifts by alter, 9 to 16 the same
    shifts on the delvto copies. Returns (method, reference) delay shifts."""
    cell = cells.load(DLXTN)
    table = corners.load("corners.toml")
    corner = table.get(CORNER)
    thresholds = table.thresholds()
    path = tables.extracted_path(DLXTN)
    subckt = netlist.read_subckt(path, DLXTN)

    signs = copy_signs(probe_copies(folder / "probe", subckt, corner.temp, corner.vdd))
    models = list(dict.fromkeys(device.model for device in subckt.transistors))
    copies = netlist.delvto_copies(folder, models, corner.process)
    rewritten = folder / "dlxtn_dv.spice"
    rewritten.write_text(netlist.rewrite_with_copies(subckt, "dlxtn_dv"))

    row, column = cells.REFERENCE_POINT
    slew = cells.TRANSITION_INDEX[row] * 1e-9
    load = cell.load_index[column] * 1e-12
    plan = transient.plan(cell, slew, load, corner.vdd, thresholds)
    devices = subckt.transistors
    shifts = rtn.draw_shifts([d.kind for d in devices], [d.width_m for d in devices], SEED, SAMPLES)

    variants = [transient.Variant(load)]
    variants += [transient.Variant(load, shifts={d.name: float(sample[i])
                                                 for i, d in enumerate(devices)})
                 for sample in shifts]
    variants += [transient.Variant(load, subckt="dlxtn_dv",
                                   params={f"dv_{d.name}": signs[d.kind] * float(sample[i])
                                           for i, d in enumerate(devices)})
                 for sample in shifts]
    vectors = ["time"] + [f"v({transient.output_node(pin, number)})"
                          for number in range(len(variants)) for pin in cell.outputs]

    def make(scale):
        return transient.deck(f"{DLXTN} {CORNER} mean delay shift", corner, corner.vdd, plan,
                              subckt, cell, variants, [path, rewritten, copies],
                              "mean_shift.raw", scale)

    _, plot = spice.simulate(folder, "mean_shift", make, plan.stop, vectors)
    edges = [transient.measure_edges(plot, plan, cell, number, corner.vdd, thresholds)
             for number in range(len(variants))]
    method = {key: [edges[1 + sample][key].delay - edge.delay for sample in range(SAMPLES)]
              for key, edge in edges[0].items()}
    reference = {key: [edges[1 + SAMPLES + sample][key].delay - edge.delay
                       for sample in range(SAMPLES)]
                 for key, edge in edges[0].items()}
    return method, reference


def shown(figures):
    return "; ".join(f"{arc} {edge} method {f.method / PS:.4f} ps, reference "
                     f"{f.reference / PS:.4f} ps, difference {f.difference / PS:+.6f} ps "
                     f"({f.difference / f.reference:+.2%}), limit {f.limit / PS:.4f} ps"
                     for (arc, edge), f in figures.items())


@pytest.mark.ngspice
def test_mean_delay_shift_matches_delvto_copies(tmp_path):
    method, reference = mean_shift_deck(tmp_path)
    ok, figures = netlist.mean_shift_agrees(method, reference)
    print(shown(figures))
    assert len(figures) == 4
    for key, figure in figures.items():
        assert figure.reference > 0.0, f"{key}: RTN did not slow the cell, {shown(figures)}"
    assert ok, f"mean delay shift of the method against the delvto copies: {shown(figures)}"
