import numpy as np

from punvo import spice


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
