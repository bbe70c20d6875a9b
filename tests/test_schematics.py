# Schematic generator tests

import copy
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
XSCHEM_DIR = ROOT / "xschem"
sys.path.insert(0, str(XSCHEM_DIR))

import blocks  # noqa: E402
import draw_schematics  # noqa: E402
from draw_schematics import Device, TableError  # noqa: E402

KIT_SYMBOLS = (Path(os.environ.get("PDK_ROOT", "/nonexistent")) / os.environ.get("PDK", "sky130A")
               / "libs.tech/xschem/sky130_fd_pr")
TABLE = {block.name: block for block in blocks.BLOCKS}


def log(message):
    print(f"[schematics] {message}", flush=True)


# Read netlists and symbols

def kit_pin_order(kind):
    text = (KIT_SYMBOLS / f"{kind}.sym").read_text()
    return re.findall(r"^B 5 [^{]*\{[^}]*?\bname=(\w+)", text, re.M)


def spice_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip():
            lines.append(raw.strip())
    return lines


def read_netlist(path):
    """Return {cell: {"ports": [...], "top": bool, "instances": {name: tokens}}}."""
    cells = {}
    current = None
    for line in spice_lines(path):
        words = line.split()
        head = words[0].lower()
        if head in (".subckt", "**.subckt"):
            current = {"ports": words[2:], "top": head.startswith("*"), "instances": {}}
            cells[words[1]] = current
        elif head in (".ends", "**.ends"):
            current = None
        elif line.startswith(("*", ".")):
            continue
        else:
            assert current is not None, f"{path}: device outside a subcircuit: {line}"
            assert words[0] not in current["instances"], f"{path}: {words[0]} appears twice"
            current["instances"][words[0]] = words[1:]
    return cells


def split_parameters(tokens):
    positional = [token for token in tokens if "=" not in token]
    named = dict(token.split("=", 1) for token in tokens if "=" in token)
    return positional, named


def same_value(netlisted, expected):
    if isinstance(expected, (int, float)):
        return float(netlisted) == pytest.approx(float(expected), rel=1e-5)
    return netlisted == str(expected)


def junction_areas(width, fingers):
    finger = width / fingers
    return {
        "ad": int((fingers + 1) / 2) * finger * 0.29,
        "as": int((fingers + 2) / 2) * finger * 0.29,
        "pd": 2 * int((fingers + 1) / 2) * (finger + 0.29),
        "ps": 2 * int((fingers + 2) / 2) * (finger + 0.29),
    }


def below(name):
    children = []
    for device in TABLE[name].devices:
        if device.kind in TABLE:
            children.append(device.kind)
            children.extend(below(device.kind))
    return children


# Generate and netlist once

def run_netlist(schematic_dir, out_dir, *names):
    environment = dict(os.environ, KT_SCHEMATIC_DIR=str(schematic_dir))
    result = subprocess.run(["bash", str(XSCHEM_DIR / "netlist.sh"), str(out_dir), *names],
                            env=environment, capture_output=True, text=True, timeout=300)
    log(result.stdout.strip())
    assert result.returncode == 0, f"netlist.sh failed:\n{result.stdout}\n{result.stderr}"
    return result


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    base = tmp_path_factory.mktemp("kt")
    schematic_dir = base / "xschem"
    out_dir = base / "spice"
    log(f"drawing {len(blocks.BLOCKS)} blocks into {schematic_dir}")
    written = draw_schematics.draw(blocks.BLOCKS, schematic_dir)
    shutil.copy(XSCHEM_DIR / "xschemrc", schematic_dir / "xschemrc")
    log(f"wrote {len(written)} files, netlisting {' '.join(blocks.TOP_BLOCKS)}")
    run_netlist(schematic_dir, out_dir)
    netlists = {name: read_netlist(out_dir / f"{name}.spice") for name in blocks.TOP_BLOCKS}
    return {"schematics": schematic_dir, "spice": out_dir, "netlists": netlists}


def find_cell(generated, name):
    for netlist in generated["netlists"].values():
        if name in netlist:
            return netlist[name]
    raise AssertionError(f"no netlist holds a subcircuit {name}")


# Netlist against the table

def test_every_block_is_netlisted(generated):
    covered = set()
    for top in blocks.TOP_BLOCKS:
        netlist = generated["netlists"][top]
        assert netlist[top]["top"], f"{top} is not the top cell of its netlist"
        for child in below(top):
            assert child in netlist, f"{top}.spice lacks the subcircuit {child}"
            assert not netlist[child]["top"]
        covered.update([top, *below(top)])
        log(f"{top}: holds {', '.join(sorted(netlist))}")
    assert covered == set(TABLE), f"blocks under no top block: {set(TABLE) - covered}"


@pytest.mark.parametrize("name", list(TABLE))
def test_subckt_port_order(generated, name):
    cell = find_cell(generated, name)
    expected = [port for port, _direction in TABLE[name].ports]
    log(f"{name}: {'**.subckt' if cell['top'] else '.subckt'} {' '.join(cell['ports'])}")
    assert cell["ports"] == expected


@pytest.mark.parametrize("name", list(TABLE))
def test_devices_match_table(generated, name):
    block = TABLE[name]
    cell = find_cell(generated, name)
    expected_names = set()
    for device in block.devices:
        if device.kind in TABLE:
            spice_name = device.name
            pin_order = [port for port, _direction in TABLE[device.kind].ports]
        elif device.kind == "capa":
            spice_name = device.name
            pin_order = ["p", "m"]
        else:
            spice_name = "X" + device.name
            pin_order = kit_pin_order(device.kind)
        expected_names.add(spice_name)
        assert spice_name in cell["instances"], f"{name}: {spice_name} is not in the netlist"
        positional, named = split_parameters(cell["instances"][spice_name])
        nets = positional[:len(pin_order)]
        rest = positional[len(pin_order):]

        # Check nets in pin order
        assert nets == [device.pins[pin] for pin in pin_order], f"{name}: {spice_name} nets"

        # Check model and parameters
        if device.kind in TABLE:
            assert rest == [device.kind] and not named
        elif device.kind == "capa":
            assert rest == [str(device.params["value"])]
            assert named == {"m": "1"}
        else:
            assert rest == [f"sky130_fd_pr__{device.kind}"]
            for key, value in device.params.items():
                assert same_value(named[key], value), f"{name}: {spice_name} {key}"
            if device.kind.endswith("fet_01v8"):
                areas = junction_areas(float(device.params["W"]), int(device.params["nf"]))
                for key, value in areas.items():
                    assert same_value(named[key], value), f"{name}: {spice_name} {key}"
            if "mult" in named:
                assert named["mult"] == "1"
            multiplier = device.params.get("MF", 1)
            assert same_value(named["m"], multiplier)
    assert set(cell["instances"]) == expected_names
    log(f"{name}: {len(expected_names)} devices match the table")


def test_generated_files_carry_notice(generated):
    for path in sorted(generated["schematics"].glob("*.s[cy][hm]")):
        head = path.read_text().splitlines()[:3]
        assert any(draw_schematics.NOTICE in line for line in head), path
        assert f"T {{{draw_schematics.NOTICE}}}" in path.read_text(), path
    for block in blocks.BLOCKS:
        text = (generated["schematics"] / f"{block.name}.sch").read_text()
        for device in block.devices:
            assert all(word in text for word in device.reason.split()), \
                f"{block.name}: {device.name} has no reason text"


# Top cell port order

def reverse_ports(path):
    text = path.read_text()
    pattern = re.compile(r"^C \{devices/(?:ipin|opin|iopin)\.sym\}[^{]*\{[^}]*\}\n", re.M)
    records = pattern.findall(text)
    start = text.index(records[0])
    text = pattern.sub("", text)
    path.write_text(text[:start] + "".join(reversed(records)) + text[start:])


def test_top_port_order_follows_symbol(generated, tmp_path):
    name = "kt_demo_buffer" if "kt_demo_buffer" in TABLE else blocks.TOP_BLOCKS[-1]
    expected = [port for port, _direction in TABLE[name].ports]
    schematic_dir = tmp_path / "xschem"
    shutil.copytree(generated["schematics"], schematic_dir)
    reverse_ports(schematic_dir / f"{name}.sch")

    # Netlist with the symbol beside the schematic
    run_netlist(schematic_dir, tmp_path / "with_symbol", name)
    ports = read_netlist(tmp_path / "with_symbol" / f"{name}.spice")[name]["ports"]
    log(f"ports reversed in {name}.sch, symbol present: **.subckt {name} {' '.join(ports)}")
    assert ports == expected

    # Netlist without it, where xschem falls back to the order of the pins in the schematic
    (schematic_dir / f"{name}.sym").unlink()
    run_netlist(schematic_dir, tmp_path / "without_symbol", name)
    ports = read_netlist(tmp_path / "without_symbol" / f"{name}.spice")[name]["ports"]
    log(f"ports reversed in {name}.sch, symbol removed: **.subckt {name} {' '.join(ports)}")
    assert ports == list(reversed(expected))


def test_netlist_fails_without_child_symbol(generated, tmp_path):
    sheet = next(top for top in blocks.TOP_BLOCKS if below(top))
    child = below(sheet)[0]
    schematic_dir = tmp_path / "xschem"
    shutil.copytree(generated["schematics"], schematic_dir)
    (schematic_dir / f"{child}.sym").unlink()
    environment = dict(os.environ, KT_SCHEMATIC_DIR=str(schematic_dir))
    result = subprocess.run(["bash", str(XSCHEM_DIR / "netlist.sh"), str(tmp_path / "out"), sheet],
                            env=environment, capture_output=True, text=True, timeout=300)
    log(f"{sheet} without {child}.sym: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert f"xschem failed on {sheet}" in result.stderr


# Table errors

def demo_table():
    return copy.deepcopy(blocks.BLOCKS)


def first_mos(table):
    for block in table:
        for device in block.devices:
            if device.kind == "nfet_01v8":
                return block, device
    raise AssertionError("the table has no nfet_01v8")


def misspelled_kind(table):
    first_mos(table)[1].kind = "nfet_01v9"


def unknown_pin(table):
    device = first_mos(table)[1]
    device.pins["GATE"] = device.pins.pop("G")


def missing_pin(table):
    del first_mos(table)[1].pins["B"]


def duplicate_name(table):
    block, device = first_mos(table)
    block.devices.append(copy.deepcopy(device))


def unknown_block_pin(table):
    for block in table:
        for device in block.devices:
            if device.kind in TABLE:
                pin = next(iter(device.pins))
                device.pins[pin + "X"] = device.pins.pop(pin)
                return


def misspelled_parameter(table):
    device = first_mos(table)[1]
    device.params["w"] = device.params.pop("W")


def multiplier(table):
    first_mos(table)[1].params["mult"] = 2


def unknown_direction(table):
    table[0].ports[0] = (table[0].ports[0][0], "input")


def extra_capa(table):
    table[0].devices.append(Device("P9", "capa", {"p": "VSS", "m": "VSS"}, {"value": "1f"}))


@pytest.mark.parametrize("change, message", [
    (misspelled_kind, r"unknown kind 'nfet_01v9'"),
    (unknown_pin, r"has no pin GATE"),
    (missing_pin, r"leaves pin B unconnected"),
    (duplicate_name, r"is used twice"),
    (unknown_block_pin, r"has no pin \w+X"),
    (misspelled_parameter, r"has no parameter 'w'"),
    (multiplier, r"mult must stay 1"),
    (unknown_direction, r"direction 'input'"),
    (extra_capa, r"must begin with C"),
])
def test_table_error(tmp_path, change, message):
    table = demo_table()
    change(table)
    with pytest.raises(TableError, match=message) as error:
        draw_schematics.draw(table, tmp_path / "out")
    log(f"{change.__name__}: {error.value}")
    assert not (tmp_path / "out").exists(), "files were written for a bad table"


def test_command_reports_table_error(tmp_path):
    table = tmp_path / "bad_blocks.py"
    table.write_text(
        "from draw_schematics import Block, Device\n"
        "TOP_BLOCKS = ['kt_bad']\n"
        "BLOCKS = [Block('kt_bad', 'Bad', [('A', 'in')],\n"
        "          [Device('M1', 'nfet_01v8', {'D': 'A', 'G': 'A', 'S': 'A'}, {}, '')])]\n")
    result = subprocess.run([sys.executable, str(XSCHEM_DIR / "draw_schematics.py"),
                             "--table", str(table), "--out", str(tmp_path / "out")],
                            capture_output=True, text=True, timeout=60)
    log(result.stderr.strip())
    assert result.returncode == 1
    assert "leaves pin B unconnected" in result.stderr
    assert not (tmp_path / "out").exists()
