import pathlib
import re

import pytest

from punvo import blocks, spice
from punvo.benches import startup

TEMPERATURES = [-40.0, 125.0]
WINDOW = {"v_high_rise": 1.665, "v_high_fall": 1.655, "v_low_fall": 1.555, "v_low_rise": 1.565, "v_mid": 1.605}
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+['\"]?([^'\"\s]+)['\"]?", re.I)
LIBRARY = re.compile(r"^\s*\.lib\s+['\"]?([^'\"\s]+)['\"]?\s+(\w+)", re.I)
TEMPERATURE = re.compile(r"^\s*(?:\.temp\s*=?\s*|\.options?\b.*?\btemp\s*=\s*)([-+]?[\d.]+(?:e[-+]?\d+)?)", re.I)


# TEXT AS NGSPICE READS IT

def library_section(path, section):
    lines, inside = [], False
    for line in path.read_text().splitlines():
        if re.match(rf"^\s*\.lib\s+{re.escape(section)}\s*$", line, re.I):
            inside = True
        elif inside and re.match(r"^\s*\.endl\b", line, re.I):
            break
        elif inside:
            lines.append(line)
    return lines


def expand(lines, folder, read):
    """The lines with every .include and .lib section whose file exists put in their place;
    read collects the files that were read."""
    result = []
    for line in lines:
        include = INCLUDE.match(line)
        library = LIBRARY.match(line)
        match = include or library
        path = pathlib.Path(match.group(1)) if match else None
        if path is not None and not path.is_absolute():
            path = folder / path
        if path is None or not path.is_file():
            result.append(line)
            continue
        read.add(path.resolve())
        inner = library_section(path, library.group(2)) if library else path.read_text().splitlines()
        result += expand(inner, path.parent, read)
    return result


def read_as_ngspice(text, folder):
    read = set()
    return "\n".join(expand(text.splitlines(), pathlib.Path(folder), read)), read


def last_temperature(text):
    """The temperature that ngspice runs at: the last .temp or .options temp= of the text."""
    found = [float(match.group(1)) for match in map(TEMPERATURE.match, text.splitlines()) if match]
    assert found, "no .temp line: the deck would run at the simulator's default temperature"
    return found[-1]


def assert_runs_at(text, corner):
    whole, read = read_as_ngspice(text, corner.directory)
    assert pathlib.Path(corner.header).resolve() in read, "the deck does not include the corner's header"
    assert last_temperature(whole) == pytest.approx(corner.temp)


def signoff_corner(folder, temp):
    """A corner whose header stands in for the one that signoff writes."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* ff\n.param mismatch_factor=1\n.temp {temp:g}\n.param vdd=1.89\n")
    netlist = folder / "cells.spice"
    netlist.write_text("* cells\n")
    return spice.Corner("ff", "ff", 1.89, temp, header, netlist, folder)


def test_checker_takes_the_last_temperature(tmp_path):
    (tmp_path / "inner.spice").write_text(".temp 125\n")
    text = f".temp -40\n.include {tmp_path / 'inner.spice'}\n"
    assert last_temperature(read_as_ngspice(text, tmp_path)[0]) == 125
    assert last_temperature(read_as_ngspice(text + ".options reltol=1e-4 temp=27\n", tmp_path)[0]) == 27
    assert last_temperature(read_as_ngspice(text + ".temp 27\n", tmp_path)[0]) == 27


def test_checker_reads_a_library_section(tmp_path):
    (tmp_path / "kit.lib").write_text(".lib hot\n.temp 125\n.endl\n.lib cold\n.temp -40\n.endl\n")
    assert last_temperature(read_as_ngspice(".lib kit.lib cold\n", tmp_path)[0]) == -40


def test_checker_fails_without_a_temperature(tmp_path):
    with pytest.raises(AssertionError, match="no .temp"):
        last_temperature(read_as_ngspice("* deck\n.param vdd=1.8\n.include missing.spice\n", tmp_path)[0])


def test_checker_needs_the_header(tmp_path):
    corner = signoff_corner(tmp_path, -40.0)
    with pytest.raises(AssertionError, match="header"):
        assert_runs_at(".temp -40\n", corner)


# TEMPERATURE OF EVERY DECK

@pytest.mark.parametrize("temp", TEMPERATURES)
def test_development_header(tmp_path, temp):
    corner = spice.development("tt", tmp_path, temp=temp)
    assert corner.temp == temp
    assert_runs_at(f".include {corner.header}\n.include {corner.netlist}\n", corner)


@pytest.mark.parametrize("name", ["ss", "ff"])
def test_development_header_at_the_corner_temperature(tmp_path, name):
    corner = spice.development(name, tmp_path)
    assert corner.temp == spice.CORNERS[name][2]
    assert_runs_at(corner.includes(), corner)


@pytest.mark.parametrize("temp", TEMPERATURES)
def test_header_at_another_temperature(tmp_path, temp):
    corner = blocks.at_temperature(spice.development("tt", tmp_path), temp)
    assert corner.temp == temp
    assert_runs_at(corner.includes(), corner)


def template_values(text, corner):
    values = blocks.corner_fields(corner)
    for name in set(re.findall(r"@([A-Z_0-9]+)@", text)) - set(values):
        values[name] = "0"
    return values


@pytest.mark.parametrize("temp", TEMPERATURES)
@pytest.mark.parametrize("template", sorted(path.name for path in blocks.DECKS.glob("*.sp")
                                            if "@INCLUDES@" in path.read_text()))
def test_template_decks(tmp_path, template, temp):
    corner = signoff_corner(tmp_path, temp)
    text = blocks.fill_template(template, template_values((blocks.DECKS / template).read_text(), corner))
    assert_runs_at(text, corner)


@pytest.mark.parametrize("temp", TEMPERATURES)
@pytest.mark.parametrize("deck", sorted(path.name for path in blocks.DECKS.glob("*.sp")
                                        if ".include header.spice" in path.read_text()))
def test_filled_decks(tmp_path, deck, temp):
    corner = signoff_corner(tmp_path, temp)
    text = (blocks.DECKS / deck).read_text()
    files = {}
    for name in re.findall(r"^\.include\s+(\S+)\s*$", text, re.M):
        if name not in ("header.spice", "cells.spice"):
            files[name] = tmp_path / name
            files[name].write_text(f"* {name}\n")
    assert_runs_at(blocks.fill_deck(blocks.DECKS / deck, corner, {}, files), corner)


@pytest.mark.parametrize("temp", TEMPERATURES)
def test_bench_decks_at_the_development_corner(tmp_path, temp):
    corner = spice.development("ff", tmp_path, temp=temp)
    assert_runs_at(blocks.band_deck(corner, WINDOW), corner)
    assert_runs_at(blocks.well_deck(corner, WINDOW["v_low_fall"] - blocks.WELL_BEYOND), corner)
    assert_runs_at(blocks.trip_deck(corner, "window_trips.data"), corner)
    assert_runs_at(blocks.sweep_deck(corner, WINDOW["v_mid"], "pump_dc.data"), corner)


# NODES THAT CELLS DRIVE

BIAS_CELLS = {"punvo_bias", "punvo_vtoi", "punvo_nbias_filter", "punvo_tail_dac", "punvo_replica", "punvo_window"}
IDEAL = "vibefgh"              # sources and controlled sources


def statements(text):
    """Element lines of the top level of a deck, continuations joined, without comments,
    subcircuit bodies or the control block."""
    joined = []
    for line in text.lower().splitlines():
        line = re.split(r"\$|;", line)[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    result, depth, control = [], 0, False
    for line in joined:
        word = line.split()[0]
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif not control and depth == 0 and not word.startswith("."):
            result.append(line.split())
    return result


def instances(lines):
    """(cell, [nets]) of every subcircuit instance."""
    found = []
    for tokens in lines:
        if tokens[0].startswith("x"):
            words = [token for token in tokens[1:] if "=" not in token]
            found.append((words[-1], words[:-1]))
    return found


def top_level(text=None):
    text = spice.TOP.read_text() if text is None else text
    body = re.search(r"^\.subckt\s+punvo_top\b.*?^\.ends", text, re.M | re.S | re.I)
    assert body, "no punvo_top in the top-level netlist"
    lines = body.group(0).splitlines()
    count = 1
    while lines[count].startswith("+"):
        count += 1
    ports = set(" ".join(lines[:count]).replace("+", " ").lower().split()[2:])
    return ports, instances(statements("\n".join(lines[count:-1])))


def driven_nets(text=None):
    """Internal nets of the top that a bias group cell drives or reads, by name and by
    (cell, pin) so that a deck that renames one is still caught."""
    ports, cells = top_level(text)
    by_name, by_pin = set(), {}
    for cell, nets in cells:
        for pin, net in enumerate(nets):
            if net not in ports and cell in BIAS_CELLS:
                by_name.add(net)
    for cell, nets in cells:
        for pin, net in enumerate(nets):
            if net in by_name:
                by_pin[(cell, pin)] = net
    return by_name, by_pin


def ideal_drivers(deck, top=None):
    """Sources of the deck with a terminal on a net that a cell drives in the top level."""
    by_name, by_pin = driven_nets(top)
    lines = statements(deck)
    protected = set(by_name)
    for cell, nets in instances(lines):
        protected.update(net for pin, net in enumerate(nets) if (cell, pin) in by_pin)
    return [" ".join(tokens[:3]) for tokens in lines
            if tokens[0][0] in IDEAL and len(tokens) > 2 and {tokens[1], tokens[2]} & protected]


def test_driven_nets_of_the_top():
    by_name, _ = driven_nets()
    assert {"nbias", "nbias_filtered", "vmid", "tailbias", "ring_tailbias", "vload", "ring_vload",
            "load_1", "load_2", "load_3"} <= by_name
    assert "vctrl" not in by_name and "vdd" not in by_name


@pytest.mark.parametrize("builder", ["well", "vco", "startup"])
def test_bias_nodes_driven_by_cells(tmp_path, builder):
    corner = spice.development("ff", tmp_path, temp=125)
    if builder == "well":
        deck = blocks.well_deck(corner, WINDOW["v_low_fall"] - blocks.WELL_BEYOND)
    elif builder == "vco":
        deck = blocks.band_deck(corner, WINDOW)
    else:
        deck = startup.deck(corner)
    assert ideal_drivers(deck) == []
    assert "punvo_bias" in blocks.instantiated(deck)


WELL_BIAS = "xbias pd nbias vdd 0 punvo_bias"


@pytest.mark.parametrize("stand_in", [
    "vnbias nbias 0 0.75",
    "inbias vdd nbias 10u",
    "enbias nbias 0 vdd 0 0.42",
    "bnbias nbias 0 v = 0.75",
    "vbias\n+ nbias 0 dc 0.75",
])
def test_ideal_bias_in_the_well_deck_fails(tmp_path, stand_in):
    deck = blocks.well_deck(spice.development("ff", tmp_path, temp=125), 1.53)
    assert WELL_BIAS in deck
    assert ideal_drivers(deck.replace(WELL_BIAS, stand_in)) != []


def test_renamed_node_is_still_caught(tmp_path):
    deck = blocks.well_deck(spice.development("ff", tmp_path, temp=125), 1.53)
    renamed = re.sub(r"\bvmid\b", "ladder_out", deck) + "\nvladder ladder_out 0 1.6\n"
    assert ideal_drivers(renamed) == ["vladder ladder_out 0"]


def test_ammeter_on_a_bench_node_passes():
    top = ".subckt punvo_top pd vctrl vdd vss\nxbias pd nbias vdd vss punvo_bias\n.ends\n"
    deck = "vctrl vctrl 0 1.6\nvpd pd 0 0\nxbias pd nbias vdd 0 punvo_bias\n.control\nalter vnbias dc = 1\n.endc\n"
    assert ideal_drivers(deck, top) == []
    assert ideal_drivers(deck + "vnbias nbias 0 0.7\n", top) == ["vnbias nbias 0"]
