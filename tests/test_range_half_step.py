"""Range rows at half the step"""

import pytest

import range_half_step as check


def test_zero_step_from_two_steps():
    # The held tank at slow read 6137.16 and 6141.88 MHz at 2.94 and 1.47 ps
    print("zero-step estimate from the two coarser steps")
    assert check.zero_step(6137.16, 6141.88) == pytest.approx(6143.453, abs=1e-3)

    # A read in the step's square lands on its own value at zero step
    assert check.zero_step(10.0 - 4.0, 10.0 - 1.0) == pytest.approx(10.0)
    assert check.zero_step(10.0 - 9.0, 10.0 - 1.0, scale=1 / 3) == pytest.approx(10.0)
    with pytest.raises(check.CheckError):
        check.zero_step(1.0, 2.0, scale=1.0)


def test_rows_from_the_locked_limits():
    print("range rows read from the locked limits")
    rows = check.row_limits()
    assert list(rows) == list(check.ROWS)
    assert [check.figure_of(row) for row in rows.values()] == ["low_ghz", "high_ghz", "overlap_min"]
    assert all("min" in row or "max" in row for row in rows.values())


def test_missing_row_refused(tmp_path):
    print("a limits file without the range rows is refused")
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "range_low"\nfigure = "osc.low_ghz"\nmax = 6.0\n')
    with pytest.raises(check.CheckError, match="range_high"):
        check.row_limits(path)


ROWS = {"range_low": {"name": "range_low", "figure": "osc.low_ghz", "max": 6.0, "unit": "GHz"},
        "range_high": {"name": "range_high", "figure": "osc.high_ghz", "min": 6.3, "unit": "GHz"},
        "band_overlap": {"name": "band_overlap", "figure": "osc.overlap_min", "min": 0.25, "unit": "band"}}


def test_figures_read_and_missing_refused():
    print("figures and CPU time read from an osc run's output")
    text = "low_ghz = 5.4589\nhigh_ghz = 6.4676\noverlap_min = 0.494\nkvco_min_mhz_v = 300.1\ncpu_s = 183\n"
    values, cpu = check.read_figures(text, ROWS)
    assert values == {"range_low": 5.4589, "range_high": 6.4676, "band_overlap": 0.494}
    assert cpu == 183
    with pytest.raises(check.CheckError, match="high_ghz"):
        check.read_figures(text.replace("high_ghz", "top_ghz"), ROWS)
    with pytest.raises(check.CheckError, match="cpu_s"):
        check.read_figures(text.replace("cpu_s = 183\n", ""), ROWS)


def test_differences_and_verdicts():
    print("differences, zero-step estimate and verdicts at half the step")
    full = {"range_low": 5.4589, "range_high": 6.4676, "band_overlap": 0.494}
    half = {"range_low": 5.4631, "range_high": 6.4725, "band_overlap": 0.495}
    lines, missed = check.report_lines("slow", ROWS, full, half)
    assert missed == []
    assert "difference +4.2 MHz" in lines[0] and "zero step 5.4645 GHz" in lines[0]
    assert "difference +4.9 MHz" in lines[1] and "half step pass (>= 6.3)" in lines[1]
    assert "difference +0.001 band" in lines[2]

    # A read beyond its limit at half the step is named
    half["range_high"] = 6.2990
    lines, missed = check.report_lines("slow", ROWS, full, half)
    assert missed == ["range_high at slow"]
    assert "half step miss" in lines[1]
