import re
import shutil

import pandas as pd
import pytest

from conftest import CASES
from fixedleak.leakage.devices import (NOT_DEFINED, REGIONS, DeviceError, Size, device_job, device_sizes, fit_devices,
                               fit_grid, fit_line, read_devices, size_exact_weights)
from fixedleak.jobs import run_job
from fixedleak.kits import get_kit
from fixedleak.rawfile import RawFileError, read_raw

SKY130 = get_kit("sky130")
GRID = fit_grid(SKY130)
OUTSIDE_SIZE = SKY130.fit_grid.outside
STORED_TABLE = CASES / "single_devices_tunnelling.csv"
HAND_GRID = ((0.42, 0.15), (0.42, 0.30), (0.84, 0.15), (0.84, 0.30), (1.68, 0.15), (1.68, 0.30))
# the size farthest from its fitted line in the tunnelling variant, whose PMOS lies 38.5% above it
RESIMULATED = Size("pmos", 0.84, 0.15)


def run_variant(factory, variant, models_for, sizes=None):
    kit = get_kit("sky130")
    corner = kit.corner("tt_025C_1v80")
    folder = factory.mktemp(variant)
    sizes = sizes or device_sizes(kit)
    job = device_job(kit, corner, variant, models_for(kit, corner, folder / "models"), folder, sizes)
    run_job(job)
    return kit, corner, sizes, job, read_devices(kit, job.raw, job.log, sizes)


@pytest.fixture(scope="module")
def shipped(tmp_path_factory):
    return run_variant(tmp_path_factory, "shipped", lambda kit, corner, folder: kit.model_lines(corner))


@pytest.fixture(scope="module")
def tunnelling(tmp_path_factory):
    from fixedleak.leakage.tunnelling import variant_models

    return run_variant(tmp_path_factory, "tunnelling",
                       lambda kit, corner, folder: variant_models(kit, corner, "tunnelling", folder))


@pytest.fixture(scope="module")
def tunnelling_alone(tmp_path_factory):
    from fixedleak.leakage.tunnelling import variant_models

    return run_variant(tmp_path_factory, "tunnelling_alone",
                       lambda kit, corner, folder: variant_models(kit, corner, "tunnelling", folder), (RESIMULATED,))


@pytest.fixture(scope="module")
def stored():
    return pd.read_csv(STORED_TABLE)


def table_of(currents, moves=None):
    moves = moves or {}
    rows = [{"polarity": polarity, "width": width, "length": length, "region": "strong", "i_gate": current,
             "gate_gmin_change": moves.get((polarity, width, length), 0.0) * current}
            for (polarity, width, length), current in currents.items()]
    return pd.DataFrame(rows)


def line_currents(nmos_slope, pmos_slope, outside=None):
    currents = {}
    for polarity, slope in (("nmos", nmos_slope), ("pmos", pmos_slope)):
        for width, length in GRID + [OUTSIDE_SIZE]:
            currents[polarity, width, length] = slope * width * length
    if outside:
        for polarity, factor in outside.items():
            currents[(polarity, *OUTSIDE_SIZE)] *= factor
    return currents


def strong_current(table, polarity, width, length):
    rows = table[(table.region == "strong") & (table.polarity == polarity) & (table.width == width)
                 & (table.length == length)]
    assert len(rows) == 1, f"{polarity} W {width:g} L {length:g}: {len(rows)} strong-inversion rows"
    return float(rows.i_gate.iloc[0])


def hand_slope(table, polarity):
    # least squares through the origin: slope = sum(a I) / sum(a a), with a = W L
    products, squares = 0.0, 0.0
    for width, length in HAND_GRID:
        area = width * length
        products += area * strong_current(table, polarity, width, length)
        squares += area * area
    return products / squares


def test_two_sizes_in_either_order_give_the_same_slope():
    sizes, currents = [(0.42, 0.15), (1.68, 0.30)], [7.0e-18, 5.2e-17]
    forward = fit_line("nmos", sizes, currents)
    backward = fit_line("nmos", sizes[::-1], currents[::-1])
    assert forward.slope == pytest.approx(backward.slope, rel=1e-12, abs=0)
    assert forward.largest_residual == pytest.approx(backward.largest_residual, rel=1e-12, abs=0)
    assert forward.largest_size == backward.largest_size


def test_a_line_through_the_origin_recovers_its_slope():
    fit = fit_line("nmos", GRID, [1.25e-16 * width * length for width, length in GRID])
    assert fit.defined
    assert fit.slope == pytest.approx(1.25e-16, rel=1e-12, abs=0)


def test_an_exact_line_has_zero_residual():
    fit = fit_line("pmos", GRID, [3.0e-17 * width * length for width, length in GRID])
    assert fit.rms_residual == pytest.approx(0.0, abs=1e-12)
    assert fit.largest_residual == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("larger, smaller", [(3, 0), (0, 3)])
def test_largest_residual_is_reported_with_its_size(larger, smaller):
    currents = [2.0e-16 * width * length for width, length in GRID]
    currents[larger] *= 1.5
    currents[smaller] *= 1.2
    fit = fit_line("nmos", GRID, currents)
    assert fit.largest_size == GRID[larger]
    assert fit.largest_residual > 0.2
    assert fit.rms_residual < abs(fit.largest_residual)


@pytest.mark.parametrize("move, passes", [(0.0099, True), (0.0101, False)])
def test_a_strong_gate_current_that_moves_with_gmin_fails_the_fit(kit, move, passes):
    currents = line_currents(1.5e-16, 6.0e-17)
    table = table_of(currents, {("pmos", 0.84, 0.30): move})
    if passes:
        assert fit_devices(table, kit).defined
    else:
        with pytest.raises(DeviceError, match=r"pmos W 0.84 L 0.3 moves by .* between the gmin sweeps"):
            fit_devices(table, kit)


@pytest.mark.parametrize("factors, errors", [
    ({"pmos": 1.10}, {"nmos": 0.0, "pmos": 0.10}),
    ({"nmos": 0.80, "pmos": 3.0}, {"nmos": -0.20, "pmos": 2.0}),
], ids=["pmos 10% above", "nmos below and pmos far above"])
def test_weighting_error_is_reported_with_its_sign_for_both_types_and_has_no_bound(kit, factors, errors):
    result = fit_devices(table_of(line_currents(1.5e-16, 6.0e-17, outside=factors)), kit)
    assert result.defined
    assert set(result.weighting_errors) == {"nmos", "pmos"}
    for polarity, error in errors.items():
        assert result.weighting_errors[polarity] == pytest.approx(error, rel=1e-9, abs=1e-12)


def test_all_zero_currents_leave_the_fit_not_defined(kit):
    fit = fit_line("nmos", GRID, [0.0] * len(GRID))
    assert not fit.defined and fit.reason == NOT_DEFINED
    assert fit.slope is None and fit.rms_residual is None and fit.largest_residual is None
    result = fit_devices(table_of(line_currents(0.0, 0.0)), kit)
    assert not result.defined and result.reason.startswith("not defined")
    assert result.k_p is None and result.i_unit is None and result.i_unit_simulated is None
    assert result.weights is None and set(result.weighting_errors.values()) == {None}


def test_zero_beside_non_zero_currents_fails(kit):
    with pytest.raises(DeviceError, match="exactly 0 A at nmos W 0.84 L 0.15 but not at the other sizes"):
        fit_line("nmos", GRID, [0.0 if size == (0.84, 0.15) else 1e-17 for size in GRID])
    currents = {key: (0.0 if key[0] == "nmos" else current) for key, current in line_currents(1e-16, 5e-17).items()}
    with pytest.raises(DeviceError, match="exactly 0 A at nmos W 0.42 L 0.15, .* but not at the other sizes"):
        fit_devices(table_of(currents), kit)


def test_a_negative_current_fails():
    with pytest.raises(DeviceError, match="pmos W 1.68 L 0.3: strong-inversion gate current -1e-17 A"):
        fit_line("pmos", GRID, [-1e-17 if size == (1.68, 0.30) else 1e-17 for size in GRID])


def test_a_current_that_is_not_finite_fails(kit):
    with pytest.raises(DeviceError, match="nmos W 0.42 L 0.15: strong-inversion gate current nan A"):
        fit_line("nmos", GRID, [float("nan")] + [1e-17] * (len(GRID) - 1))
    currents = line_currents(0.0, 0.0)
    currents["pmos", 1.0, 0.2] = float("inf")
    with pytest.raises(DeviceError, match="pmos W 1 L 0.2: strong-inversion gate current inf A"):
        fit_devices(table_of(currents), kit)


@pytest.mark.parametrize("sizes", [[(0.42, 0.15)], [(0.42, 0.15), (0.42, 0.15)]], ids=["one size", "one size twice"])
def test_a_single_size_fails(sizes):
    with pytest.raises(DeviceError, match="the fit needs at least two sizes, found 1"):
        fit_line("nmos", sizes, [1e-17] * len(sizes))


def test_k_p_is_the_slope_ratio_and_i_unit_the_nmos_line_at_minimum_size(kit):
    currents = line_currents(1.5e-16, 6.0e-17, outside={"nmos": 1.02, "pmos": 0.9})
    currents["nmos", 0.42, 0.15] *= 1.01
    result = fit_devices(table_of(currents), kit)
    assert result.defined
    assert result.k_p == pytest.approx(result.fits["pmos"].slope / result.fits["nmos"].slope, rel=1e-12, abs=0)
    assert result.fits["pmos"].slope == pytest.approx(6.0e-17, rel=1e-12, abs=0)
    assert result.i_unit == pytest.approx(result.fits["nmos"].slope * 0.42 * 0.15, rel=1e-12, abs=0)
    assert result.i_unit_simulated == pytest.approx(1.01 * 1.5e-16 * 0.42 * 0.15, rel=1e-12, abs=0)
    assert result.weighting_errors["pmos"] == pytest.approx(-0.1, rel=1e-9, abs=0)


def test_size_exact_weights_are_relative_to_the_minimum_nmos(kit):
    currents = line_currents(1.5e-16, 6.0e-17)
    weights = size_exact_weights(table_of(currents), kit)
    assert weights["nmos", 0.42, 0.15] == 1.0
    assert weights["nmos", 1.68, 0.30] == pytest.approx(8.0, rel=1e-12, abs=0)
    assert weights["pmos", 0.84, 0.15] == pytest.approx(0.8, rel=1e-12, abs=0)
    assert weights["pmos", 1.0, 0.2] == pytest.approx(6.0e-17 * 0.2 / (1.5e-16 * 0.063), rel=1e-12, abs=0)


def test_outside_size_is_fixed_and_not_in_the_fit_grid():
    assert OUTSIDE_SIZE == (1.00, 0.20)
    assert OUTSIDE_SIZE not in GRID
    assert sorted(GRID) == sorted(HAND_GRID)


def test_a_size_given_twice_is_run_once():
    plain = device_sizes(SKY130)
    assert len(plain) == 14
    further = device_sizes(SKY130, [("nmos", 0.42, 0.15), ("pmos", 1.26, 0.15), ("pmos", 1.260, 0.15), ("nmos", 0.65, 0.15)])
    assert further[:14] == plain
    assert further[14:] == (Size("pmos", 1.26, 0.15), Size("nmos", 0.65, 0.15))


def test_an_unknown_polarity_fails():
    with pytest.raises(DeviceError, match="size nfet 0.42 x 0.15: polarity is not one of nmos, pmos"):
        device_sizes(SKY130, [("nfet", 0.42, 0.15)])


def control_block(text):
    return re.search(r"^\.control$(.*?)^\.endc$", text, re.M | re.S).group(1)


def test_device_deck_runs_one_thread(shipped):
    _, corner, _, job, _ = shipped
    assert "set num_threads=1" in control_block(job.deck).splitlines()
    assert f".temp {corner.temperature:g}" in job.deck.splitlines()
    assert job.folder.name == "devices"


def test_every_region_row_is_present_for_every_size(shipped):
    _, _, sizes, _, table = shipped
    found = set(zip(table.polarity, table.width, table.length, table.region))
    expected = {(size.polarity, size.width, size.length, region) for size in sizes for region in REGIONS}
    assert found == expected and len(table) == len(expected)


def test_threshold_source_settles_between_the_rails_and_away_from_both(shipped):
    # measured: V_GS of 0.30 to 0.34 V for NMOS and -0.28 to -0.44 V for PMOS, so the source sits
    # 0.28 to 0.44 V from the on rail and at least 1.3 V from the off rail
    _, corner, _, _, table = shipped
    threshold = table[table.region == "threshold"]
    assert (threshold.v_gs.abs() > 0.2).all() and (threshold.v_gs.abs() < 0.6).all()
    assert (threshold.v_ds == threshold.v_gs).all()
    nmos = threshold[threshold.polarity == "nmos"]
    pmos = threshold[threshold.polarity == "pmos"]
    assert (nmos.v_gs > 0).all() and (pmos.v_gs < 0).all()
    assert (corner.voltage - threshold.v_gs.abs() > 1.2).all()


def test_threshold_nmos_settles_where_the_top_nmos_of_fl_nand2_atop_does_in_state_10(shipped):
    # XMNA in state 10 of the committed case has the same bias: gate and drain at 1.8 V, source above the off XMNB
    _, _, _, _, table = shipped
    plot = next(plot for plot in read_raw(CASES / "fl_nand2_atop.states.raw")
                if plot.scalar("state_index") == 2 and plot.scalar("gmin_value") == 1e-18)
    rows = table[(table.region == "threshold") & (table.polarity == "nmos")]
    row = rows[(rows.width == 0.42) & (rows.length == 0.15)].iloc[0]
    assert row.v_gs == pytest.approx(1.8 - plot.scalar("v(stack)"), rel=0, abs=1e-3)
    assert row.i_drain == pytest.approx(plot.scalar("i(vprobe_xmna_d)"), rel=0.01, abs=0)


@pytest.mark.parametrize("region, v_gs, v_ds", [("strong", 1.8, 0.0), ("off", 0.0, 1.8)], ids=["strong", "off"])
def test_strong_and_off_rows_have_the_planned_bias(shipped, region, v_gs, v_ds):
    _, _, _, _, table = shipped
    for polarity, sign in (("nmos", 1.0), ("pmos", -1.0)):
        rows = table[(table.region == region) & (table.polarity == polarity)]
        assert len(rows) == 7
        assert (rows.v_gs == sign * v_gs).all() and (rows.v_ds == sign * v_ds).all()


def test_shipped_models_have_no_gate_current_and_no_fit(shipped):
    kit, _, _, _, table = shipped
    strong = table[table.region == "strong"]
    assert (strong.i_gate == 0.0).all()
    result = fit_devices(table, kit)
    assert not result.defined and result.reason == NOT_DEFINED
    assert result.k_p is None and result.i_unit is None


def test_tunnelling_gate_current_is_positive_and_gmin_independent(tunnelling):
    kit, _, _, _, table = tunnelling
    strong = table[table.region == "strong"]
    assert (strong.i_gate > 1e-18).all()
    assert (strong.gate_gmin_change <= 0.01 * strong.i_gate).all()
    result = fit_devices(table, kit)
    assert result.defined and result.k_p > 0
    assert result.weights["nmos", 0.42, 0.15] == 1.0


def test_stored_table_holds_the_tunnelling_grid_and_outside_size_of_both_types(stored):
    found = set(zip(stored.polarity, stored.width, stored.length, stored.region))
    expected = {(polarity, width, length, region) for polarity in ("nmos", "pmos")
                for width, length in HAND_GRID + ((1.00, 0.20),) for region in REGIONS}
    assert found == expected and len(stored) == len(expected)
    assert (stored[stored.region == "strong"].i_gate > 1e-18).all()


@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_fitted_slope_of_the_stored_table_is_the_hand_least_squares_slope(kit, stored, polarity):
    fit = fit_devices(stored, kit).fits[polarity]
    assert fit.slope == pytest.approx(hand_slope(stored, polarity), rel=0.01, abs=0)


def test_k_p_and_i_unit_of_the_stored_table_follow_the_hand_slopes(kit, stored):
    nmos, pmos = hand_slope(stored, "nmos"), hand_slope(stored, "pmos")
    result = fit_devices(stored, kit)
    assert result.k_p == pytest.approx(pmos / nmos, rel=0.01, abs=0)
    assert result.i_unit == pytest.approx(nmos * 0.42 * 0.15, rel=0.01, abs=0)
    # the two slopes lie far enough apart that swapped types or a doubled slope would miss by far more than 1%
    for wrong in (nmos / pmos, 2 * pmos / nmos, pmos / (2 * nmos)):
        assert result.k_p != pytest.approx(wrong, rel=0.01, abs=0)
    for wrong in (pmos * 0.42 * 0.15, 2 * nmos * 0.42 * 0.15):
        assert result.i_unit != pytest.approx(wrong, rel=0.01, abs=0)


@pytest.mark.parametrize("doubled, k_p_factor, i_unit_factor", [("pmos", 2.0, 1.0), ("nmos", 0.5, 2.0)])
def test_k_p_is_pmos_over_nmos_and_i_unit_follows_the_nmos_alone(kit, stored, doubled, k_p_factor, i_unit_factor):
    changed = stored.copy()
    changed.loc[changed.polarity == doubled, ["i_gate", "gate_gmin_change"]] *= 2
    before, after = fit_devices(stored, kit), fit_devices(changed, kit)
    assert after.k_p == pytest.approx(k_p_factor * before.k_p, rel=1e-9, abs=0)
    assert after.i_unit == pytest.approx(i_unit_factor * before.i_unit, rel=1e-9, abs=0)


@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_weighting_error_of_the_stored_table_is_the_distance_from_the_hand_line(kit, stored, polarity):
    line = hand_slope(stored, polarity) * 1.00 * 0.20
    distance = (strong_current(stored, polarity, 1.00, 0.20) - line) / line
    assert fit_devices(stored, kit).weighting_errors[polarity] == pytest.approx(distance, rel=0.01, abs=0)


def test_a_pmos_of_the_fit_grid_simulated_alone_draws_what_the_whole_deck_gives(tunnelling, tunnelling_alone):
    _, _, _, _, whole = tunnelling
    _, _, sizes, _, alone = tunnelling_alone
    assert sizes == (RESIMULATED,) and len(alone) == len(REGIONS)
    size = (RESIMULATED.polarity, RESIMULATED.width, RESIMULATED.length)
    assert strong_current(alone, *size) == pytest.approx(strong_current(whole, *size), rel=0.01, abs=0)


def copy_run(job, folder):
    raw, log = folder / job.raw.name, folder / job.log.name
    shutil.copy(job.raw, raw)
    shutil.copy(job.log, log)
    return raw, log


def test_a_missing_raw_file_fails_the_reader(shipped, tmp_path):
    _, _, sizes, job, _ = shipped
    with pytest.raises(RawFileError, match="absent.raw"):
        read_devices(SKY130, tmp_path / "absent.raw", job.log, sizes)


@pytest.mark.parametrize("damage, words", [
    (lambda data: data[:-100], "is truncated"),
    (lambda data: data.replace(b"No. Variables:", b"No. Varables:", 1), "header has no 'No. Variables:' line"),
    (lambda data: data[: data.rindex(b"Title:")], "no operating point at gmin 1e-20"),
    (lambda data: b"", "raw file is empty"),
], ids=["truncated", "header", "one gmin step", "empty"])
def test_a_garbled_raw_file_fails_the_reader(shipped, tmp_path, damage, words):
    _, _, sizes, job, _ = shipped
    raw, log = copy_run(job, tmp_path)
    raw.write_bytes(damage(raw.read_bytes()))
    with pytest.raises(RawFileError, match=re.escape(str(raw)) + ".*" + re.escape(words)):
        read_devices(SKY130, raw, log, sizes)


def test_a_missing_vector_names_the_file_and_the_vector(shipped, tmp_path):
    _, _, sizes, job, _ = shipped
    raw, log = copy_run(job, tmp_path)
    with pytest.raises(RawFileError, match=re.escape(str(raw)) + ".*has no vector v\\(strong_nmos_w2_l0p15_d\\)"):
        read_devices(SKY130, raw, log, sizes + (Size("nmos", 2.0, 0.15),))


def test_a_log_with_an_ngspice_error_fails_the_reader(shipped, tmp_path):
    _, _, sizes, job, _ = shipped
    raw, log = copy_run(job, tmp_path)
    log.write_text(log.read_text() + "\nError: no such vector vprobe_xstrong\n")
    words = f"ngspice reported 'Error: no such vector vprobe_xstrong'; log {re.escape(str(log))}"
    with pytest.raises(DeviceError, match=words):
        read_devices(SKY130, raw, log, sizes)


IHP = get_kit("ihp-sg13g2")
# the PMOS whose gate resistance kept Newton from abstol 1e-17, and the outside size of the kit's grid
IHP_SIZE = Size("pmos", 1.20, 0.13)


@pytest.mark.parametrize("order", [1, -1], ids=["small first", "large first"])
def test_k_p_of_two_sizes_with_unequal_currents_is_the_same_in_either_order(order):
    sizes = [(0.15, 0.13), (0.60, 0.26)]
    nmos, pmos = [1.035e-12, 7.471e-11], [9.282e-13, 1.419e-11]
    areas = [width * length for width, length in sizes]

    def slope(currents):
        return sum(a * i for a, i in zip(areas, currents)) / sum(a * a for a in areas)

    fitted = (fit_line("pmos", sizes[::order], pmos[::order]).slope
              / fit_line("nmos", sizes[::order], nmos[::order]).slope)
    assert fitted == pytest.approx(slope(pmos) / slope(nmos), rel=1e-12, abs=0)


def test_ihp_fits_on_its_own_grid_and_takes_the_weighting_error_at_w_1_2_by_l_0_13():
    currents = {}
    for polarity, slope in (("nmos", 4.0e-10), ("pmos", 9.0e-11)):
        for width, length in fit_grid(IHP) + [(1.20, 0.13)]:
            currents[polarity, width, length] = slope * width * length
    currents["pmos", 1.20, 0.13] *= 1.3
    result = fit_devices(table_of(currents), IHP)
    assert result.k_p == pytest.approx(9.0e-11 / 4.0e-10, rel=1e-12, abs=0)
    assert result.i_unit == pytest.approx(4.0e-10 * 0.15 * 0.13, rel=1e-12, abs=0)
    assert result.weighting_errors["pmos"] == pytest.approx(0.3, rel=1e-9, abs=0)
    assert result.weighting_errors["nmos"] == pytest.approx(0.0, abs=1e-12)
    del currents["nmos", 1.20, 0.13]
    with pytest.raises(DeviceError, match="no strong-inversion row for nmos W 1.2 L 0.13"):
        fit_devices(table_of(currents), IHP)


class StubPlot:
    def __init__(self, values):
        self.values = values

    def scalar(self, name):
        return self.values[name]


def stub_plot(size, probe, model):
    from fixedleak.decks import probe_name
    from fixedleak.leakage.devices import device_name, terminal_net

    device = IHP.devices[f"sg13_lv_{size.polarity}"]
    name = device_name("strong", size)
    values = {f"v({terminal_net('strong', size, terminal)})": 0.0 for terminal in "dgs"}
    values |= {f"i({probe_name(name, terminal)})": 0.0 for terminal in "dg"}
    values[f"i({probe_name(name, 'g')})"] = probe
    values[f"i(@{device.model_path.format(instance=name)}[ige])"] = model
    values["gmin_value"] = 1e-18
    return StubPlot(values), device


@pytest.mark.parametrize("polarity, sign", [("nmos", 1.0), ("pmos", -1.0)])
@pytest.mark.parametrize("probe, passes", [(1.0099e-12, True), (1.0101e-12, False), (0.9901e-12, True),
                                           (0.9899e-12, False)])
def test_a_gate_probe_more_than_1_percent_from_the_models_own_current_fails_the_reader(polarity, sign, probe, passes):
    from fixedleak.leakage.devices import region_terms

    size = Size(polarity, 0.15, 0.13)
    # ngspice gives a PMOS's gate terms with the sign of the device type, opposite to the probe
    plot, device = stub_plot(size, probe, sign * 1.0e-12)
    if passes:
        assert region_terms(plot, "strong", size, device)["i_gate_model"] == 1.0e-12
    else:
        with pytest.raises(DeviceError, match=rf"xstrong_{polarity}_w0p15_l0p13: gate probe .* outside 1%"):
            region_terms(plot, "strong", size, device)


@pytest.fixture(scope="module")
def ihp_device(tmp_path_factory):
    corner = IHP.corner("tt_025C_1v20")
    folder = tmp_path_factory.mktemp("ihp")
    job = device_job(IHP, corner, "shipped", IHP.model_lines(corner), folder, (IHP_SIZE,))
    run_job(job)
    return job, read_devices(IHP, job.raw, job.log, (IHP_SIZE,))


@pytest.fixture(scope="module")
def ihp_hand_deck(tmp_path_factory):
    from fixedleak.decks import RAW_NAME
    from fixedleak.jobs import Job

    corner = IHP.corner("tt_025C_1v20")
    # one PMOS in strong inversion and one off, written by hand in the kit's metres with its .lib line
    deck = "\n".join([
        "* IHP PMOS of W 1.2 by L 0.13 um, strong and off",
        IHP.library_line(corner),
        ".temp 25",
        "vsource s 0 1.2",
        "vbulk b 0 1.2",
        "vgate g 0 0",
        "vdrain d 0 1.2",
        "xstrong d g s b sg13_lv_pmos w=1.2u l=0.13u ad=4.08e-13 as=4.08e-13 pd=3.08u ps=3.08u",
        "vgateoff goff 0 1.2",
        "vdrainoff doff 0 0",
        "xoff doff goff s b sg13_lv_pmos w=1.2u l=0.13u ad=4.08e-13 as=4.08e-13 pd=3.08u ps=3.08u",
        ".control", "set num_threads=1", "set filetype=binary", "op", f"write {RAW_NAME}", "quit", ".endc", ".end"])
    job = Job("hand", tmp_path_factory.mktemp("hand") / "hand", deck + "\n", IHP)
    run_job(job)
    return read_raw(job.raw)[0]


def test_the_ihp_device_deck_reads_every_region_with_the_psp_gate_term(ihp_device):
    job, table = ihp_device
    assert "abstol=1e-15" in job.deck and "[ige]" in job.deck
    assert list(table.region) == list(REGIONS)
    assert (table.i_gate > 0).all()
    assert list(table.i_gate_model) == pytest.approx(list(table.i_gate), rel=0.01, abs=0)
    strong = table[table.region == "strong"].iloc[0]
    assert (strong.v_gs, strong.v_ds) == (pytest.approx(-1.2, abs=1e-12), 0.0)


def test_an_ihp_pmos_draws_in_the_device_deck_what_a_hand_built_deck_gives(ihp_device, ihp_hand_deck):
    _, table = ihp_device
    rows = table.set_index("region")
    assert rows.loc["strong", "i_gate"] == pytest.approx(abs(ihp_hand_deck.scalar("i(vgate)")), rel=0.01, abs=0)
    assert abs(rows.loc["off", "i_drain"]) == pytest.approx(abs(ihp_hand_deck.scalar("i(vdrainoff)")), rel=0.01, abs=0)
