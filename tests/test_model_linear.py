# Linear loop analysis


import numpy as np
import pytest


from model.linear import AnalysisError, analyse  # noqa: E402

N = 32
# The design review's figures reproduce with the reference at 192.1875 MHz, where the margin is
# 48.849 degrees. They reproduce from 187.5 MHz up to 192.23 MHz, above which it rounds to 48.9.
FREF = 192.1875e6


def describe(result):
    return (f"bw {result['bw_hz'] / 1e6:.4f} MHz, pm {result['pm_deg']:.3f} deg, "
            f"crossover {result['crossover_hz'] / 1e6:.4f} MHz")


def test_design_review_failing_case():
    result = analyse(160e-6, 250e6, 16e3, 13e-12, 0.9e-12, 8e3, 0.5e-12, N, FREF)
    print("review case:", describe(result))
    assert round(result["bw_hz"] / 1e6, 1) == 4.9
    assert round(result["pm_deg"], 1) == 48.8
    assert round(result["crossover_hz"] / 1e6, 2) == 2.78


def test_first_cut_as_computed():
    result = analyse(80e-6, 300e6, 15e3, 35e-12, 1.2e-12, 80e3, 0.12e-12, N, FREF)
    print("first cut:", describe(result))
    assert result["bw_hz"] == pytest.approx(2.859e6, rel=1e-3)
    assert result["pm_deg"] == pytest.approx(60.95, abs=0.01)
    assert result["crossover_hz"] == pytest.approx(1.7051e6, rel=1e-4)


@pytest.mark.xfail(strict=True, reason="the first cut's published 2.78 MHz and 61.5 degrees do not "
                   "follow from the definitions that reproduce the review case, which give "
                   "2.86 MHz and 60.9 degrees at every reference in range")
@pytest.mark.parametrize("fref", [187.5e6, FREF, 196.875e6])
def test_first_cut_as_published(fref):
    result = analyse(80e-6, 300e6, 15e3, 35e-12, 1.2e-12, 80e3, 0.12e-12, N, fref)
    assert round(result["bw_hz"] / 1e6, 2) == 2.78
    assert round(result["pm_deg"], 1) == 61.5


def test_second_order_loop_matches_its_closed_form():
    # Shrink C2, C3 and R3 to nothing and push the detector delay out of reach
    icp, kvco, r1, c1 = 100e-6, 300e6, 10e3, 30e-12
    result = analyse(icp, kvco, r1, c1, 1e-21, 1e-6, 1e-21, N, 1e21)
    k = icp * kvco / (N * c1)
    tau = r1 * c1
    crossover = np.sqrt((k**2 * tau**2 + np.sqrt(k**4 * tau**4 + 4 * k**2)) / 2)
    natural = np.sqrt(k)
    damping = tau * natural / 2
    spread = 1 + 2 * damping**2
    bandwidth = natural * np.sqrt(spread + np.sqrt(spread**2 + 1))
    print("second-order loop:", describe(result))
    assert result["crossover_hz"] == pytest.approx(crossover / (2 * np.pi), rel=1e-6)
    assert result["pm_deg"] == pytest.approx(np.degrees(np.arctan(crossover * tau)), abs=1e-4)
    assert result["bw_hz"] == pytest.approx(bandwidth / (2 * np.pi), rel=1e-6)


def test_detector_delay_is_half_a_reference_period():
    arguments = (80e-6, 300e6, 15e3, 35e-12, 1.2e-12, 80e3, 0.12e-12, N)
    without = analyse(*arguments, 1e21)
    with_delay = analyse(*arguments, FREF)
    lost = without["pm_deg"] - with_delay["pm_deg"]
    assert with_delay["crossover_hz"] == pytest.approx(without["crossover_hz"], rel=1e-9)
    assert lost == pytest.approx(360 * without["crossover_hz"] / (2 * FREF), rel=1e-6)


def test_only_the_product_of_pump_current_and_gain_counts():
    low = analyse(60e-6, 240e6, 15e3, 35e-12, 1.2e-12, 80e3, 0.12e-12, N, FREF)
    high = analyse(60e-6, 480e6, 15e3, 35e-12, 1.2e-12, 80e3, 0.12e-12, N, FREF)
    assert high["crossover_hz"] > low["crossover_hz"]
    assert high["bw_hz"] > low["bw_hz"]
    assert high["crossover_hz"] == pytest.approx(
        analyse(120e-6, 240e6, 15e3, 35e-12, 1.2e-12, 80e3, 0.12e-12, N, FREF)["crossover_hz"])


def test_no_crossing_fails():
    with pytest.raises(AnalysisError, match="no crossing"):
        analyse(1e-15, 1e3, 15e3, 35e-12, 1.2e-12, 80e3, 0.12e-12, N, FREF)


@pytest.mark.parametrize("index", range(9))
def test_garbled_input_fails(index):
    arguments = [80e-6, 300e6, 15e3, 35e-12, 1.2e-12, 80e3, 0.12e-12, N, FREF]
    for bad in (0.0, -1.0, float("nan")):
        arguments[index] = bad
        with pytest.raises(AnalysisError):
            analyse(*arguments)
