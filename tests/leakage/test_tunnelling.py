import dataclasses
import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES
from fixedleak.netlist import CellNetlist, Transistor
from fixedleak.leakage.tunnelling import (PSP_GATE_PARAMETERS, TunnellingError, bound_card, bound_model, card_changes,
                                  expression_value, overlay, overlay_changes, psp_bindings, read_cards,
                                  read_subcircuits, rewrite, variant_models)

CARDS = CASES / "models" / "made_up_cards.spice"
SIZES = [(0.42, 0.15), (0.84, 0.15), (1.68, 0.15), (0.42, 0.30), (0.84, 0.30), (1.68, 0.30), (1.00, 0.20),
         (0.55, 0.15), (1.26, 0.15)]


def made_up_nfet():
    return read_cards(CARDS, ["made_up_nfet"])


def test_switches_at_zero_go_to_one_and_zero_exponents_to_their_bsim4_defaults():
    card = made_up_nfet()["made_up_nfet"][0]
    changes = {(change.key, change.old, change.new) for change in card_changes(card, CARDS)}
    assert changes == {("igcmod", "0", "1"), ("igbmod", "0", "1"), ("nigc", "0", "1"), ("nigbinv", "0", "3")}


def test_a_card_whose_flags_are_already_one_is_left_alone():
    cards = made_up_nfet()
    assert card_changes(cards["made_up_nfet"][1], CARDS) == []
    lines = CARDS.read_text().splitlines()
    changes = card_changes(cards["made_up_nfet"][0], CARDS)
    rewritten = rewrite(lines, cards, changes)
    second = cards["made_up_nfet"][1]
    assert rewritten[second.first_line - 1:second.last_line] == lines[second.first_line - 1:second.last_line]


def test_a_card_missing_a_flag_is_an_error_not_a_default():
    card = read_cards(CARDS, ["made_up_pfet"])["made_up_pfet"][0]
    with pytest.raises(TunnellingError, match=r"made_up_cards.spice:\d+: card made_up_pmodel.1 has no igbmod"):
        card_changes(card, CARDS)


def test_rewrite_touches_only_the_changed_keys_of_the_kit_devices():
    cards = made_up_nfet()
    lines = CARDS.read_text().splitlines()
    changes = card_changes(cards["made_up_nfet"][0], CARDS)
    rewritten = rewrite(lines, cards, changes)
    differing = [(old, new) for old, new in zip(lines, rewritten) if old != new]
    assert differing == [
        ("+ version = 4.5 igcmod = 0 igbmod = 0", "+ version = 4.5 igcmod = 1 igbmod = 1"),
        ("+ nigc = 0 poxedge = 1 pigcd = 0.5", "+ nigc = 1 poxedge = 1 pigcd = 0.5"),
        ("+ nigbinv = 0 nigbacc = 2", "+ nigbinv = 3 nigbacc = 2"),
    ]


def test_a_missing_subcircuit_is_an_error():
    with pytest.raises(TunnellingError, match="no subcircuit made_up_missing"):
        read_cards(CARDS, ["made_up_missing"])


def test_a_missing_card_file_is_an_error(tmp_path):
    with pytest.raises(TunnellingError, match="absent.spice"):
        read_cards(tmp_path / "absent.spice", ["made_up_nfet"])


@pytest.mark.parametrize("width, card", [(0.42, "made_up_nmodel.1"), (0.99, "made_up_nmodel.1"),
                                         (1.00, "made_up_nmodel.2"), (1.01, "made_up_nmodel.2")])
def test_a_size_on_a_shared_bin_edge_binds_the_card_defined_last(width, card):
    assert bound_card(made_up_nfet(), "made_up_nfet", width, 0.15, 1e-6, CARDS).name == card


def test_a_size_outside_every_bin_is_an_error():
    with pytest.raises(TunnellingError, match=r"made_up_nfet at W 0.42 L 2 lies in no bin"):
        bound_card(made_up_nfet(), "made_up_nfet", 0.42, 2.0, 1e-6, CARDS)


def test_an_unknown_variant_is_refused(kit, corner, tmp_path):
    with pytest.raises(TunnellingError, match="unknown variant 'quantum'; known variants: shipped, tunnelling"):
        variant_models(kit, corner, "quantum", tmp_path)


@pytest.fixture(scope="module")
def kit_overlay(tmp_path_factory):
    from fixedleak.kits import get_kit

    kit = get_kit("sky130")
    corner = kit.corner("tt_025C_1v80")
    folder = tmp_path_factory.mktemp("overlay")
    models, changes = overlay(kit, corner, folder)
    return kit, corner, folder, models, changes


def test_the_overlay_replaces_only_the_fet_file_of_the_section(kit_overlay):
    kit, corner, folder, models, _ = kit_overlay
    shipped = kit.model_lines(corner).splitlines()
    written = models.splitlines()
    differing = [(old, new) for old, new in zip(shipped, written) if old != new]
    assert len(written) == len(shipped)
    assert differing == [(f'.include "{kit.resolve(kit.model_binding)}"', f'.include "{folder / "models_fet.spice"}"')]


def test_the_overlay_changes_every_card_of_both_devices(kit_overlay):
    kit, _, folder, _, changes = kit_overlay
    counts = {}
    for change in changes:
        counts[change.device, change.key, change.old, change.new] = counts.get((change.device, change.key, change.old, change.new), 0) + 1
    nfet, pfet = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
    assert counts == {
        (nfet, "igcmod", "0", "1"): 48, (nfet, "igbmod", "0", "1"): 48, (nfet, "nigc", "0", "1"): 48,
        (nfet, "nigbinv", "0", "3"): 48, (nfet, "nigbacc", "0", "1"): 48,
        (pfet, "igcmod", "0", "1"): 48, (pfet, "igbmod", "0", "1"): 48,
    }
    shipped = kit.resolve(kit.model_binding).read_text().splitlines()
    written = (folder / "models_fet.spice").read_text().splitlines()
    assert len(written) == len(shipped)
    changed = [index for index, (old, new) in enumerate(zip(shipped, written)) if old != new]
    assert 96 <= len(changed) <= len(changes)


def test_the_bins_read_from_the_cards_are_the_bins_ngspice_binds(kit, corner, tmp_path):
    binding = kit.resolve(kit.model_binding)
    cards = read_cards(binding, list(kit.own_devices))
    lines, expected, shows = [kit.model_lines(corner), "vsupply high 0 1.8"], [], []
    for model, device in kit.own_devices.items():
        for index, (width, length) in enumerate(SIZES):
            # ngspice cuts the printed model name at 20 characters, so instance names stay short
            name = f"x{device.polarity[0]}{index}"
            lines.append(f"{name} high high 0 0 {model} w={width:g} l={length:g}")
            shows.append(f"showmod m.{name}.m{model} : lmin")
            expected.append((name, bound_card(cards, model, width, length, kit.scale, binding).name))
    lines += [".control", "set num_threads=1", "op", *shows, "quit", ".endc", ".end"]
    (tmp_path / "bins.sp").write_text("* bins\n" + "\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "bins.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    bound = re.findall(r"^\s*model\s+(\w+):(\S+)\s*$", result.stdout, flags=re.MULTILINE)
    assert result.returncode == 0
    assert sorted(bound) == sorted(expected)


PSP_MODELS = CASES / "models" / "made_up_psp.lib"


@pytest.fixture
def ihp():
    from fixedleak.kits import get_kit

    kit = get_kit("ihp-sg13g2")
    return kit, kit.corner("tt_025C_1v20")


def made_up_device(model, width=0.5, length=0.2):
    # ad, as, pd and ps of the kit's diffusion rule, as a cell file would give them
    return Transistor("XMADE", "nmos", model, "d", "g", "s", "b", width, length, 1, width * 0.34, width * 0.34,
                      2 * (width + 0.34), 2 * (width + 0.34), 1e6)


def made_up_bindings(ihp, model, **size):
    kit, corner = ihp
    kit = dataclasses.replace(kit, model_binding=str(PSP_MODELS))
    return psp_bindings(kit, corner, {"made_up": CellNetlist("made_up", PSP_MODELS, (), (), (),
                                                              (made_up_device(model, **size),))})


def ihp_cells(kit):
    from fixedleak.study import load_cells

    return load_cells(kit, folder=CASES / "ihp")[1]


def test_ihp_refuses_the_tunnelling_variant_and_the_overlay(ihp, tmp_path):
    kit, corner = ihp
    with pytest.raises(TunnellingError, match="unknown variant 'tunnelling'; known variants: shipped$"):
        variant_models(kit, corner, "tunnelling", tmp_path)
    with pytest.raises(TunnellingError, match="kit ihp-sg13g2 runs no tunnelling overlay; its variants are shipped"):
        overlay_changes(kit)
    assert variant_models(kit, corner, "shipped", tmp_path) == kit.model_lines(corner)


def test_the_ihp_cells_bind_the_psp_cards_of_the_kit_files(ihp):
    kit, corner = ihp
    rows = psp_bindings(kit, corner, ihp_cells(kit))
    cards = {(row["cell"], row["device"]): row["card"] for row in rows}
    assert {key: card.name for key, card in cards.items()} == {
        ("fl_inv", "XMP"): "sg13g2_lv_pmos_psp", ("fl_inv", "XMN"): "sg13g2_lv_nmos_psp",
        ("fl_nand2_atop", "XMPA"): "sg13g2_lv_pmos_psp", ("fl_nand2_atop", "XMPB"): "sg13g2_lv_pmos_psp",
        ("fl_nand2_atop", "XMNA"): "sg13g2_lv_nmos_psp", ("fl_nand2_atop", "XMNB"): "sg13g2_lv_nmos_psp"}
    nmos = cards["fl_inv", "XMN"]
    assert nmos.path.name == "sg13g2_moslv_parm.lib" and nmos.kind == "psp103va"
    assert {key: nmos.text(key) for key in ("swigate", "igovw", "gc3o", "iginvlw")} == {
        "swigate": "1.0", "igovw": "3026.8", "gc3o": "-0.4698",
        "iginvlw": "'121290.0 *(1+2.4761e-07 /l)*(1+-2.1167e-08 /w)'"}
    assert set(PSP_GATE_PARAMETERS) <= set(nmos.parameters)


def test_the_psp_cards_read_are_the_cards_ngspice_binds(ihp, tmp_path):
    kit, corner = ihp
    cell = ihp_cells(kit)["fl_inv"]
    rows = psp_bindings(kit, corner, {"fl_inv": cell})
    keys = list(PSP_GATE_PARAMETERS)
    lines, shows = [kit.model_lines(corner), "vsupply high 0 1.2"], []
    # ngspice cuts the printed instance and model name at 21 characters, so instance names stay short
    for index, device in enumerate(cell.transistors):
        lines.append(f"x{index} high high 0 0 {device.model} {device.parameters()}")
        shows.append(f"showmod n.x{index}.n{device.model} : {' '.join(keys)}")
    lines += [".control", "set num_threads=1", "op", *shows, "quit", ".endc", ".end"]
    (tmp_path / "cards.sp").write_text("* cards\n" + "\n".join(lines) + "\n")
    shutil.copy(kit.resolve(kit.init_file), tmp_path / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "cards.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1", **dict(kit.environment)))
    assert result.returncode == 0
    # showmod prints the model type, the instance and its card, then one line per parameter with six digits
    shown, kind, current = {}, None, None
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) > 2 and words[1] == "models":
            kind = words[0].lower()
        elif len(words) == 2 and words[0] == "model":
            instance, card = words[1].split(":", 1)
            current = shown[instance] = {"kind": kind, "card": card}
        elif current is not None and len(words) == 2:
            current[words[0]] = words[1]
    assert sorted(shown) == ["x0", "x1"]
    for index, row in enumerate(rows):
        found = shown[f"x{index}"]
        assert (found["kind"], found["card"]) == (row["card"].kind, row["card"].name)
        for key in keys:
            assert float(found[key]) == pytest.approx(row["values"][key], rel=1e-5, abs=0), key


def test_a_psp_card_is_read_with_its_expressions_at_the_devices_size(ihp):
    row, = made_up_bindings(ihp, "made_up_nmos")
    assert row["card"].name == "made_up_nmos_psp"
    # 1000 (1 + 1e-7 / 2e-7) (1 - 2e-8 / 5e-7), and the section's made_up_toxo of 1.5
    assert row["values"]["iginvlw"] == pytest.approx(1000 * 1.5 * 0.96, rel=1e-12)
    assert row["values"]["toxo"] == pytest.approx(3.0e-9, rel=1e-12)
    assert row["values"]["lov"] == pytest.approx(3e-8, rel=1e-12)
    assert row["values"]["igovw"] == 100.0 and "chibo" not in row["values"]


@pytest.mark.parametrize("names, model", [
    ({"rfmode": 0, "as": 0}, "made_up_nmos_plain"),
    ({"rfmode": 0, "as": 1.7e-13}, "made_up_nmos_psp"),
    ({"rfmode": 1, "as": 1.7e-13}, "made_up_nmos_psp_rf"),
    ({"rfmode": 2, "as": 1.7e-13}, "made_up_nmos_other"),
], ids=["plain", "with geometry", "elseif", "else"])
def test_the_branch_taken_follows_the_instances_parameters(names, model):
    subcircuit = read_subcircuits(PSP_MODELS, ["made_up_nmos"])["made_up_nmos"]
    assert bound_model(subcircuit, {"w": 5e-7, "l": 2e-7, **names}) == model


@pytest.mark.parametrize("model, words", [
    ("made_up_missing", r"subcircuit made_up_missing binds card made_up_absent_psp, which none of its included "
                        "files holds"),
    ("made_up_garbled", r"made_up_psp_garbled.lib:2: card made_up_garbled_psp: a quote is not closed"),
    ("made_up_misspelt", r"made_up_psp_parm.lib:\d+: card made_up_misspelt_psp, igovw: '1oo.0' is not an expression"),
    ("made_up_bsim", r"made_up_psp_parm.lib:\d+: card made_up_bsim_card is a nmos, not a PSP 103 card"),
    ("made_up_unincluded", r"subcircuit made_up_unincluded includes .*made_up_absent_parm.lib, which does not exist"),
    ("made_up_unended", r"subcircuit made_up_unended has an .if without .endif"),
    ("made_up_absent", r"made_up_psp.lib: no subcircuit made_up_absent"),
], ids=["missing card", "garbled card", "garbled value", "not psp", "missing file", "unended if", "no subcircuit"])
def test_a_missing_or_garbled_psp_card_fails_naming_it(ihp, model, words):
    with pytest.raises(TunnellingError, match=words):
        made_up_bindings(ihp, model)


@pytest.mark.parametrize("text, names, value", [
    ("'2*(1+-1e-07 /l)'", {"l": 2e-7}, 1.0),
    ("floor(floor(ng/2+0.501)*2+0.001) != ng", {"ng": 1}, True),
    ("floor(floor(ng/2+0.501)*2+0.001) != ng", {"ng": 2}, False),
    ("0.35u", {}, 3.5e-7),
    ("as <= 1e-50", {"as": 0}, True),
], ids=["expression", "odd fingers", "even fingers", "suffix", "keyword name"])
def test_spice_expressions_take_the_names_they_are_given(text, names, value):
    assert expression_value(text, names, "test") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, words", [("'2*unknown'", "names unknown, which has no value"),
                                         ("'2*(1+'", "is not an expression"),
                                         ("'__import__(1)'", "holds '__import__(1)', which is not read"),
                                         ("'1/(l-l)'", "divides by zero")])
def test_an_expression_that_cannot_be_read_fails(text, words):
    with pytest.raises(TunnellingError, match=re.escape(words)):
        expression_value(text, {"l": 2e-7}, "test")
