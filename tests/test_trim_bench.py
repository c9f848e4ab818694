"""The trim bench's deck filling, code-to-bit mapping and interpolation (no simulation here)."""
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kasel import trim_bench  # noqa: E402
from kasel.measure import MeasureError  # noqa: E402

ENV = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/kasel_vco.spice"}


def test_fill_writes_every_field(tmp_path):
    tpl = tmp_path / "t.sp"
    tpl.write_text(".include @@HEADER@@\nRD0 @@D0@@ d0 200\ntran @@STEP@@ 40n 0 @@STEP@@\n")
    out = tmp_path / "out.sp"
    trim_bench.fill(str(tpl), str(out), {"HEADER": "/h.spice", "D0": "vdd", "STEP": "4p"})
    assert out.read_text() == ".include /h.spice\nRD0 vdd d0 200\ntran 4p 40n 0 4p\n"


def test_fill_raises_on_an_unfilled_field_and_writes_nothing(tmp_path):
    tpl = tmp_path / "t.sp"
    tpl.write_text("RD0 @@D0@@ d0 200\nRD1 @@D1@@ d1 200\n")
    out = tmp_path / "out.sp"
    with pytest.raises(MeasureError, match="unfilled"):
        trim_bench.fill(str(tpl), str(out), {"D0": "0"})
    assert not out.exists()


@pytest.mark.parametrize("code, high", [(0, []), (1, [0]), (32, [5]), (33, [0, 5]),
                                        (63, [0, 1, 2, 3, 4, 5])])
def test_code_fields_maps_bit_b_to_Db(code, high):
    f = trim_bench.code_fields(code, ENV)
    # code 1 on D5 or 32 on D0 (bits reversed) fails here
    assert {b: f[f"D{b}"] for b in range(6)} == {b: "vdd" if b in high else "0" for b in range(6)}
    assert f["HEADER"] == ENV["SIGNOFF_HEADER"] and f["NETLIST"] == ENV["SIGNOFF_NETLIST"]


@pytest.mark.parametrize("template, extra", [
    ("benches/trim_tran.sp", {"STEP": "4p", "OUT": "tran_code32.dat"}),
    ("benches/trim_noise.sp", {"OUT": "noise_code32", "FLO": "1.8e+09", "FHI": "2.2e+09"}),
])
def test_bench_decks_fill_completely(tmp_path, template, extra):
    fields = trim_bench.code_fields(32, ENV)
    fields.update(extra)
    out = tmp_path / "deck.sp"
    trim_bench.fill(template, str(out), fields)
    text = out.read_text()
    drives = dict(re.findall(r"^RD(\d) (\S+) d\1 ", text, flags=re.M))
    assert drives == {"0": "0", "1": "0", "2": "0", "3": "0", "4": "0", "5": "vdd"}
    assert f".include {ENV['SIGNOFF_NETLIST']}" in text


def test_interp_inside_and_outside_the_range():
    x = np.array([1.9e9, 2.0e9, 2.1e9])
    y = np.array([10.0, 20.0, 40.0])
    assert trim_bench.interp(2.05e9, x, y) == pytest.approx(30.0)
    assert trim_bench.interp(1.9e9, x, y) == 10.0                  # the ends are inside
    assert trim_bench.interp(2.1e9, x, y) == 40.0
    for f in (1.899e9, 2.101e9):
        with pytest.raises(MeasureError, match="outside"):
            trim_bench.interp(f, x, y)
