# Kick, ISF and noise-file measures of the jitter estimate

import numpy as np
import pytest

import jitter
from benchtools.edges import MeasurementError

PERIOD = 160e-12


def drifting_crossings(count, kicks, drift=-2e-15, bend=3e-18):
    """Rising crossings of a tank whose period drifts, delayed by each kick from the next crossing on."""
    numbers = np.arange(count)
    times = 1e-9 + PERIOD * numbers + drift * numbers ** 2 / 2 + bend * numbers ** 3 / 6
    for time, delay in kicks:
        times = times + np.where(times > time, delay, 0.0)
    return times


def test_kick_delays_and_phases_come_back_from_drifting_crossings():
    period_guess = PERIOD * 0.999
    schedule, push, _ = jitter.kick_schedule(period_guess)
    delays = [((-1) ** index) * (100 + 10 * index) * 1e-15 for index in range(len(schedule))]
    kicks = [(time, delay) for (time, _, _), delay in zip(schedule, delays)]

    # A steady drift of the period leaves no error, and a bending one a small one
    for bend, limit in ((0.0, 0.01e-15), (3e-18, 1.5e-15)):
        shifts = jitter.kick_shifts(drifting_crossings(600, kicks, bend=bend), schedule, push)
        errors = [item["delay"] - delay for item, delay in zip(shifts, delays)]
        print(f"kick delays read within {max(abs(error) for error in errors) * 1e15:.3f} fs with bend {bend:g}")
        assert max(abs(error) for error in errors) < limit

    # Read each phase from the crossing before the kick and the period before that
    crossings = drifting_crossings(600, kicks)
    before = np.searchsorted(crossings, [time for time, _, _ in schedule]) - 1
    expected = (np.array([time for time, _, _ in schedule]) - crossings[before]) / np.diff(crossings)[before - 1]
    assert [item["phase"] for item in shifts] == pytest.approx(expected, abs=1e-3)


def test_the_kick_phases_cover_the_cycle_with_the_tank_off_its_guess():
    for error in (-0.003, 0.0, 0.003):
        schedule, _, _ = jitter.kick_schedule(PERIOD * (1 + error))
        for node in ("outp", "outn"):
            phases = np.sort([(time / PERIOD) % 1.0 for time, target, charge in schedule
                              if target == node and charge == jitter.KICK_CHARGE])
            gaps = np.diff(np.concatenate([phases, [phases[0] + 1]]))
            assert gaps.max() < jitter.LARGEST_GAP


def test_isf_fit_returns_a_known_series_and_refuses_a_gap():
    phases = (np.arange(14) * 0.236 + 0.05) % 1.0
    truth = np.array([-0.5, 3.0, 40.0, 1.0, -2.0, 0.5, 0.3])
    values = jitter.isf_at(truth, phases)
    assert jitter.fit_isf(phases, values) == pytest.approx(truth, abs=1e-9)
    with pytest.raises(MeasurementError):
        jitter.fit_isf(np.linspace(0, 0.6, 14), values)
    with pytest.raises(MeasurementError):
        jitter.fit_isf(phases[:5], values[:5])


def test_linearity_moves_the_single_kick_along_the_isf():
    coefficients = np.array([0.0, 0.0, 0.0, 0.0, 45.0, 0.0, 0.0])
    shifts = [{"node": "outp", "charge": 10e-15, "phase": 0.10, "delay": 10e-15 * 45 * np.sin(2 * np.pi * 0.10)},
              {"node": "outp", "charge": 20e-15, "phase": 0.12, "delay": 20e-15 * 45 * np.sin(2 * np.pi * 0.12)}]
    assert jitter.linearity(shifts, coefficients) == pytest.approx(1.0, rel=1e-12)
    shifts[1]["delay"] *= 0.9
    assert jitter.linearity(shifts, coefficients) == pytest.approx(0.9, rel=1e-12)
    with pytest.raises(MeasurementError):
        jitter.linearity(shifts[:1], coefficients)


def test_pushing_reads_the_step_against_the_drift():
    schedule, push, _ = jitter.kick_schedule(PERIOD)
    numbers = np.arange(700)
    times = 1e-9 + PERIOD * numbers - 1e-16 * numbers ** 2 / 2
    after = times > push + jitter.PUSH_EDGE
    start = numbers[after][0]
    change = -2e-16
    times = times + np.where(after, change * (numbers - start + 1), 0.0)
    shifts = jitter.kick_shifts(times, schedule, push)
    frequency = 1 / (PERIOD - 1e-16 * (start + jitter.PUSH_SETTLE + jitter.PUSH_WINDOW / 2))
    expected = (1 / (1 / frequency + change) - frequency) / jitter.PUSH_CURRENT
    assert jitter.pushing(times, shifts, push) == pytest.approx(expected, rel=2e-3)


def rawfile(path, names, rows):
    """An ASCII rawfile laid out as ngspice writes it."""
    lines = ["Title: * test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_noise_parts_sum_generators_and_group_flicker_by_device(tmp_path):
    names = ["frequency", "inoise_spectrum", "onoise_n.xa.nmos", "onoise_n.xa.nmos_flicker",
             "onoise_n.xa.nmos_flicker", "onoise_n.xa.nmos_idid", "onoise_r.xcoil.r_p",
             "onoise_n.xr.nr1", "onoise_n.xr.nr1_body 1/f noise", "onoise_n.xr.nr1_body thermal noise",
             "onoise_spectrum"]
    parts = {"flicker": 3e-9, "flicker_edge": 1e-9, "idid": 2e-9, "coil": 4e-9, "resistor_slow": 5e-10,
             "resistor_thermal": 1e-9}
    device = np.sqrt(parts["flicker"] ** 2 + parts["flicker_edge"] ** 2 + parts["idid"] ** 2)
    resistor = np.hypot(parts["resistor_slow"], parts["resistor_thermal"])
    total = np.sqrt(sum(value ** 2 for value in parts.values()))
    row = [1e4, 1.0, device, parts["flicker"], parts["flicker_edge"], parts["idid"], parts["coil"], resistor,
           parts["resistor_slow"], parts["resistor_thermal"], total]
    path = rawfile(tmp_path / "noise.raw", names, [row])
    frequency, density, flicker, generators = jitter.noise_parts(*jitter.read_raw(path))
    assert frequency == pytest.approx([1e4])
    assert density == pytest.approx([total ** 2], rel=1e-6, abs=0)
    assert flicker["onoise_n.xa.nmos"] == pytest.approx([parts["flicker"] ** 2 + parts["flicker_edge"] ** 2])
    assert flicker["onoise_n.xr.nr1"] == pytest.approx([parts["resistor_slow"] ** 2])
    assert "onoise_r.xcoil.r_p" in generators and "onoise_n.xa.nmos" not in generators

    row[-1] = 2 * total
    with pytest.raises(MeasurementError):
        jitter.noise_parts(*jitter.read_raw(rawfile(tmp_path / "short.raw", names, [row])))


def test_a_missing_or_cut_rawfile_is_refused(tmp_path):
    with pytest.raises(Exception):
        jitter.read_raw(tmp_path / "none.raw")
    path = rawfile(tmp_path / "cut.raw", ["frequency", "onoise_spectrum"], [[1e4, 1e-9], [1e5, 1e-9]])
    path.write_text(path.read_text().rsplit("\t", 1)[0])
    with pytest.raises(MeasurementError):
        jitter.read_raw(path)


def test_flicker_signs_follow_the_weighted_run():
    phases = np.arange(16) / 16
    isf_p = 40 * np.cos(2 * np.pi * phases + 0.8)
    isf_n = 40 * np.cos(2 * np.pi * phases + 0.8 + np.pi)
    share = 0.5 + 0.5 * np.tanh(4 * np.cos(2 * np.pi * phases))

    # A tail-like source reaches both nodes with one sign, a pair-like one with opposite signs
    for sign in (1, -1):
        into_p = (share ** 2)[:, None] * np.ones((1, 3))
        into_n = ((1 - share) ** 2)[:, None] * np.ones((1, 3))
        signed = isf_p * share + sign * isf_n * (1 - share)
        weighted = (signed ** 2)[:, None] * np.ones((1, 3))
        mean, agree = jitter.signed_terms(isf_p, isf_n, into_p, into_n, weighted)
        assert agree == (sign == 1)
        assert mean == pytest.approx(np.full(3, np.mean(signed)), rel=1e-12)


VCO_CELL = """.subckt vco vdd vss ibias enable vctrl band0 band1 band2 band3 outp outn
XM1 outp outn tail vss sg13_lv_nmos w=28u l=0.13u ng=14 m=1
XM2 outn outp tail vss sg13_lv_nmos w=28u l=0.13u ng=14 m=1
XM3 tail gate_tail vss vss sg13_lv_nmos w=96u l=0.5u ng=32 m=1
XM4 ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
Cw_tail tail vss 5f m=1
XR1 ibias gate_filter vss rppd w=0.5e-6 l=20e-6 m=1 b=0
XC1 gate_filter vss cap_cmim w=19.95e-6 l=19.95e-6 m=1
XM5 gate_filter enable
+ gate_tail vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM9 vctrl outp vctrl vctrl sg13_lv_pmos w=20u l=0.5u ng=20 m=1
XC3 outp bank_p0 cap_cmim w=3.28e-6 l=3.28e-6 m=1
XM15 bank_p0 switch0 bank_n0 vss sg13_lv_nmos w=10u l=0.13u ng=4 m=1
XR2 bank_p0 release0 vss rppd w=0.5e-6 l=40e-6 m=1 b=0
XR3 bank_n0 release0 vss rppd w=0.5e-6 l=40e-6 m=1 b=0
XC4 outn bank_n0 cap_cmim w=3.28e-6 l=3.28e-6 m=1
.ends
"""


def test_tank_groups_find_the_tail_path_and_the_bank_resistors():
    tail, bank = jitter.tank_groups(VCO_CELL)
    assert tail == {"xm3", "xm4", "xr1", "xc1", "xm5"}
    assert bank == {"xr2", "xr3"}
    with pytest.raises(Exception):
        jitter.tank_groups(VCO_CELL.replace("XM2 outn outp tail", "XM2 outn outp other"))


def noise_row(frequency, columns):
    """Values of one rawfile row: each device's total, then its generators, then the output's total."""
    values, total = [frequency, 1.0], 0.0
    for generators in columns.values():
        device = sum(generators.values())
        values.append(np.sqrt(device))
        values += [np.sqrt(value) for value in generators.values()]
        total += device
    return values + [np.sqrt(total)]


def noise_names(columns):
    names = ["frequency", "inoise_spectrum"]
    for device, generators in columns.items():
        names.append(device)
        names += [f"{device}_{generator}" for generator in generators]
    return names + ["onoise_spectrum"]


def test_the_tank_noise_keeps_every_slow_generator_but_the_coil_and_bank(tmp_path, monkeypatch):
    phases = np.arange(jitter.BIAS_POINTS) / jitter.BIAS_POINTS
    points = {"phase": phases, "outp": np.full(phases.size, 1.2), "outn": np.full(phases.size, 1.2),
              "isf_p": 40 * np.cos(2 * np.pi * phases + 0.8), "isf_n": 40 * np.cos(2 * np.pi * phases + 0.8 + np.pi)}
    share = 0.5 + 0.5 * np.tanh(4 * np.cos(2 * np.pi * phases))
    tail_signed = points["isf_p"] * share + points["isf_n"] * (1 - share)

    # The tail's channel noise behind a 4.5 MHz pole beside its flicker, and a coil resistor on one node
    def tail(frequency):
        return {"idid": 1e-22 / (1 + (frequency / 4.5e6) ** 2), "flicker": 1e-17 / frequency}

    coil = 3e-20
    devices = {"tail": "onoise_n.xvco.xm3.nsg13_lv_nmos", "coil": "onoise_r.xcoil.r_p"}

    def write_runs(deck, folder, name):
        for index in range(jitter.BIAS_POINTS):
            for stem, frequencies in (("white", [jitter.CARRIER]), ("low", jitter.OFFSETS)):
                for node in ("", "_p", "_n"):
                    rows = []
                    for frequency in frequencies:
                        gain = {"": tail_signed[index] ** 2, "_p": share[index] ** 2,
                                "_n": (1 - share[index]) ** 2}[node]
                        coil_gain = {"": points["isf_p"][index] ** 2, "_p": 1.0, "_n": 0.0}[node]
                        columns = {devices["tail"]: {key: gain * value for key, value in tail(frequency).items()},
                                   devices["coil"]: {"thermal": coil_gain * coil}}
                        rows.append(noise_row(frequency, columns))
                    rawfile(folder / f"{stem}{node}_{index:02d}.raw", noise_names(columns), rows)
        return ""

    monkeypatch.setattr(jitter.ngspice, "run", write_runs)
    monkeypatch.setattr(jitter.osc, "bias_lines", lambda cells, scale: [])
    monkeypatch.setattr(jitter.osc, "load_lines", lambda cells, loaded: [])
    ctx = type("Ctx", (), {"vdd": 1.2, "netlist": VCO_CELL, "includes": lambda self: "* models"})()
    result = jitter.oscillator_noise(ctx, set(), 10, 0.54, points, tmp_path)

    # The coil counts at the carrier, its mean there and the tail's moved below it
    carrier = tail(jitter.CARRIER)
    weighted = np.mean(tail_signed ** 2) * sum(carrier.values()) + np.mean(points["isf_p"] ** 2) * coil
    moved = np.mean(tail_signed) ** 2 * sum(carrier.values()) + np.mean(points["isf_p"]) ** 2 * coil
    assert result["white"] == pytest.approx(weighted - moved, rel=1e-9, abs=0)
    expected = np.mean(tail_signed) ** 2 * np.array([sum(tail(f).values()) for f in jitter.OFFSETS])
    assert result["low"] == pytest.approx(expected, rel=1e-9, abs=0)
    assert result["tail"] == pytest.approx(expected, rel=1e-9, abs=0)
    assert result["flicker"] == pytest.approx(np.mean(tail_signed) ** 2 * 1e-17 / jitter.OFFSETS, rel=1e-9, abs=0)
    assert result["left_out"] == [devices["coil"]]

    # A device that the bias paths carry leaves the held tank, and the held tank must keep one
    same = jitter.oscillator_noise(ctx, set(), 10, 0.54, points, tmp_path, {"xbias": None})
    assert same["low"] == pytest.approx(expected, rel=1e-9, abs=0) and not np.any(same["carried"])
    with pytest.raises(MeasurementError, match="carry every generator"):
        jitter.oscillator_noise(ctx, set(), 10, 0.54, points, tmp_path, {"xvco": {"xm3"}})

    # A missing point or one on another grid is refused
    def cut_runs(deck, folder, name):
        write_runs(deck, folder, name)
        (folder / "low_p_07.raw").unlink()
        return ""

    monkeypatch.setattr(jitter.ngspice, "run", cut_runs)
    with pytest.raises(jitter.ngspice.SimulationError):
        jitter.oscillator_noise(ctx, set(), 10, 0.54, points, tmp_path)

    def shifted_runs(deck, folder, name):
        write_runs(deck, folder, name)
        path = folder / "low_03.raw"
        path.write_text(path.read_text().replace(f"{jitter.OFFSETS[5]:.15e}", f"{1.01 * jitter.OFFSETS[5]:.15e}"))
        return ""

    monkeypatch.setattr(jitter.ngspice, "run", shifted_runs)
    with pytest.raises(MeasurementError):
        jitter.oscillator_noise(ctx, set(), 10, 0.54, points, tmp_path)

    def renamed_runs(deck, folder, name):
        write_runs(deck, folder, name)
        path = folder / "low_n_09.raw"
        path.write_text(path.read_text().replace("xvco.xm3", "xvco.xm30"))
        return ""

    monkeypatch.setattr(jitter.ngspice, "run", renamed_runs)
    with pytest.raises(MeasurementError):
        jitter.oscillator_noise(ctx, set(), 10, 0.54, points, tmp_path)
