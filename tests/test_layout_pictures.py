# ----------------------------------------------------------------------
# test_layout_pictures.py    layout picture script on small made-up cells
# ----------------------------------------------------------------------

import os
import struct
import subprocess
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "doc/figures/layout.py"

# 10 um wide and 5 um high in met1, so a swapped width and height shows
WIDE_BOX = (0, 0, 10_000, 5_000)

# two specks 100 um apart draw next to nothing over their cell
SPECKS = [(0, 0, 100, 100), (100_000, 100_000, 100_100, 100_100)]


def python_with_klayout():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is not set"
    probe = subprocess.run([python, "-c", "import klayout.lay"], capture_output=True, text=True)
    assert probe.returncode == 0, f"{python} cannot import klayout.lay: {probe.stderr.strip()}"
    return python


def pictures(folder, *blocks):
    out = folder / "out"
    done = subprocess.run([python_with_klayout(), str(SCRIPT), "--gds-dir", str(folder), "--out", str(out), *blocks],
                          capture_output=True, text=True, timeout=120)
    return done, out


# GDSII records, written by hand so that no layout tool is needed to make the inputs
def record(kind, data=b""):
    return struct.pack(">HH", len(data) + 4, kind) + data


def name(text):
    data = text.encode()
    return data + b"\0" * (len(data) % 2)


def real8(value):
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    return struct.pack(">Q", (exponent << 56) | round(value * 2**56))


def write_gds(path, cell, boxes=()):
    stamp = struct.pack(">12h", *([2024, 1, 1, 0, 0, 0] * 2))
    body = [record(0x0002, struct.pack(">h", 600)), record(0x0102, stamp), record(0x0206, name("lib")),
            record(0x0305, real8(1e-3) + real8(1e-9)), record(0x0502, stamp), record(0x0606, name(cell))]
    for left, bottom, right, top in boxes:
        corners = (left, bottom, right, bottom, right, top, left, top, left, bottom)
        body += [record(0x0800), record(0x0D02, struct.pack(">h", 68)), record(0x0E02, struct.pack(">h", 20)),
                 record(0x1003, struct.pack(">10i", *corners)), record(0x1100)]
    body += [record(0x0700), record(0x0400)]
    path.write_bytes(b"".join(body))


def png_size(path):
    width, height = struct.unpack(">II", path.read_bytes()[16:24])
    return width, height


def test_missing_gds_fails(tmp_path):
    done, out = pictures(tmp_path, "vco_pair")
    assert done.returncode != 0
    assert "no GDS" in done.stderr and len(done.stderr.strip().splitlines()) == 1
    assert not (out / "layout_vco_pair.png").exists()


def test_empty_cell_fails(tmp_path):
    write_gds(tmp_path / "blank.gds", "blank")
    done, out = pictures(tmp_path, "blank")
    assert done.returncode != 0 and "empty" in done.stderr
    assert not (out / "layout_blank.png").exists()


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "garbled.gds").write_text("not a stream file\n")
    done, out = pictures(tmp_path, "garbled")
    assert done.returncode != 0 and "cannot read" in done.stderr
    assert not (out / "layout_garbled.png").exists()


def test_nearly_blank_render_fails(tmp_path):
    write_gds(tmp_path / "specks.gds", "specks", SPECKS)
    done, out = pictures(tmp_path, "specks")
    assert done.returncode != 0 and "nearly blank" in done.stderr
    assert not (out / "layout_specks.png").exists()


def test_wide_cell_keeps_its_shape(tmp_path):
    write_gds(tmp_path / "wide.gds", "wide", [WIDE_BOX])
    done, out = pictures(tmp_path, "wide")
    assert done.returncode == 0, done.stderr
    assert "cell 10.00 x 5.00 um" in done.stdout
    width, height = png_size(out / "layout_wide.png")
    assert width == 800 and 400 < height < 800
