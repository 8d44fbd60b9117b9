"""Structural rules of the block netlists that the simulations alone do not show."""
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = sorted(p for p in (ROOT / "netlist").glob("curwake*.spice") if not p.stem.endswith("_wires"))
WIRES = sorted((ROOT / "netlist").glob("curwake*_wires.spice"))
KIT_MOS = {"sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"}
KIT_OTHER = {"sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_high_po_0p35"}


def statements(path):
    """netlist statements with continuation lines joined and comments dropped"""
    joined = []
    for line in path.read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    return joined


def instances(path):
    for statement in statements(path):
        if statement[0].upper() == "X":
            words = statement.split()
            nodes_and_model = [w for w in words[1:] if "=" not in w]
            yield words[0], nodes_and_model[-1], dict(w.split("=", 1) for w in words if "=" in w)


def test_blocks_found():
    names = {p.stem for p in BLOCKS}
    assert {"curwake", "curwake_integrator1", "curwake_integrator2", "curwake_bias", "curwake_dac_cell",
            "curwake_comparator", "curwake_retime", "curwake_levelshift", "curwake_header"} <= names


@pytest.mark.parametrize("path", BLOCKS, ids=lambda p: p.stem)
def test_one_subcircuit_named_as_the_file(path):
    heads = [s for s in statements(path) if s.lower().startswith(".subckt")]
    assert len(heads) == 1
    assert heads[0].split()[1] == path.stem


@pytest.mark.parametrize("path", BLOCKS, ids=lambda p: p.stem)
def test_only_kit_devices_and_own_blocks(path):
    for statement in statements(path):
        kind = statement[0].upper()
        assert kind in "X.", f"{path.name}: element other than a kit device or block: {statement}"
    own = {p.stem for p in BLOCKS}
    for name, model, _ in instances(path):
        assert model in KIT_MOS | KIT_OTHER | own, f"{path.name}: {name} uses {model}"
        if model == "sky130_fd_pr__pfet_01v8":
            assert path.stem == "curwake_header", "the standard-threshold pfet is for the header only"


@pytest.mark.parametrize("path", BLOCKS, ids=lambda p: p.stem)
def test_junction_areas_and_no_multiplier(path):
    for name, model, values in instances(path):
        assert "m" not in values and "mult" not in values, f"{path.name}: {name} has a multiplier"
        if model in KIT_MOS:
            missing = {"as", "ad", "ps", "pd"} - set(values)
            assert not missing, f"{path.name}: {name} lacks {sorted(missing)}"
            assert float(values["as"]) > 0 and float(values["ps"]) > 0


@pytest.mark.parametrize("path", WIRES, ids=lambda p: p.stem)
def test_wire_loads_are_capacitors_only(path):
    for statement in statements(path):
        assert statement[0].upper() == "C", f"{path.name}: {statement}"
        assert re.fullmatch(r"[0-9.]+f", statement.split()[3]), f"{path.name}: {statement}"


def drawn_blocks():
    config = tomllib.loads((ROOT / "signoff" / "curwake.toml").read_text())
    return {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}


@pytest.mark.parametrize("path", BLOCKS, ids=lambda p: p.stem)
def test_every_block_includes_its_wire_loads(path):
    wires = path.with_name(path.stem + "_wires.spice")
    if path.stem in drawn_blocks():
        # the extracted netlist carries the wiring of a drawn block
        assert not wires.exists(), f"{path.name} is drawn but keeps {wires.name}"
        assert "_wires" not in path.read_text(), f"{path.name} is drawn but includes a wire-load file"
        return
    assert wires.exists(), f"{path.name} has no wire-load file"
    assert wires.name in path.read_text(), f"{path.name} does not include {wires.name}"


def test_corners_cover_the_ranges():
    limits = tomllib.loads((ROOT / "signoff" / "curwake.limits.toml").read_text())
    corners = {c["name"]: c for c in limits["corner"]}
    assert set(corners) >= {"tt", "ss_cold", "ff_hot"}
    assert corners["ss_cold"]["vdd"] == 0.9 and corners["ss_cold"]["temp"] == 0
    assert corners["ff_hot"]["vdd"] == 1.1 and corners["ff_hot"]["temp"] == 70
