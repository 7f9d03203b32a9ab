# ==============================================================================
# test_model.py  real-number model with exact currents, in Icarus
# ==============================================================================
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import modelsim  # noqa: E402
from meas.static import linearity  # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")

LSB_UA = 10.0
UNARY = 15


def exact_params(offset_lsb, seed=7):
    """Unary cells spread by up to 0.6 LSB, every trim exact, no noise."""
    rng = np.random.default_rng(seed)
    params = {}
    for k in range(1, UNARY + 1):
        params[f"cell{k}_ua"] = 15 * LSB_UA + LSB_UA * rng.uniform(-0.6, 0.6)
        for bit in range(4):
            params[f"trim{k}_{bit}_ua"] = LSB_UA * 2.0 ** (bit - 3)
    params["ref_ua"] = 14 * LSB_UA + LSB_UA * rng.uniform(-0.6, 0.6)
    for bit in range(5):
        params[f"trimref_{bit}_ua"] = LSB_UA * 2.0 ** (bit - 3)
    params.update(binary8_ua=80.3, binary4_ua=39.8, binary2_ua=20.1, binary1_ua=9.9, bx_ua=10.05,
                  keep_p_ua=700.0, keep_n_ua=690.0, keep_shift_ua=0.0, excess_ppm=0.0,
                  offset_ua=offset_lsb * LSB_UA, noise_ua=0.0,
                  step_delay_ns=0.4, step_tau_ns=0.1, glitch_on_fc=0.0, glitch_off_fc=0.0,
                  zout16_kohm=1e12, op_drop_mv=0.0)
    return params


def cell_current(params, k, code):
    return params[f"cell{k}_ua"] + sum(params[f"trim{k}_{bit}_ua"] for bit in range(4) if code >> bit & 1)


def group(params):
    return sum(params[f"binary{w}_ua"] for w in (8, 4, 2, 1)) + params["bx_ua"]


# ------------------------------------------------------------------------------
# Calibration by the sequencer
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("offset_lsb", [0.0, 0.37, -0.52, 0.8, -0.8])
def test_cells_centred_on_group(tmp_path, offset_lsb):
    params = exact_params(offset_lsb)
    figures, levels = modelsim.calibrate(tmp_path, params, "cal")
    assert figures["cal_done"] == 1
    target = group(params)
    errors = [cell_current(params, k, int(figures[f"trim_code_{k}"])) - target
              for k in range(1, UNARY + 1)]
    assert max(abs(error) for error in errors) <= LSB_UA / 8 + 1e-6

    # the reference ends a code above B + 1 - d
    ref_code = int(figures["ref_code"])
    reference = params["ref_ua"] + sum(params[f"trimref_{bit}_ua"] for bit in range(5)
                                       if ref_code >> bit & 1)
    assert 0 < reference - (target - params["offset_ua"]) <= LSB_UA / 8 + 1e-6
    assert levels.shape == (256,)


def test_offset_moves_reference_not_cells(tmp_path):
    codes = {}
    for offset_lsb in (0.5, -0.5):
        figures, _ = modelsim.calibrate(tmp_path, exact_params(offset_lsb), f"cal{offset_lsb}")
        codes[offset_lsb] = figures
    # d of +/- 0.5 LSB is four REF codes either way, and the unary codes stay
    assert codes[-0.5]["ref_code"] - codes[0.5]["ref_code"] == 8
    for k in range(1, UNARY + 1):
        assert abs(codes[0.5][f"trim_code_{k}"] - codes[-0.5][f"trim_code_{k}"]) <= 1


# ------------------------------------------------------------------------------
# Static transfer at forced codes
# ------------------------------------------------------------------------------
def test_static_transfer_exact(tmp_path):
    params = exact_params(0.0)
    unary_codes = [3, 15, 0, 8, 9, 1, 14, 7, 8, 8, 2, 13, 5, 6, 10]
    levels = modelsim.static_transfer(tmp_path, params, unary_codes, 21)
    cells = [cell_current(params, k, code) for k, code in enumerate(unary_codes, start=1)]
    binary = [params[f"binary{w}_ua"] for w in (8, 4, 2, 1)]
    total = sum(cells) + sum(binary) + params["bx_ua"] + params["keep_n_ua"]
    for code in (0, 1, 15, 16, 127, 128, 200, 255):
        on = sum(cells[:code >> 4]) + sum(b for bit, b in zip((3, 2, 1, 0), binary) if code >> bit & 1)
        expected = (on + params["keep_p_ua"]) - (total - on)
        assert levels[code] == pytest.approx(1e-6 * expected, abs=1e-11)


def test_keep_shift_and_excess(tmp_path):
    params = exact_params(0.0)
    params.update(keep_shift_ua=2.56, excess_ppm=200.0)
    unary_codes = [8] * UNARY
    levels = modelsim.static_transfer(tmp_path, params, unary_codes, 16)
    cells = [cell_current(params, k, 8) for k in range(1, UNARY + 1)]
    binary = [params[f"binary{w}_ua"] for w in (8, 4, 2, 1)]
    gain = 1 + 200e-6
    for code in (0, 1, 17, 128, 255):
        on = sum(cells[:code >> 4]) + sum(b for bit, b in zip((3, 2, 1, 0), binary) if code >> bit & 1)
        off = sum(cells) + sum(binary) + params["bx_ua"] - on
        weight_p = code
        weight_n = 256 - code
        level_p = gain * on + params["keep_p_ua"] - 2.56 * weight_p / 256
        level_n = gain * off + params["keep_n_ua"] - 2.56 * weight_n / 256
        assert levels[code] == pytest.approx(1e-6 * (level_p - level_n), abs=1e-11)


def test_output_conductance_compresses_levels(tmp_path):
    params = exact_params(0.0)
    ideal = modelsim.static_transfer(tmp_path, params, [8] * UNARY, 16)
    params.update(zout16_kohm=100.0)
    loaded = modelsim.static_transfer(tmp_path, params, [8] * UNARY, 16)
    # a lower output resistance loses current where the load drops more
    assert loaded[255] < ideal[255]
    assert loaded[0] > ideal[0]


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------
def test_missing_parameter_refused(tmp_path):
    params = exact_params(0.0)
    del params["trim7_2_ua"]
    with pytest.raises(modelsim.ModelError, match="trim7_2_ua"):
        modelsim.write_params(tmp_path / "p.params", params)


def test_model_stops_on_bad_parameter_file(tmp_path):
    binary = modelsim.compile_model(tmp_path)
    modelsim.write_params(tmp_path / "full.params", exact_params(0.0))
    lines = (tmp_path / "full.params").read_text().splitlines()
    cases = {"missing": [line for line in lines if not line.startswith("bx_ua")],
             "garbled": lines + ["keep_p_ua 12"],
             "twice": lines + [lines[0]]}
    for tag, text in cases.items():
        (tmp_path / f"{tag}.params").write_text("\n".join(text) + "\n")
        run = subprocess.run(["vvp", "-n", str(binary), f"+params={tmp_path / tag}.params",
                              f"+levels={tmp_path / tag}.levels", "+mode=forced", "+trim=0",
                              "+trim_ref=16"], capture_output=True, text=True)
        assert "FATAL" in run.stdout + run.stderr, tag
        assert not (tmp_path / f"{tag}.levels").exists(), tag


# ------------------------------------------------------------------------------
# Bench helpers: temperatures, CAL_OK, INL at another temperature
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner, expected", [(27.0, [27.0, -40.0, 85.0]),
                                              (-40.0, [-40.0, 85.0]),
                                              (85.0, [85.0, -40.0])])
def test_sweep_temperatures(corner, expected):
    assert model.sweep_temperatures(corner) == expected


def test_temperature_sweeps_hit_every_point():
    assert model.temperature_sweeps([27.0, -40.0, 85.0]) == [(-40.0, 85.0, 125.0), (27.0, 27.0, 1)]
    assert model.temperature_sweeps([-40.0, 85.0]) == [(-40.0, 85.0, 125.0)]
    assert model.temperature_sweeps([85.0, -40.0]) == [(-40.0, 85.0, 125.0)]
    assert model.temperature_sweeps([27.0]) == [(27.0, 27.0, 1)]
    with pytest.raises(model.BenchError):
        model.temperature_sweeps([27.5, 85.0])


def test_op_records_one_an_analysis(tmp_path):
    assert [path.name for path in model.op_records(tmp_path, [27.0, -40.0, 85.0])] == \
        ["model_op.txt", "model_op_2.txt"]
    assert [path.name for path in model.op_records(tmp_path, [85.0, -40.0])] == ["model_op.txt"]


def write_op_record(path, temperatures):
    names = ["temp-sweep", *model.op_probes(), "ioutp", "ioutn", "drop"]
    rows = [" ".join(names)]
    for temperature in temperatures:
        rows.append(" ".join([f"{temperature}"] + [f"{temperature * 1e-6 + k * 1e-9:.6e}"
                                                   for k in range(len(names) - 1)]))
    path.write_text("\n".join(rows) + "\n")
    return len(names)


def test_op_values_picks_each_temperature(tmp_path):
    count = write_op_record(tmp_path / "op.txt", (-40.0, 85.0))
    write_op_record(tmp_path / "op_2.txt", (27.0,))
    paths = [tmp_path / "op.txt", tmp_path / "op_2.txt"]
    values = model.op_values(paths, [27.0, -40.0, 85.0])
    assert values[27.0]["cs1"] == pytest.approx(27e-6)
    assert values[-40.0]["drop"] == pytest.approx(-40e-6 + (count - 2) * 1e-9)
    with pytest.raises(model.BenchError, match="12.0"):
        model.op_values(paths, [12.0])


def test_op_values_refuses_a_temperature_found_twice(tmp_path):
    write_op_record(tmp_path / "op.txt", (-40.0, 27.0, 85.0))
    write_op_record(tmp_path / "op_2.txt", (27.0,))
    with pytest.raises(model.BenchError, match="27.0"):
        model.op_values([tmp_path / "op.txt", tmp_path / "op_2.txt"], [27.0])


def test_op_values_refuses_garbled_record(tmp_path):
    (tmp_path / "op.txt").write_text("temp-sweep cs1\n27 1e-4\n")
    with pytest.raises(model.BenchError, match="header"):
        model.op_values([tmp_path / "op.txt"], [27.0])


def test_nodeset_taken_at_the_run_corner(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "NODESET_DIR", tmp_path)
    monkeypatch.delenv("MODEL_NODESET", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    (tmp_path / "model_op_tt.inc").write_text(".nodeset v(avdd)=3.3\n")
    assert model.nodeset("model_op") == [f".include {tmp_path / 'model_op_tt.inc'}"]
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    with pytest.raises(model.BenchError, match="make nodesets"):
        model.nodeset("model_op")
    monkeypatch.setenv("MODEL_NODESET", "off")
    assert "option noopiter" in model.nodeset("model_op")


def test_nodeset_missing_counted():
    log = ("Warning : Nodeset on non-existent node - xdac.n1, ignored\n"
           "   Please check line .nodeset v(xdac.n1)=1\n"
           "Warning : Nodeset on non-existent node - q, ignored\n")
    assert model.nodeset_missing(log) == 2
    assert model.nodeset_missing("no warning") == 0


def test_committed_nodesets_cover_every_deck_and_corner():
    for deck in ("model_op", "model_comparator", "model_cell"):
        for corner in ("tt", "ss_cold", "ff_hot"):
            text = (model.NODESET_DIR / f"{deck}_{corner}.inc").read_text()
            assert "Generated by tools/gen_model_nodeset.py" in text
            assert text.count(".nodeset v(") > 50


def test_calibration_ok_parsed():
    assert model.calibration_ok({"cal_done": 1.0, "cal_ok": 1.0}) == 1
    assert model.calibration_ok({"cal_done": 1.0, "cal_ok": 0.0}) == 0
    for bad in ({"cal_done": 1.0}, {"cal_ok": 2.0}, {"cal_ok": 0.5}):
        with pytest.raises(model.BenchError, match="cal_ok"):
            model.calibration_ok(bad)


def test_cal_ok_printed_by_sequencer(tmp_path):
    figures, _ = modelsim.calibrate(tmp_path, exact_params(0.0), "cal")
    assert figures["cal_done"] == 1
    assert model.calibration_ok(figures) == 1


def test_temperature_inl_of_shifted_cells(tmp_path):
    params = exact_params(0.0)
    codes = [8] * UNARY
    # every cell the same at the corner, then cell 8 alone 0.3 LSB high
    for k in range(1, UNARY + 1):
        params[f"cell{k}_ua"] = 15 * LSB_UA
    params.update(binary8_ua=80.0, binary4_ua=40.0, binary2_ua=20.0, binary1_ua=10.0, bx_ua=10.0)
    cold = {"cell8_ua": 15.3 * LSB_UA}
    hot = {"cell8_ua": 14.9 * LSB_UA}
    worst = model.temperature_inl(tmp_path, params, {-40.0: cold, 85.0: hot}, codes, 16)

    # about half the cell's error on either side of its step, after the
    # end-point line takes up the rest
    levels = modelsim.static_transfer(tmp_path, dict(params, **cold), codes, 16)
    assert worst[-40.0] == pytest.approx(linearity(levels).inl_max, abs=1e-9)
    assert 0.12 < worst[-40.0] < 0.18
    assert 0.03 < worst[85.0] < 0.07
