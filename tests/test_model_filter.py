# Loop filter solution


import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.linalg import expm


from model.filter import LoopFilter  # noqa: E402

FIRST_CUT = dict(r1_ohm=15e3, c1_f=35e-12, c2_f=1.2e-12, r3_ohm=80e3, c3_f=0.12e-12, force_ohm=40.0)
START = np.array([0.31, 0.84, 0.52])


def test_forced_pump_node_charges_as_a_single_rc():
    # Cut R1 and R3 off so that C2 charges through the forcing resistance alone
    network = LoopFilter(r1_ohm=1e18, c1_f=1e-12, c2_f=2e-12, r3_ohm=1e18, c3_f=1e-12, force_ohm=50.0)
    tau = 50.0 * 2e-12
    times = np.array([0.0, 0.3, 1.0, 2.0, 5.0]) * tau
    states = network.solve([0.0, 0.2, 0.0], 0.0, times, force_v=0.85)
    expected = 0.85 + (0.2 - 0.85) * np.exp(-times / tau)
    print("pump node against closed form:", states[:, 1], expected)
    assert states[:, 1] == pytest.approx(expected, rel=1e-12, abs=1e-15)
    assert states[-1, 1] == pytest.approx(0.85 - 0.65 * np.exp(-5.0), rel=1e-12)


def test_charge_sharing_from_c2_to_c3_through_r3():
    network = LoopFilter(r1_ohm=1e18, c1_f=1e-12, c2_f=3e-12, r3_ohm=10e3, c3_f=1e-12, force_ohm=40.0)
    tau = 10e3 * 3e-12 * 1e-12 / 4e-12
    times = np.array([0.0, tau, 3 * tau])
    states = network.solve([0.0, 0.8, 0.0], 0.0, times)
    final = 0.8 * 3.0 / 4.0
    assert states[:, 2] == pytest.approx(final * (1 - np.exp(-times / tau)), rel=1e-12, abs=1e-15)
    assert states[:, 1] == pytest.approx(final + (0.8 - final) * np.exp(-times / tau), rel=1e-12)


def test_constant_current_adds_charge_linearly():
    network = LoopFilter(**{key: value for key, value in FIRST_CUT.items()})
    for current in (80e-6, -35e-6):
        state = network.solve(START, current, 3e-9)
        added = network.charge(state) - network.charge(START)
        assert added == pytest.approx(current * 3e-9, rel=1e-10)


@pytest.mark.parametrize("force_v", [None, 0.3, 0.85])
@pytest.mark.parametrize("current", [80e-6, -150e-6, 1e-7])
def test_exact_solution_matches_solve_ivp(force_v, current):
    network = LoopFilter(**FIRST_CUT)
    a, b = network.matrices(forced=force_v is not None)
    drive = current + (force_v / FIRST_CUT["force_ohm"] if force_v is not None else 0.0)
    times = np.linspace(0.0, 2e-6, 41)
    reference = solve_ivp(lambda t, x: a @ x + b * drive, (0.0, times[-1]), START, method="Radau",
                          t_eval=times, rtol=1e-11, atol=1e-14, jac=a)
    assert reference.success
    exact = network.solve(START, current, times, force_v)
    error = np.max(np.abs(exact - reference.y.T))
    print(f"force {force_v}, current {current}: largest difference {error:.2e} V")
    assert error < 1e-8


@pytest.mark.parametrize("force_v", [None, 0.6])
def test_exact_solution_matches_matrix_exponential(force_v):
    network = LoopFilter(**FIRST_CUT)
    a, b = network.matrices(forced=force_v is not None)
    drive = 80e-6 + (force_v / FIRST_CUT["force_ohm"] if force_v is not None else 0.0)
    augmented = np.zeros((4, 4))
    augmented[:3, :3] = a
    augmented[:3, 3] = b
    for span in (1e-12, 300e-12, 5.2e-9, 1e-6):
        step = expm(augmented * span)
        expected = step[:3, :3] @ START + step[:3, 3] * drive
        assert network.solve(START, 80e-6, span, force_v) == pytest.approx(expected, abs=1e-11)


@pytest.mark.parametrize("force_v", [None, 0.6])
def test_control_path_and_modal_steps_match_the_solution(force_v):
    network = LoopFilter(**FIRST_CUT)
    times = np.linspace(0.0, 6e-9, 13)
    expected = network.solve(START, 80e-6, times, force_v)
    path = network.control_path(START, 80e-6, force_v)
    assert path(times) == pytest.approx(expected[:, 2], abs=1e-14)
    assert [path.at(t) for t in times] == pytest.approx(expected[:, 2].tolist(), abs=1e-14)

    # step in modal coordinates as the loop does
    modes = network.modes(force_v is not None)
    drive = 80e-6 + (force_v / FIRST_CUT["force_ohm"] if force_v is not None else 0.0)
    modal = modes.modal(START)
    for _ in range(12):
        modal = modes.propagate(modal, drive, 0.5e-9)
    assert modes.nodes(modal) == pytest.approx(expected[-1], abs=1e-13)
    assert modes.node(modal, 1) == pytest.approx(expected[-1, 1], abs=1e-13)
