import os
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from thessa import balance, model, spectrum

CASES = Path(__file__).resolve().parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"

# the kit's cmim_core at cap_typ: 1.5 fF/um2 and 40 aF/um, TC1 3.6e-6 and TC2 2e-9 about 27 C
AREA = 1.5e-15
PERIMETER = 40e-18


def cmim(width_um, length_um, scale=1.0, temperature=27.0):
    delta = temperature - 27.0
    nominal = scale * AREA * width_um * length_um + PERIMETER * 2 * (width_um + length_um)
    return nominal * (1 + 3.6e-6 * delta + 2e-9 * delta * delta)


def header(folder, section):
    path = folder / "header.spice"
    path.write_text(f"* test\n.lib {KIT}/cornerMOSlv.lib mos_tt\n.lib {KIT}/cornerCAP.lib {section}\n.temp 27\n")
    return path


class Linear(model.Modulator):
    """The ideal loop with the comparator replaced by its linear gain and an added error."""

    def __init__(self, parameters, error):
        super().__init__(parameters)
        caps = parameters.capacitors
        self.gain = caps.ch1 * caps.ch2 / (caps.cs1 * caps.c2 * parameters.vref)
        self.error = error

    def comparator(self, n):
        return self.gain * self.vo + self.c * self.error[n]


def test_impulse_gives_second_order_ntf():
    cycles = 12
    error = np.zeros(cycles)
    error[3] = 1.0
    record = Linear(model.Parameters.ideal(), error).run(model.level(0.0), cycles)
    expected = np.zeros(cycles)
    expected[3:6] = (1.0, -2.0, 1.0)
    assert record.y == pytest.approx(expected, abs=1e-12)


def test_ideal_loop_at_minus_6_dbfs():
    record = model.Modulator(model.Parameters.ideal()).run(model.tone(0.2, 189.0), 256000)
    assert 84.0 <= spectrum.sndr(record.y, model.RATE, 189.0) <= 85.5
    assert 0.25 <= np.abs(record.w1).max() / model.VREF <= 0.29


def realistic(capacitors=None):
    parameters = model.Parameters.ideal(capacitors)
    ota = model.Ota.linear(2000.0, unity_hz=4e6, slew=5e6, noise_density=15e-9, offset=1e-3)
    return replace(parameters, ota=ota, temperature=105.0, noise=True, jitter=20e-12)


@pytest.mark.parametrize("level", [0.2, -0.2])
def test_polarity_at_dc(level):
    lead = 3 + 16
    record = model.Modulator(realistic()).run(model.level(level), lead + balance.CYCLES + 1)
    y = record.y[lead + 1:lead + 1 + balance.CYCLES]
    w1 = record.w1[lead:lead + balance.CYCLES + 1]
    balance.check_direction(y, w1)
    assert balance.estimate(y, w1) == pytest.approx(level, abs=300e-6)


def test_small_cs1_drops_the_sndr():
    # the same loop with Cs1 ten times too small, as in tests/faults/cs1_value.patch
    nominal = realistic()
    small = replace(nominal, capacitors=nominal.capacitors._replace(cs1=0.125e-12))
    figures = []
    for parameters in (nominal, small):
        record = model.Modulator(parameters).run(model.tone(0.2, 189.0), 256000)
        figures.append(spectrum.sndr(record.y, model.RATE, 189.0))
    assert figures[0] > 78.0
    assert figures[1] < 72.0


@pytest.mark.parametrize("section, scale, temperature", [("cap_typ", 1.0, 27.0), ("cap_wcs", 1.1, 105.0)])
def test_capacitors_from_netlist(tmp_path, section, scale, temperature):
    caps = model.read_capacitors(CASES / "capacitors.spice", header(tmp_path, section), temperature)
    expected = {
        "cs1": cmim(28.8, 28.8, scale, temperature),
        "c2": 2 * cmim(18.2, 18.2, scale, temperature),
        "c3": cmim(9.05, 9.05, scale, temperature),
        "ch1": 2 * cmim(57.65, 57.65, scale, temperature),
        "ch2": cmim(36.5, 36.5, scale, temperature),
    }
    for name, value in expected.items():
        assert getattr(caps, name) == pytest.approx(value, rel=1e-6), name
    assert caps.cs1 == pytest.approx(1.25e-12, rel=0.01 if scale == 1.0 else 0.11)


def test_capacitor_reader_needs_every_instance(tmp_path):
    text = (CASES / "capacitors.spice").read_text().replace("xc3n", "xc3x")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_capacitors(netlist, header(tmp_path, "cap_typ"), 27.0)


def test_capacitor_reader_needs_the_corner(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(f"* no capacitor corner\n.lib {KIT}/cornerMOSlv.lib mos_tt\n")
    with pytest.raises(model.ModelError):
        model.read_capacitors(CASES / "capacitors.spice", path, 27.0)
