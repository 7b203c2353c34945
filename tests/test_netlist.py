# ----------------------------------------------------------------------------
# test_netlist.py    transistor lists, shift sources, delvto and polarity
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import numpy as np
import pytest

from fanos import corners, netlist, polarity, rawfile, spice
from fanos.netlist import NetlistError

CASES     = Path(__file__).parent / "cases" / "netlist"
FIXTURES  = Path(__file__).parent / "fixtures" / "netlist"
KIT_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref"
             / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice")
DLXTN     = "sky130_fd_sc_hd__dlxtn_1"
INV       = "sky130_fd_sc_hd__inv_1"

VDD         = 1.6
TEMPERATURE = 125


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
# Model bins and mobility-field terms
# ----------------------------------------------------------------------------

INV_BINS = {"X0": "nshort_model.40", "X1": "phighvt_model.40"}


def inv():
    return netlist.read_subckt(FIXTURES / f"{INV}.spice", INV)


def test_mobility_field_terms():
    terms = netlist.MOBILITY_FIELD_TERMS
    assert len(terms) == len(set(terms)) == 24
    for base in ("ua", "ub", "uc"):
        assert {f"{prefix}{base}{suffix}" for prefix in ("", "l", "w", "p")
                for suffix in ("", "1")} <= set(terms)


def test_bin_probe_asks_ngspice_for_every_device():
    deck = netlist.bin_probe_deck(dlxtn())
    lines = deck.splitlines()
    assert "set altshow" in lines
    assert f"Xbin 0 0 0 0 0 0 0 {DLXTN}" in lines
    shows = [line for line in lines if line.startswith("show ")]
    assert len(shows) == 18
    assert "show m.xbin.x5.msky130_fd_pr__nfet_01v8 : l" in shows
    assert lines.index("op") < lines.index(shows[0])


def test_bins_read_from_the_report():
    text = (CASES / "bins_inv_1.txt").read_text()
    assert netlist.read_model_bins(text, inv()) == INV_BINS


@pytest.mark.parametrize("case, message", [
    ("bins_missing.txt",   "reports no model for X1 of sky130_fd_sc_hd__inv_1"),
    ("bins_garbled.txt",   "report on X0 of sky130_fd_sc_hd__inv_1 names no model"),
    ("bins_elsewhere.txt", "model xother.x1:phighvt_model.40 for X1 .* outside instance Xbin"),
    ("bins_twice.txt",     "reports the model of X0 of sky130_fd_sc_hd__inv_1 twice"),
])
def test_bad_bin_report_fails(case, message):
    with pytest.raises(NetlistError, match=message) as error:
        netlist.read_model_bins((CASES / case).read_text(), inv())
    assert "\n" not in str(error.value)


def test_empty_bin_report_fails():
    with pytest.raises(NetlistError, match="reports no model for X0, X1"):
        netlist.read_model_bins("", inv())


def test_mobility_lines_of_one_instance():
    lines = netlist.mobility_field_lines(inv(), "Xdut", INV_BINS)
    assert len(lines) == 48
    assert lines[0] == "altermod xdut.x0:nshort_model.40 ua=0"
    assert lines[23] == "altermod xdut.x0:nshort_model.40 puc1=0"
    assert lines[24] == "altermod xdut.x1:phighvt_model.40 ua=0"
    assert [line.split()[2] for line in lines[:24]] == [f"{term}=0" for term
                                                        in netlist.MOBILITY_FIELD_TERMS]


def test_mobility_lines_of_a_nested_instance():
    lines = netlist.mobility_field_lines(inv(), "X3.Xa", INV_BINS)
    assert lines[0] == "altermod x3.xa.x0:nshort_model.40 ua=0"


def test_mobility_lines_of_a_deck():
    lines = netlist.deck_mobility_field_lines(inv(), ["X0", "X1", "X2"], INV_BINS)
    assert len(lines) == 3 * 2 * 24
    assert [line.split()[1].split(".")[0] for line in lines[::48]] == ["x0", "x1", "x2"]
    assert len(set(lines)) == len(lines)


@pytest.mark.parametrize("bins, instances, message", [
    ({"X0": "nshort_model.40"},                           ["X0"],       "no model bin for X1"),
    (dict(INV_BINS, X9="nshort_model.1"),                 ["X0"],       "bins name X9, not in"),
    (INV_BINS,                                            [],           "no instance of"),
    (INV_BINS,                                            ["X0", "x0"], "named twice"),
])
def test_bad_mobility_request_fails(bins, instances, message):
    with pytest.raises(NetlistError, match=message) as error:
        netlist.deck_mobility_field_lines(inv(), instances, bins)
    assert "\n" not in str(error.value)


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
# Polarity figures
# ----------------------------------------------------------------------------

def test_device_names_and_sweeps():
    assert [device.name for device in polarity.DEVICES] == [
        "nfet_01v8_w0p42", "nfet_01v8_w1p00", "pfet_01v8_hvt_w0p42", "pfet_01v8_hvt_w1p00"]
    assert polarity.gate_sweep("n", 1.6) == pytest.approx((0.8, 1.6, 0.4))
    assert polarity.gate_sweep("p", 1.6) == pytest.approx((0.0, 0.8, 0.4))


@pytest.mark.parametrize("up, down, sign", [
    (0.765, 0.755,   1.0),
    (0.755, 0.765,  -1.0),
    (-0.741, -0.751, -1.0),
    (-0.751, -0.741,  1.0),
])
def test_raising_sign_in_either_order(up, down, sign):
    assert polarity.raising_sign("device", {"up": up, "down": down}) == sign


def test_raising_sign_of_equal_thresholds_fails():
    with pytest.raises(polarity.PolarityError, match="delvto of either sign gives"):
        polarity.raising_sign("device", {"up": 0.76, "down": -0.76})


def test_largest_in_either_order():
    assert polarity.largest([1e-7, -3e-7]) == pytest.approx(3e-7)
    assert polarity.largest([-3e-7, 1e-7]) == pytest.approx(3e-7)


def test_linear_prediction_by_hand():
    k = [0.1e-9, -0.02e-9, 0.0]
    shifts = [[0.010, 0.005, 0.003], [0.020, 0.0, 0.001]]
    assert polarity.linear_prediction(k, shifts) == pytest.approx([0.9e-12, 2.0e-12], rel=1e-12)


@pytest.mark.parametrize("k, shifts, message", [
    ([1e-10, 2e-10], [[0.01, 0.01, 0.01]], "2 sensitivities against shifts of shape"),
    ([1e-10],        [0.01],               "against shifts of shape"),
    ([],             np.zeros((2, 0)),     "no sensitivities or no samples"),
    ([1e-10],        np.zeros((0, 1)),     "no sensitivities or no samples"),
    ([np.nan],       [[0.01]],             "not finite"),
    ([1e-10],        [[np.inf]],           "not finite"),
])
def test_bad_linear_prediction_fails(k, shifts, message):
    with pytest.raises(polarity.PolarityError, match=message):
        polarity.linear_prediction(k, shifts)


def synthetic_run(kind, cards, series=1.0, direct=1.0, copy=1.0, reversed_=1.2, sign=None):
    """A device run whose currents are the given multiples of a delvto
    current of 1, 10 and 100 uA."""
    base = np.array([1e-6, 10e-6, 100e-6])
    raising = netlist.RAISING_DELVTO_SIGN[kind] if sign is None else sign
    vth = {"up": 0.76, "down": 0.75} if raising > 0 else {"up": 0.75, "down": 0.76}
    currents = {"unshifted": 1.5 * base, "delvto": base, "series": series * base,
                "reversed": reversed_ * base, "direct": direct * series * base,
                "copy": copy * base}
    device = polarity.DEVICES[0 if kind == "n" else 2]
    return polarity.DeviceRun(device, kind, cards, vth, np.array(polarity.GATE_BIASES), currents)


def synthetic_figures(**zeroed):
    figures = []
    for device in polarity.DEVICES:
        kind = "n" if "nfet" in device.model else "p"
        kit = synthetic_run(kind, "kit", series=1.02)
        run = synthetic_run(kind, "zeroed", **zeroed)
        figures.append(polarity.DeviceFigures(device, kit, run))
    return figures


CORNER_125 = corners.Corner("hot125", "ss", 1.6, 125, "ss_100C_1v60", "automotive grade 1")


def test_report_of_agreeing_routes():
    text, passed = polarity.report(synthetic_figures(series=1.0049), CORNER_125,
                                   "python -m fanos.polarity", "0000000")
    assert passed
    assert "The check passes on all 4 devices." in text
    assert "differ by 2.00% to 2.00% in drain current" in text
    assert "(ss, 1.60 V, 125 C, automotive grade 1)" in text


@pytest.mark.parametrize("zeroed, message", [
    ({"series": 1.0051},   "The check fails on nfet_01v8_w0p42, nfet_01v8_w1p00"),
    ({"series": 0.9949},   "The check fails on nfet_01v8_w0p42, nfet_01v8_w1p00"),
    ({"direct": 1.000002}, "The second routes do not hold on nfet_01v8_w0p42"),
    ({"copy": 0.999998},   "The second routes do not hold on nfet_01v8_w0p42"),
    ({"reversed_": 1.004}, "The second routes do not hold on nfet_01v8_w0p42"),
    ({"sign": -1.0},       "The second routes do not hold on nfet_01v8_w0p42, nfet_01v8_w1p00"),
])
def test_report_past_a_limit_fails(zeroed, message):
    text, passed = polarity.report(synthetic_figures(**zeroed), CORNER_125,
                                   "python -m fanos.polarity", "0000000")
    assert not passed
    assert message in text


def test_report_of_nothing_fails():
    with pytest.raises(polarity.PolarityError, match="no device figures"):
        polarity.report([], CORNER_125, "python -m fanos.polarity", "0000000")


def test_device_run_without_its_files_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="vth_up.raw: cannot read") as error:
        polarity.read_device_run(tmp_path, polarity.DEVICES[0], "n", "kit", 1.6)
    assert "\n" not in str(error.value)


def test_command_without_corner_table_fails(tmp_path):
    with pytest.raises(SystemExit) as exit:
        polarity.main(["--corners", str(tmp_path / "nokit.toml"), "--folder", str(tmp_path)])
    assert str(exit.value).startswith("polarity: corner table not found")
    assert "\n" not in str(exit.value)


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
# Model bins and zeroed cards, ngspice
# ----------------------------------------------------------------------------

def bin_limits(models):
    """{(model, bin): (lmin, lmax, wmin, wmax)} in metres for every size bin
    of the models, read from the kit's own cards."""
    limits = {}
    found = netlist.find_kit_subckts(models, netlist.process_files("ss"))
    for model, (_, _, lines) in found.items():
        for _, statement in netlist.logical_lines("\n".join(lines)):
            words = netlist.split_parameters(statement)
            if words[0].lower() != ".model":
                continue
            values = dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
            limits[(model, words[1].lower())] = tuple(
                netlist.parse_value(values[key]) for key in ("lmin", "lmax", "wmin", "wmax"))
    return limits


def holds(value, low, high):
    return low * (1.0 - 1e-9) <= value <= high * (1.0 + 1e-9)


@pytest.mark.ngspice
def test_reported_bins_hold_each_device_size(tmp_path):
    cell = dlxtn()
    bins = netlist.model_bins(tmp_path, cell)
    assert sorted(bins) == sorted(device.name for device in cell.transistors)
    assert len(set(bins.values())) > 1
    limits = bin_limits(dlxtn_models())
    for device in cell.transistors:
        lmin, lmax, wmin, wmax = limits[(device.model, bins[device.name].lower())]
        assert holds(device.length_m, lmin, lmax), (device.name, bins[device.name])
        assert holds(device.width_m, wmin, wmax), (device.name, bins[device.name])


def shown_terms(log, marker):
    """{device path: {term: value}} printed by showmod after an echo of
    marker and a device path."""
    values = {}
    device = None
    for line in log.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == marker:
            device = words[1]
            values[device] = {}
        elif device and len(words) == 2 and words[0] in netlist.MOBILITY_FIELD_TERMS:
            values[device][words[0]] = float(words[1])
        elif words[:1] == ["end"]:
            device = None
    return values


@pytest.mark.ngspice
def test_zeroed_cards_reach_every_device(tmp_path):
    cell = dlxtn()
    bins = netlist.model_bins(tmp_path / "bins", cell)
    copies = netlist.delvto_copies(tmp_path, dlxtn_models())
    instances = {"X0": cell.name, "X1": "dlxtn_shifted", "X2": "dlxtn_dv"}
    grounded = " ".join("0" for _ in cell.ports)
    lines = ["* mobility-field terms of every device"]
    lines += spice.model_lines("ss")
    lines += [f'.include "{copies}"', "\n".join(cell.lines),
              netlist.insert_shift_sources(cell, name="dlxtn_shifted"),
              netlist.rewrite_with_copies(cell, "dlxtn_dv")]
    lines += [f"{instance} {grounded} {subckt}" for instance, subckt in instances.items()]
    lines += [".control", "set num_threads=1", "op"]
    terms = " ".join(netlist.MOBILITY_FIELD_TERMS)

    def show(marker):
        shown = []
        for instance in instances:
            for path in netlist.inner_device_paths(cell, instance).values():
                shown += [f"echo {marker} {path}", f"showmod {path} : {terms}", "echo end"]
        return shown

    lines += show("kit")
    lines += netlist.deck_mobility_field_lines(cell, instances, bins)
    lines += show("zeroed")
    lines += [".endc", ".end"]
    run = spice.run_ngspice(tmp_path, "zeroed", "\n".join(lines) + "\n")
    log = run.log.read_text()

    kit, zeroed = shown_terms(log, "kit"), shown_terms(log, "zeroed")
    assert len(kit) == len(zeroed) == 3 * len(cell.transistors)
    for path, values in zeroed.items():
        assert sorted(values) == sorted(netlist.MOBILITY_FIELD_TERMS), path
        assert all(value == 0.0 for value in values.values()), path
        assert any(value != 0.0 for value in kit[path].values()), path


# ----------------------------------------------------------------------------
# Polarity against delvto, ngspice
# ----------------------------------------------------------------------------

DEVICE_NAMES = [device.name for device in polarity.DEVICES]


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    corner = corners.load("corners.toml").get(polarity.CORNER)
    folder = tmp_path_factory.mktemp("polarity")
    return corner, {device.name: polarity.measure_device(device, folder, corner)
                    for device in polarity.DEVICES}


def differences(run, route, reference="delvto"):
    return ", ".join(f"{difference + 0.0:+.2e} at |Vgs| {bias:.1f} V"
                     for difference, bias in zip(run.difference(route, reference), run.biases))


@pytest.mark.ngspice
@pytest.mark.parametrize("name", DEVICE_NAMES)
def test_delvto_sign_raising_threshold(measured, name):
    figures = measured[1][name]
    for run in (figures.kit, figures.zeroed):
        assert run.raising_sign == netlist.RAISING_DELVTO_SIGN[run.kind], run.cards


@pytest.mark.ngspice
@pytest.mark.parametrize("name", DEVICE_NAMES)
def test_shift_source_matches_delvto(measured, name):
    figures = measured[1][name]
    print(f"{name} zeroed cards: {differences(figures.zeroed, 'series')}; "
          f"kit cards, not gated: {differences(figures.kit, 'series')}")
    assert figures.agrees, f"series source against delvto: {differences(figures.zeroed, 'series')}"
    assert netlist.currents_agree(figures.zeroed.currents["series"],
                                  figures.zeroed.currents["delvto"])


@pytest.mark.ngspice
@pytest.mark.parametrize("name", DEVICE_NAMES)
def test_reversed_shift_source_fails_the_bound(measured, name):
    for run in (measured[1][name].kit, measured[1][name].zeroed):
        assert not netlist.currents_agree(run.currents["reversed"], run.currents["delvto"])


@pytest.mark.ngspice
@pytest.mark.parametrize("name", DEVICE_NAMES)
def test_series_source_equals_the_gate_driven_directly(measured, name):
    for run in (measured[1][name].kit, measured[1][name].zeroed):
        assert polarity.largest(run.difference("series", "direct")) <= polarity.SECOND_ROUTE, (
            f"{run.cards}: {differences(run, 'series', 'direct')}")
        assert polarity.largest(run.difference("unshifted", "series")) > 0.05, run.cards


@pytest.mark.ngspice
@pytest.mark.parametrize("name", DEVICE_NAMES)
def test_delvto_alter_equals_the_copy(measured, name):
    for run in (measured[1][name].kit, measured[1][name].zeroed):
        assert polarity.largest(run.difference("delvto", "copy")) <= polarity.SECOND_ROUTE, (
            f"{run.cards}: {differences(run, 'delvto', 'copy')}")


@pytest.mark.ngspice
def test_report_of_the_measured_devices(measured):
    corner, figures = measured
    text, passed = polarity.report(list(figures.values()), corner, "python -m fanos.polarity",
                                   "0000000")
    assert passed
    assert text.splitlines()[0] == ("Generated by `python -m fanos.polarity` at commit "
                                    "0000000.")
    assert "The check passes on all 4 devices." in text
    assert "mobmod = 0" in text
    assert sum(line.endswith(" pass") for line in text.splitlines()) == 12


# ----------------------------------------------------------------------------
# Delvto copies, ngspice
# ----------------------------------------------------------------------------

GATE_DRIVE = 0.8


def probe_copies(folder, cell, temperature, vdd):
    """Threshold and delvto of a bare device of each model in the cell, on
    the kit subcircuit and on its copy with dv = +PROBE_SHIFT ('up') and
    -PROBE_SHIFT ('down'), at one operating point."""
    shift = polarity.PROBE_SHIFT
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
                                       ("up", netlist.copy_name(model), f"dv={shift}"),
                                       ("down", netlist.copy_name(model), f"dv={-shift}")):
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
        sign = polarity.raising_sign(model, figures["vth"])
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
        shift = polarity.PROBE_SHIFT
        assert delvto["up"] - delvto["kit"] == pytest.approx(shift, abs=1e-12), model
        assert delvto["down"] - delvto["kit"] == pytest.approx(-shift, abs=1e-12), model
        vth = figures["vth"]
        assert min(vth["up"], vth["down"]) < vth["kit"] < max(vth["up"], vth["down"]), model
    assert copy_signs(probe) == netlist.RAISING_DELVTO_SIGN


# ----------------------------------------------------------------------------
# Mean delay shift, ngspice
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def mean_shift(tmp_path_factory):
    return polarity.mean_shift_run(tmp_path_factory.mktemp("mean_shift"))


def shown(figures, method="series", reference="copies"):
    return "; ".join(f"{arc} {edge} {method} {f.method / PS:.4f} ps, {reference} "
                     f"{f.reference / PS:.4f} ps, difference {f.difference / PS:+.4f} ps "
                     f"({f.difference / f.reference:+.2%}), limit {f.limit / PS:.4f} ps"
                     for (arc, edge), f in figures.items())


@pytest.mark.ngspice
def test_mean_delay_shift_matches_delvto_copies(mean_shift):
    ok, figures = netlist.mean_shift_agrees(mean_shift.method, mean_shift.reference)
    print(shown(figures))
    assert len(figures) == 4
    for key, figure in figures.items():
        assert figure.reference > 0.0, f"{key}: RTN did not slow the cell, {shown(figures)}"
    assert ok, f"mean delay shift of the series sources against the delvto copies: {shown(figures)}"


@pytest.mark.ngspice
def test_mean_delay_shift_near_linear_prediction(mean_shift):
    assert mean_shift.shifts.shape == (polarity.MEAN_SHIFT_SAMPLES, len(mean_shift.devices))
    for measured, name in ((mean_shift.method, "series"), (mean_shift.reference, "copies")):
        ok, figures = netlist.mean_shift_agrees(mean_shift.prediction, measured)
        print(shown(figures, "linear", name))
        assert ok, f"linear prediction against the {name}: {shown(figures, 'linear', name)}"


@pytest.mark.ngspice
def test_nominal_instances_of_both_routes_agree(mean_shift):
    for key, (series, copies) in mean_shift.nominal.items():
        print(f"{key}: series nominal {series / PS:.4f} ps, copies nominal {copies / PS:.4f} ps")
        assert abs(series - copies) <= 0.02 * PS, (
            f"{key}: series nominal {series / PS:.4f} ps, copies nominal {copies / PS:.4f} ps")
