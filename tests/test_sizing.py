from types import SimpleNamespace

import pytest

from conftest import draw_into, guvora, refused_without_change
from guvora import Error, Session, cells, corners, sizing


@pytest.fixture(scope="module")
def slow_session():
    return Session("sg13g2", corner="slow")


@pytest.fixture(scope="module")
def slow():
    return corners.select(["slow"])[0]


def sized(spec, session):
    generator = cells.generator("INV_X1", spec=spec, session=session)
    generator.size_circuit()
    return generator


def test_first_step_of_inv_x1_by_hand(cases, slow_session, slow):
    generator = sized(cases / "inv_x1_square_law.yaml", slow_session)
    steps = {step.group: step for step in generator.sizing.steps if step.step == 1}
    vdd = 3.0
    current = 28e-15 * vdd / (2 * 180e-12)
    for group, generic, length in (("pull-down", "MN33", 0.60e-6), ("pull-up", "MP33", 0.50e-6)):
        step = steps[group]
        assert step.generic == generic and step.w_nm == 600
        vth = slow_session.lookup(generic, "vth", 0.6e-6, length)
        ucox = slow_session.lookup(generic, "ucox", 0.6e-6, length)
        assert (step.vth, step.ucox) == pytest.approx((vth, ucox))
        assert step.current == pytest.approx(233.3e-6, rel=1e-3) == current
        width_nm = 2 * current * length / (ucox * (vdd - vth) ** 2) * 1e9
        assert abs(step.next_nm - width_nm) <= 2.5 + 1e-9 or step.fingers > 1
    # a PMOS needs more than twice the width of an NMOS for the same current
    assert steps["pull-up"].ucox < steps["pull-down"].ucox / 2
    assert steps["pull-down"].fingers == 2 and steps["pull-down"].next_nm == 900
    assert 1900 < steps["pull-up"].next_nm < 2100


def test_square_law_example_converges(cases, slow_session):
    generator = sized(cases / "inv_x1_square_law.yaml", slow_session)
    assert generator.sizing.converged
    assert "tolerance reached" in generator.sizing.reason
    assert (generator.nmos_width, generator.pmos_width) == (895, 2055)
    assert generator.sites == 4


def test_counter_runs_out(cases):
    done = guvora("size", "INV_X1", str(cases / "inv_x1_counter.yaml"))
    assert done.returncode == 1
    assert done.stdout.splitlines()[-2].startswith("stopped at step 2: counter run out, pull-up still moved by")


def test_narrow_device_ends_on_tolerance(cases, slow_session):
    generator = sized(cases / "inv_x1_narrow.yaml", slow_session)
    assert generator.sizing.converged and "tolerance reached" in generator.sizing.reason
    last = [step for step in generator.sizing.steps if step.group == "pull-down"][-1]
    assert last.next_nm < 500
    # one grid step is more than 1% here, and the loop still ends
    assert abs(last.next_nm - last.w_nm) == 5 > 0.01 * last.w_nm


class Toggle:
    """A session whose uCox sends a 400 nm NMOS to 400 nm plus jump, and back."""

    current = 28e-15 * 3.0 / (2 * 180e-12)

    def __init__(self, jump_nm):
        self.jump_nm = jump_nm

    def device(self, generic):
        return SimpleNamespace(w_nm=(300, 10000))

    def lookup(self, generic, parameter, w, l, corner=None):
        if parameter == "vth":
            return 0.7
        target = 400 + self.jump_nm if round(w * 1e9) == 400 else 400
        return 2 * self.current * l * 1e9 / (target * (3.0 - 0.7) ** 2)


@pytest.mark.parametrize("jump_nm, converged, steps", [(5, True, 2), (10, False, 8)])
def test_one_grid_step_ends_the_loop_and_two_do_not(slow, jump_nm, converged, steps):
    # at 400 nm, 1% is 4 nm, so only the grid allowance ends a 5 nm toggle
    targets = sizing.Targets("INV_X1", 28e-15, 180e-12, 1.0, 9.7, 60e-15, start=1)
    group = sizing.Group("pull-down", "MN33", 600, "fall")
    result = sizing.size(Toggle(jump_nm), slow, [group], targets)
    assert result.converged is converged
    assert len(result.steps) == steps
    assert [step.next_nm for step in result.steps][:3] == [400, 400 + jump_nm, 400][: min(3, steps)]


@pytest.mark.parametrize("balance, rise, fall", [(2.0, 180e-12, 90e-12), (0.5, 90e-12, 180e-12), (1.0, 180e-12, 180e-12)])
def test_balance_gives_the_worse_edge_the_target(balance, rise, fall):
    targets = sizing.Targets("INV_X1", 28e-15, 180e-12, balance, 9.7, 60e-15)
    assert targets.edges() == pytest.approx({"rise": rise, "fall": fall})


def test_fit_splits_and_clips():
    device = SimpleNamespace(w_nm=(300, 10000))
    assert sizing.fit(1000, device, 900) == (500, 2)
    assert sizing.fit(899, device, 900) == (900, 1)
    assert sizing.fit(120, device, 900) == (300, 1)
    assert sizing.fit(25000, device, None) == (8335, 3)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw_into(tmp_path_factory, "INV_X1")


@pytest.mark.parametrize(
    "case, message",
    [
        ("inv_x1_no_load.yaml", "has no load_ff"),
        ("inv_x1_zero_delay.yaml", "delay_ps must be above 0, not 0"),
        ("inv_x1_negative_area.yaml", "area_um2 must be above 0, not -9.7"),
        ("inv_x1_widths.yaml", "unknown key widths_um"),
        ("inv_x1_garbled.yaml", "not valid YAML"),
    ],
)
def test_bad_spec_gives_one_line_and_keeps_the_build(drawn, cases, case, message):
    refused_without_change(drawn, "INV_X1", cases / case, message)


def test_two_fingers_are_drawn_by_the_inverter(cases, slow_session):
    generator = sized(cases / "inv_x1_two_fingers.yaml", slow_session)
    assert generator.sizing.fingers == {"pull-down": 2, "pull-up": 2}
    assert generator.drawn == {"pull-down": (675, 2), "pull-up": (1530, 2)}
    assert len(generator.rows.gates()) == 2


def test_size_prints_every_step(cases):
    done = guvora("size", "INV_X1", str(cases / "inv_x1_square_law.yaml"))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    rows = [line for line in lines if line.split()[:1] and line.split()[0].isdigit()]
    assert len(rows) == 6 and {row.split()[1] for row in rows} == {"pull-down", "pull-up"}
    assert lines[-2].startswith("stopped at step 3: tolerance reached")
    assert lines[-1] == "INV_X1: pull-down 1 x 0.895 um, pull-up 1 x 2.055 um, 4 sites, 9.68 um2 against the bound of 9.7 um2"


class TwoJumps(Toggle):
    """A toggle whose jump depends on the device group."""

    def __init__(self, jumps):
        self.jumps = jumps

    def lookup(self, generic, parameter, w, l, corner=None):
        self.jump_nm = self.jumps[generic]
        return super().lookup(generic, parameter, w, l, corner)


@pytest.mark.parametrize("jumps, named", [({"MN33": 10, "MP33": 20}, "pull-up"), ({"MN33": 20, "MP33": 10}, "pull-down")])
def test_counter_names_the_group_that_moved_most(slow, jumps, named):
    targets = sizing.Targets("INV_X1", 28e-15, 180e-12, 1.0, 9.7, 60e-15, start=1, iterations=3)
    groups = [sizing.Group("pull-down", "MN33", 600, "fall"), sizing.Group("pull-up", "MP33", 600, "rise")]
    result = sizing.size(TwoJumps(jumps), slow, groups, targets)
    assert not result.converged
    assert result.reason == f"stopped at step 3: counter run out, {named} still moved by 20 nm against 5 nm allowed"


@pytest.mark.parametrize(
    "extra, message",
    [
        ("tolerance: 0.5", "tolerance 0.5 is a share of the width and must be below 0.5"),
        ("iterations: 0", "iterations must be above 0, not 0"),
        ("iterations: 2.5", "iterations is 2.5, not a whole number"),
        ("balance: -1", "balance must be above 0, not -1"),
        ("energy_fj: -60", "energy_fj must be above 0, not -60"),
    ],
)
def test_spec_just_past_a_limit_fails(tmp_path, root, extra, message):
    key = extra.split(":")[0]
    committed = (root / "specs" / "inv_x1.yaml").read_text().splitlines()
    path = tmp_path / "inv_x1.yaml"
    path.write_text("\n".join([line for line in committed if not line.startswith(f"{key}:")] + [extra]) + "\n")
    with pytest.raises(Error, match=message):
        sizing.read_targets(path, "INV_X1")
    path.write_text("\n".join(committed + ["tolerance: 0.49", "iterations: 1"]) + "\n")
    assert sizing.read_targets(path, "INV_X1").tolerance == 0.49
