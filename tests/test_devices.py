import re
import shutil

import pandas as pd
import pytest

from conftest import CASES
from fixedleak.devices import (NOT_DEFINED, OUTSIDE_SIZE, REGIONS, DeviceError, Size, device_job, device_sizes,
                               fit_devices, fit_grid, fit_line, read_devices, size_exact_weights)
from fixedleak.jobs import run_job
from fixedleak.kits import get_kit
from fixedleak.rawfile import RawFileError, read_raw

STORED_TABLE = CASES / "single_devices_tunnelling.csv"
HAND_GRID = ((0.42, 0.15), (0.42, 0.30), (0.84, 0.15), (0.84, 0.30), (1.68, 0.15), (1.68, 0.30))
# the size farthest from its fitted line in the tunnelling variant, whose PMOS lies 38.5% above it
RESIMULATED = Size("pmos", 0.84, 0.15)


def run_variant(factory, variant, models_for, sizes=None):
    kit = get_kit("sky130")
    corner = kit.corner("tt_025C_1v80")
    folder = factory.mktemp(variant)
    sizes = sizes or device_sizes()
    job = device_job(kit, corner, variant, models_for(kit, corner, folder / "models"), folder, sizes)
    run_job(job)
    return kit, corner, sizes, job, read_devices(job.raw, job.log, sizes)


@pytest.fixture(scope="module")
def shipped(tmp_path_factory):
    return run_variant(tmp_path_factory, "shipped", lambda kit, corner, folder: kit.model_lines(corner))


@pytest.fixture(scope="module")
def tunnelling(tmp_path_factory):
    from fixedleak.tunnelling import variant_models

    return run_variant(tmp_path_factory, "tunnelling",
                       lambda kit, corner, folder: variant_models(kit, corner, "tunnelling", folder))


@pytest.fixture(scope="module")
def tunnelling_alone(tmp_path_factory):
    from fixedleak.tunnelling import variant_models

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
        for width, length in fit_grid() + [OUTSIDE_SIZE]:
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
    fit = fit_line("nmos", fit_grid(), [1.25e-16 * width * length for width, length in fit_grid()])
    assert fit.defined
    assert fit.slope == pytest.approx(1.25e-16, rel=1e-12, abs=0)


def test_an_exact_line_has_zero_residual():
    fit = fit_line("pmos", fit_grid(), [3.0e-17 * width * length for width, length in fit_grid()])
    assert fit.rms_residual == pytest.approx(0.0, abs=1e-12)
    assert fit.largest_residual == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("larger, smaller", [(3, 0), (0, 3)])
def test_largest_residual_is_reported_with_its_size(larger, smaller):
    currents = [2.0e-16 * width * length for width, length in fit_grid()]
    currents[larger] *= 1.5
    currents[smaller] *= 1.2
    fit = fit_line("nmos", fit_grid(), currents)
    assert fit.largest_size == fit_grid()[larger]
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
    fit = fit_line("nmos", fit_grid(), [0.0] * len(fit_grid()))
    assert not fit.defined and fit.reason == NOT_DEFINED
    assert fit.slope is None and fit.rms_residual is None and fit.largest_residual is None
    result = fit_devices(table_of(line_currents(0.0, 0.0)), kit)
    assert not result.defined and result.reason.startswith("not defined")
    assert result.k_p is None and result.i_unit is None and result.i_unit_simulated is None
    assert result.weights is None and set(result.weighting_errors.values()) == {None}


def test_zero_beside_non_zero_currents_fails(kit):
    with pytest.raises(DeviceError, match="exactly 0 A at nmos W 0.84 L 0.15 but not at the other sizes"):
        fit_line("nmos", fit_grid(), [0.0 if size == (0.84, 0.15) else 1e-17 for size in fit_grid()])
    currents = {key: (0.0 if key[0] == "nmos" else current) for key, current in line_currents(1e-16, 5e-17).items()}
    with pytest.raises(DeviceError, match="exactly 0 A at nmos W 0.42 L 0.15, .* but not at the other sizes"):
        fit_devices(table_of(currents), kit)


def test_a_negative_current_fails():
    with pytest.raises(DeviceError, match="pmos W 1.68 L 0.3: strong-inversion gate current -1e-17 A"):
        fit_line("pmos", fit_grid(), [-1e-17 if size == (1.68, 0.30) else 1e-17 for size in fit_grid()])


def test_a_current_that_is_not_finite_fails(kit):
    with pytest.raises(DeviceError, match="nmos W 0.42 L 0.15: strong-inversion gate current nan A"):
        fit_line("nmos", fit_grid(), [float("nan")] + [1e-17] * (len(fit_grid()) - 1))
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
    assert OUTSIDE_SIZE not in fit_grid()
    assert sorted(fit_grid()) == sorted(HAND_GRID)


def test_a_size_given_twice_is_run_once():
    plain = device_sizes()
    assert len(plain) == 14
    further = device_sizes([("nmos", 0.42, 0.15), ("pmos", 1.26, 0.15), ("pmos", 1.260, 0.15), ("nmos", 0.65, 0.15)])
    assert further[:14] == plain
    assert further[14:] == (Size("pmos", 1.26, 0.15), Size("nmos", 0.65, 0.15))


def test_an_unknown_polarity_fails():
    with pytest.raises(DeviceError, match="size nfet 0.42 x 0.15: polarity is not one of nmos, pmos"):
        device_sizes([("nfet", 0.42, 0.15)])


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
        read_devices(tmp_path / "absent.raw", job.log, sizes)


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
        read_devices(raw, log, sizes)


def test_a_missing_vector_names_the_file_and_the_vector(shipped, tmp_path):
    _, _, sizes, job, _ = shipped
    raw, log = copy_run(job, tmp_path)
    with pytest.raises(RawFileError, match=re.escape(str(raw)) + ".*has no vector v\\(strong_nmos_w2_l0p15_d\\)"):
        read_devices(raw, log, sizes + (Size("nmos", 2.0, 0.15),))


def test_a_log_with_an_ngspice_error_fails_the_reader(shipped, tmp_path):
    _, _, sizes, job, _ = shipped
    raw, log = copy_run(job, tmp_path)
    log.write_text(log.read_text() + "\nError: no such vector vprobe_xstrong\n")
    words = f"ngspice reported 'Error: no such vector vprobe_xstrong'; log {re.escape(str(log))}"
    with pytest.raises(DeviceError, match=words):
        read_devices(raw, log, sizes)
