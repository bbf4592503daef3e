# Ripple to spur

import numpy as np
import pytest

from benchtools.edges import MeasurementError
from benchtools.spur import spur_dbc, tone_amplitude


def test_tone_amplitude_of_a_known_ripple_on_a_dc_level():
    fref = 195.3125e6
    time = np.arange(0, 40 / fref, 1e-12)
    value = 0.6 + 1e-4 * np.sin(2 * np.pi * fref * time + 0.3) + 5e-5 * np.sin(4 * np.pi * fref * time)
    assert tone_amplitude(time, value, fref, 16) == pytest.approx(1e-4, rel=1e-3)
    assert tone_amplitude(time, value, 2 * fref, 16) == pytest.approx(5e-5, rel=1e-3)


def test_spur_of_a_known_deviation():
    # 100 uV at 300 MHz/V is a 30 kHz deviation; beta = 1.536e-4; sideband -82.3 dBc.
    assert spur_dbc(1e-4, 300e6, 195.3125e6) == pytest.approx(20 * np.log10(1.536e-4 / 2), abs=0.01)


def test_spur_grows_6_db_for_twice_the_ripple():
    assert spur_dbc(2e-4, 300e6, 195e6) - spur_dbc(1e-4, 300e6, 195e6) == pytest.approx(6.0206, abs=1e-3)


def test_missing_or_garbled_inputs_fail():
    with pytest.raises(MeasurementError):
        spur_dbc(0.0, 300e6, 195e6)
    with pytest.raises(MeasurementError):
        spur_dbc(1e-4, 0.0, 195e6)
    with pytest.raises(MeasurementError):
        tone_amplitude(np.arange(3.0), np.arange(3.0), 1.0, 1)
    with pytest.raises(MeasurementError):
        tone_amplitude(np.linspace(0, 1e-9, 100), np.zeros(100), 195e6, 4)


def test_spur_run_starts_the_tspc_stages_as_the_pump_runs_do():
    # The spur run places ref on the fb edges that the pump bench's runs found, so its TSPC stages must
    # start in the same state, or fb runs half a period late (CI run of commit 0eac86e, every corner)
    import pump
    import spur as spur_bench

    deck = spur_bench.spur_deck("", ["zero"], [1e-9, 6e-9], 0.5e-9)
    held = pump.held_lines("", "up upb dn dnb", 0.6, [1e-9], 0.5e-9, 10e-9)
    assert pump.TSPC_START in deck and pump.TSPC_START in held
    assert deck.index(pump.TSPC_START) > deck.index("Xtspc32 ")
