import re
import shutil

import pandas as pd
import pytest

from conftest import CASES
from fixedleak.devices import (CHECK_SIZE, NOT_DEFINED, REGIONS, DeviceError, Size, device_job, device_sizes,
                               fit_devices, fit_grid, fit_line, read_devices, size_exact_weights)
from fixedleak.jobs import run_job
from fixedleak.kits import get_kit
from fixedleak.rawfile import RawFileError, read_raw

# Measured in the tunnelling variant at tt_025C_1v80. Much of the PMOS gate current is gate to bulk, whose
# parameters change from bin to bin (W 0.84 draws more of it at L 0.15 than at L 0.30), so it does not follow W.L.
PMOS_CHECK_MISS = "PMOS check size lies 17.7% above the fitted line (tunnelling, tt_025C_1v80)"


def run_variant(factory, variant, models_for):
    kit = get_kit("sky130")
    corner = kit.corner("tt_025C_1v80")
    folder = factory.mktemp(variant)
    sizes = device_sizes()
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


def table_of(currents, moves=None):
    moves = moves or {}
    rows = [{"polarity": polarity, "width": width, "length": length, "region": "strong", "i_gate": current,
             "gate_gmin_change": moves.get((polarity, width, length), 0.0) * current}
            for (polarity, width, length), current in currents.items()]
    return pd.DataFrame(rows)


def line_currents(nmos_slope, pmos_slope, check=None):
    currents = {}
    for polarity, slope in (("nmos", nmos_slope), ("pmos", pmos_slope)):
        for width, length in fit_grid() + [CHECK_SIZE]:
            currents[polarity, width, length] = slope * width * length
    if check:
        for polarity, factor in check.items():
            currents[(polarity, *CHECK_SIZE)] *= factor
    return currents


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


@pytest.mark.parametrize("factor, passes", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_check_size_verdict_is_the_5_percent_bound(kit, factor, passes):
    result = fit_devices(table_of(line_currents(1.5e-16, 6.0e-17, check={"pmos": factor})), kit)
    assert result.check_passes == {"nmos": True, "pmos": passes}


def test_all_zero_currents_leave_the_fit_not_defined(kit):
    fit = fit_line("nmos", fit_grid(), [0.0] * len(fit_grid()))
    assert not fit.defined and fit.reason == NOT_DEFINED
    assert fit.slope is None and fit.rms_residual is None and fit.largest_residual is None
    result = fit_devices(table_of(line_currents(0.0, 0.0)), kit)
    assert not result.defined and result.reason.startswith("not defined")
    assert result.k_p is None and result.i_unit is None and result.i_unit_simulated is None
    assert result.weights is None and set(result.check_errors.values()) == {None}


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
    currents = line_currents(1.5e-16, 6.0e-17, check={"nmos": 1.02, "pmos": 0.9})
    currents["nmos", 0.42, 0.15] *= 1.01
    result = fit_devices(table_of(currents), kit)
    assert result.defined
    assert result.k_p == pytest.approx(result.fits["pmos"].slope / result.fits["nmos"].slope, rel=1e-12, abs=0)
    assert result.fits["pmos"].slope == pytest.approx(6.0e-17, rel=1e-12, abs=0)
    assert result.i_unit == pytest.approx(result.fits["nmos"].slope * 0.42 * 0.15, rel=1e-12, abs=0)
    assert result.i_unit_simulated == pytest.approx(1.01 * 1.5e-16 * 0.42 * 0.15, rel=1e-12, abs=0)
    assert result.check_errors["pmos"] == pytest.approx(-0.1, rel=1e-9, abs=0)


def test_size_exact_weights_are_relative_to_the_minimum_nmos(kit):
    currents = line_currents(1.5e-16, 6.0e-17)
    weights = size_exact_weights(table_of(currents), kit)
    assert weights["nmos", 0.42, 0.15] == 1.0
    assert weights["nmos", 1.68, 0.30] == pytest.approx(8.0, rel=1e-12, abs=0)
    assert weights["pmos", 0.84, 0.15] == pytest.approx(0.8, rel=1e-12, abs=0)
    assert weights["pmos", 1.0, 0.2] == pytest.approx(6.0e-17 * 0.2 / (1.5e-16 * 0.063), rel=1e-12, abs=0)


def test_check_size_is_fixed_and_outside_the_fit_grid():
    assert CHECK_SIZE == (1.00, 0.20)
    assert CHECK_SIZE not in fit_grid()
    assert len(fit_grid()) == 6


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


@pytest.mark.parametrize("polarity", [
    "nmos",
    pytest.param("pmos", marks=pytest.mark.xfail(strict=True, reason=PMOS_CHECK_MISS)),
])
def test_tunnelling_check_size_lies_within_5_percent_of_the_fitted_line(tunnelling, polarity):
    kit, _, _, _, table = tunnelling
    error = fit_devices(table, kit).check_errors[polarity]
    assert abs(error) <= 0.05, f"{polarity} check size lies {error:.1%} off the fitted line"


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
