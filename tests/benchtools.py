import numpy as np

from punvo import blocks, spice


def write_vectors(path, time, *vectors):
    """wrdata layout: time and value for each vector."""
    data = np.column_stack([item for vector in vectors for item in (time, vector)])
    np.savetxt(path, data, fmt="%.15e")


def fake_run(monkeypatch, writer, figures=None):
    """spice.run that writes data files instead of running ngspice."""
    def run(corner, deck, name, timeout=None):
        writer(corner, name)
        return dict(figures or {})
    monkeypatch.setattr(spice, "run", run)


def stub_cells(deck_path):
    """Empty stand-ins for every subcircuit that a deck instantiates, for the text checks."""
    return "".join(f".subckt {name} a b\n.ends\n" for name in blocks.instantiated(deck_path.read_text()))


def deck_corner(tmp_path, cells, name, vdd, temp):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells)
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    return spice.Corner(name=name, process=name, vdd=vdd, temp=temp, header=header,
                        netlist=netlist, directory=tmp_path)
