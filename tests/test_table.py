"""The rule table's reader: each kind of bad table fails with one line that
names the file and the key; the layers agree with the kit's layer table."""
import os
import re
from pathlib import Path

import pytest
import yaml

from gripe import table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "table"


def load_text(tmp_path, text):
    p = tmp_path / "t.yaml"
    p.write_text(text)
    return p


def edited(tmp_path, fn):
    d = yaml.safe_load(table.DEFAULT_PATH.read_text())
    fn(d)
    return load_text(tmp_path, yaml.safe_dump(d))


def fails(path, key):
    with pytest.raises(table.TableError) as e:
        table.load(path)
    msg = str(e.value)
    assert "\n" not in msg
    assert msg.startswith(f"{path}: "), msg
    assert key in msg, msg
    return msg


def test_the_table_loads():
    t = table.load()
    assert t.kit["grid"] == 5
    assert t.template["height"] % t.kit["grid"] == 0
    assert set(t.cells) >= {"gripe_bias_1", "gripe_efbuf_1"}


def test_garbled_file(tmp_path):
    p = CASES / "garbled.yaml"
    fails(p, "garbled YAML")


def test_missing_file(tmp_path):
    fails(tmp_path / "none.yaml", "cannot read")


def test_missing_key(tmp_path):
    p = edited(tmp_path, lambda d: d["template"].pop("height"))
    fails(p, "template.height: missing key")


def test_unknown_key(tmp_path):
    p = edited(tmp_path, lambda d: d["template"]["bias_rail"].update(pitchh=420))
    fails(p, "template.bias_rail.pitchh: unknown key")


def test_off_grid_length(tmp_path):
    p = edited(tmp_path, lambda d: d["template"]["rails"]["VCC"].update(width=602))
    fails(p, "template.rails.VCC.width: 602 dbu is off the 5 dbu drawing grid")


def test_length_not_integer_dbu(tmp_path):
    p = edited(tmp_path, lambda d: d["template"].update(height=10.8))
    fails(p, "template.height: expected an integer length in dbu")


def test_wrong_kit(tmp_path):
    p = edited(tmp_path, lambda d: d["kit"].update(name="nokit"))
    fails(p, "kit.name: this library is drawn for ihp-sg13g2, not 'nokit'")


def test_unknown_layer_in_template(tmp_path):
    p = edited(tmp_path, lambda d: d["template"]["bias_rail"].update(layer="Metal9"))
    fails(p, "template.bias_rail.layer: unknown layer")


def test_pair_with_undeclared_device(tmp_path):
    p = edited(tmp_path, lambda d: d["cells"]["gripe_efbuf_1"]["pairs"][0].update(devices=["QF1", "QX"]))
    fails(p, "cells.gripe_efbuf_1.pairs[0].devices: undeclared device QX")


def test_resistor_off_grid(tmp_path):
    p = edited(tmp_path, lambda d: d["cells"]["gripe_bias_1"]["devices"]["RE"].update(l=3001))
    fails(p, "cells.gripe_bias_1.devices.RE.l")


def _lyp():
    lyp = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    text = lyp.read_text()
    out = {}
    for m in re.finditer(r"<name>([^<]*)</name>.*?<source>([^<]*)</source>", text, re.S):
        name, src = m.group(1), m.group(2)
        lay, dt = src.split("@")[0].split("/")
        out[name] = (int(lay), int(dt))
    return out


def test_layers_agree_with_the_kit_layer_table():
    """Each layer of the table is the kit's layer of that name (SG13G2 Layout
    Rules, Section 2), on its drawing purpose (prBoundary: boundary)."""
    kit = _lyp()
    t = table.load()
    for name, pair in t.kit["layers"].items():
        purpose = "boundary" if name == "prBoundary" else "drawing"
        assert kit[f"{name}.{purpose}"] == pair, name
    for name in ("Metal1", "Metal2", "Metal3"):
        lay = t.kit["layers"][name][0]
        assert kit[f"{name}.pin"] == (lay, t.kit["pin_purpose"])
        assert kit[f"{name}.text"] == (lay, t.kit["label_purpose"])


def test_vce_limits_equal_the_specification():
    """The table's VCE window repeats the specification's and is held to it."""
    import tomllib
    spec = tomllib.loads((ROOT / "signoff" / "gripe.limits.toml").read_text())
    rows = {r["name"]: r for r in spec["spec"]}
    lim = table.load().limits
    for cell in ("bias", "efbuf", "chef", "dlatch"):
        assert rows[f"{cell}_vce_max"]["max"] * 1000 == lim["vce_max_mv"]
        assert rows[f"{cell}_vce_max_high_supply"]["max"] * 1000 == lim["vce_max_high_supply_mv"]
        assert rows[f"{cell}_vce_min"]["min"] * 1000 == lim["vce_min_mv"]
