# ----------------------------------------------------------------------
# test_plots.py    log readers of the datasheet plot scripts
# ----------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BANDS = CASES / "bands_tt_log.txt"
MODEL = CASES / "model_tt_log.txt"
NOISE = CASES / "noise_tt_log.txt"


def script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / f"doc/figures/{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


tuning = script("tuning")
phase_noise = script("phase_noise")


def edited(tmp_path, case, old, new):
    text = case.read_text()
    assert old in text
    path = tmp_path / case.name
    path.write_text(text.replace(old, new, 1))
    return path


# ---------------------------------------------------------------- band rows

def test_band_rows_land_in_their_code_and_control_slots():
    points = tuning.read_bands(BANDS)
    assert len(points) == 16
    assert points[0, 0.3] == 2623.493
    assert points[0, 1.5] == 2530.526
    assert points[7, 0.3] == 2358.814
    assert points[7, 1.5] == 2284.547


@pytest.mark.parametrize("old, new", [
    ("code 3 vctrl 0.3 V: 2500.791 MHz", "code 3 vctrl 0.3 V: 2500.79l MHz"),
    ("code 3 vctrl 0.3 V: 2500.791 MHz", "code 3 vctrl 0.3V: 2500.791 MHz"),
    ("code 3 vctrl 0.3 V: 2500.791 MHz,", "code 3 vctrl 0.3 V:"),
])
def test_garbled_band_row_fails(tmp_path, old, new):
    with pytest.raises(tuning.PlotError, match="cannot read"):
        tuning.read_bands(edited(tmp_path, BANDS, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("code 5 vctrl 1.5 V: 2348.268 MHz, gate error 0.176 mV, ripple 1.52 mV\n", "", "no row for code 5 at 1.5 V"),
    ("code 5 vctrl 1.5 V", "code 5 vctrl 0.3 V", "repeated"),
    ("code 5 vctrl 1.5 V", "code 5 vctrl 0.9 V", "unexpected"),
    ("code 5 vctrl 1.5 V", "code 8 vctrl 1.5 V", "unexpected"),
])
def test_missing_or_stray_band_row_fails(tmp_path, old, new, message):
    with pytest.raises(tuning.PlotError, match=message):
        tuning.read_bands(edited(tmp_path, BANDS, old, new))


def test_missing_band_log_fails(tmp_path):
    with pytest.raises(tuning.PlotError, match="no log"):
        tuning.read_bands(tmp_path / "command.log")


# ---------------------------------------------------------------- model rows

def test_model_rows_give_the_transistor_column():
    points = tuning.read_model(MODEL)
    assert sorted(points) == list(range(8))
    assert points[0] == 2595.260
    assert points[4] == 2439.530
    assert points[7] == 2337.920


def test_garbled_model_row_fails(tmp_path):
    path = edited(tmp_path, MODEL, "transistors 2476.064 MHz", "transistors nan MHz")
    with pytest.raises(tuning.PlotError, match="cannot read"):
        tuning.read_model(path)


def test_missing_model_row_fails(tmp_path):
    lines = [line for line in MODEL.read_text().splitlines(True) if not line.startswith("code 6:")]
    path = tmp_path / "command.log"
    path.write_text("".join(lines))
    with pytest.raises(tuning.PlotError, match="no row for code 6"):
        tuning.read_model(path)


def test_header_vdd(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    assert tuning.header_vdd(header) == 1.8
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(tuning.PlotError, match="0 lines set vdd"):
        tuning.header_vdd(header)


def test_tuning_stops_on_a_missing_log_before_any_run(tmp_path, capsys):
    (tmp_path / "model/tt").mkdir(parents=True)
    (tmp_path / "model/tt/command.log").write_text(MODEL.read_text())
    arguments = ["--run", str(tmp_path), "--work", str(tmp_path / "work"), "--out", str(tmp_path / "t.png")]
    assert tuning.main(arguments) == 1
    message = capsys.readouterr().err.strip()
    assert "no log" in message and "bands/tt/command.log" in message and len(message.splitlines()) == 1
    assert not (tmp_path / "work").exists() and not (tmp_path / "t.png").exists()


# ---------------------------------------------------------------- noise

def test_noise_curve_and_figure():
    offsets, estimates, at_offset = phase_noise.read_noise(NOISE)
    assert len(offsets) == len(estimates) == 13
    assert offsets[0] == 1e4 and offsets[-1] == 1e7
    assert estimates[0] == -75.84 and estimates[8] == -115.84 and estimates[-1] == -135.83
    assert at_offset == -115.8366


@pytest.mark.parametrize("old, new, message", [
    ("estimate at 1.0000e+06 Hz: -115.84 dBc/Hz", "estimate at 1.0000e+06 Hz: -115.84 dB/Hz", "cannot read"),
    ("estimate at 1.0000e+06 Hz", "estimate at 1.0000e+6 Hz", "cannot read"),
    ("pn_dbc = -115.8366", "pn_dbc = -115.8366 dBc/Hz", "cannot read"),
    ("pn_dbc = -115.8366", "pn = -115.8366", "0 pn_dbc lines"),
    ("f_mhz = 2439.1179", "pn_dbc = -115.8366", "2 pn_dbc lines"),
    ("estimate at 1.0000e+06 Hz", "estimate at 1.0000e+05 Hz", "do not rise"),
])
def test_garbled_or_missing_noise_lines_fail(tmp_path, old, new, message):
    with pytest.raises(phase_noise.PlotError, match=message):
        phase_noise.read_noise(edited(tmp_path, NOISE, old, new))


def test_noise_log_without_a_curve_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("".join(line for line in NOISE.read_text().splitlines(True) if not line.startswith("estimate")))
    with pytest.raises(phase_noise.PlotError, match="0 estimate lines"):
        phase_noise.read_noise(path)


def test_missing_corner_fails_without_a_picture(tmp_path, capsys):
    for corner in phase_noise.CORNERS:
        if corner != "ff_hot":
            (tmp_path / f"noise/{corner}").mkdir(parents=True)
            (tmp_path / f"noise/{corner}/command.log").write_text(NOISE.read_text())
    out = tmp_path / "pn.png"
    assert phase_noise.main(["--run", str(tmp_path), "--out", str(out)]) == 1
    message = capsys.readouterr().err.strip()
    assert "noise/ff_hot/command.log" in message and len(message.splitlines()) == 1
    assert not out.exists()
