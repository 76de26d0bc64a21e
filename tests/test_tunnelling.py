import os
import re
import subprocess

import pytest

from conftest import CASES
from fixedleak.tunnelling import (TunnellingError, bound_card, card_changes, overlay, read_cards, rewrite,
                                  variant_models)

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
