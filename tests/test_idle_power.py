"""Idle power of the slice: readings, averages and the split by block."""
import pathlib

import pytest

import idle_power

CASES = pathlib.Path(__file__).resolve().parent / "cases"
OP_LOG = (CASES / "idle_power_op.log").read_text()
WAVES = CASES / "idle_power_waves.txt"
ENV = dict(header="* test corner\n", netlist=".include cells.spice\n", vdd=0.7)


def test_op_figures_known_answer():
    figures = idle_power.op_figures(OP_LOG, 0.7)
    assert figures["supply_mA"] == pytest.approx(4.0)
    assert figures["power_mW"] == pytest.approx(2.8)
    assert figures["driver_mW"] == pytest.approx(2.1)
    assert figures["rest_mW"] == pytest.approx(0.7)
    assert figures["driver_vss_mA"] == pytest.approx(3.1)

    # up legs 4 x 0.74 mA, down legs 4 x 0.76 mA, so a swap of the two shows
    assert figures["legs_up_mA"] == pytest.approx(2.96)
    assert figures["legs_down_mA"] == pytest.approx(3.04)
    assert figures["driver_other_mA"] == pytest.approx(0.04)
    assert figures["legs_over_termination"] == pytest.approx(2.96 / 3.5)
    assert figures["termination_50_ohm_mA"] == pytest.approx(3.5)

    assert figures["replica_reference_mA"] == pytest.approx(0.25)
    assert figures["replica_legs_mA"] == pytest.approx(0.25)
    assert figures["hybrid_dividers_mA"] == pytest.approx(0.18)
    assert figures["hybrid_amplifier_mA"] == pytest.approx(0.25)
    assert figures["hybrid_bias_mA"] == pytest.approx(0.07)
    assert figures["pad_mV"] == pytest.approx(351.0)


def test_power_follows_the_supply_voltage():
    assert idle_power.op_figures(OP_LOG, 0.735)["power_mW"] == pytest.approx(2.94)
    assert idle_power.op_figures(OP_LOG, 0.735)["termination_50_ohm_mA"] == pytest.approx(3.675)


@pytest.mark.parametrize("old, new", [
    ("supply = 4.000000000000e-03\n", ""),
    ("supply = 4.000000000000e-03", "supply = 4.00000000x000e-03"),
    ("supply = 4.000000000000e-03", "supply = nan"),
    ("supply = 4.000000000000e-03", "supply = 4.000000000000e-03\nsupply = 4.000000000000e-03"),
    ("leg5_r2 = 7.600000000000e-04\n", ""),
    ("pad_v = 3.510000000000e-01", "pad_v = "),
])
def test_missing_or_garbled_log_fails(old, new):
    assert old in OP_LOG
    with pytest.raises(idle_power.PowerError):
        idle_power.op_figures(OP_LOG.replace(old, new), 0.7)


@pytest.mark.parametrize("old, new", [
    # a reversed supply reading
    ("supply = 4.000000000000e-03", "supply = -4.000000000000e-03"),
    # a block that draws less than the supply gives, so some current is unaccounted for
    ("replica = 5.000000000000e-04", "replica = 4.000000000000e-04"),
    # a reversed ammeter
    ("driver_vss = 3.100000000000e-03", "driver_vss = -3.100000000000e-03"),
])
def test_reversed_or_unbalanced_currents_fail(old, new):
    assert old in OP_LOG
    with pytest.raises(idle_power.PowerError):
        idle_power.op_figures(OP_LOG.replace(old, new), 0.7)


def test_average_known_answer():
    # 1 mA for 3 ns, then 4 mA for 1 ns, sampled with steps at the edges
    times = [0.0, 3e-9, 3.000001e-9, 4e-9]
    values = [1e-3, 1e-3, 4e-3, 4e-3]
    assert idle_power.average(times, values, 0.0, 4e-9) == pytest.approx(1.75e-3, rel=1e-5)

    # the window ends are interpolated: a ramp from 0 to 2 mA over 2 ns, averaged over its second half
    assert idle_power.average([0.0, 2e-9], [0.0, 2e-3], 1e-9, 2e-9) == pytest.approx(1.5e-3)
    assert idle_power.average([0.0, 2e-9], [2e-3, 0.0], 1e-9, 2e-9) == pytest.approx(0.5e-3)


@pytest.mark.parametrize("times, values, start, stop", [
    ([0.0, 1e-9], [1.0, 1.0], 0.0, 2e-9),
    ([1e-9, 2e-9], [1.0, 1.0], 0.0, 2e-9),
    ([0.0, 1e-9, 1e-9, 2e-9], [1.0, 1.0, 1.0, 1.0], 0.0, 2e-9),
    ([0.0, 1e-9, 2e-9], [1.0, float("nan"), 1.0], 0.0, 2e-9),
    ([0.0, 1e-9], [1.0], 0.0, 1e-9),
    ([0.0, 1e-9], [1.0, 1.0], 1e-9, 1e-9),
])
def test_average_refuses_bad_samples(times, values, start, stop):
    with pytest.raises(idle_power.PowerError):
        idle_power.average(times, values, start, stop)


def test_window_is_one_prbs7_period():
    start, stop = idle_power.window()
    assert start == pytest.approx(1.5e-9)
    assert stop - start == pytest.approx(127 / 12e9)


def test_tran_figures_known_answer():
    # 4 mA to 6 ns, a ramp to 5 mA at 7 ns, averaged from 1.5 to 12.0833 ns:
    # (4 x 4.5 + 4.5 x 1 + 5 x 5.0833) / 10.5833 = 4.52756 mA
    figures = idle_power.tran_figures(WAVES, 0.7)
    assert figures["supply_mA"] == pytest.approx(4.52756, rel=1e-5)
    assert figures["power_mW"] == pytest.approx(0.7 * 4.52756, rel=1e-5)
    assert figures["driver_vdd_mA"] == pytest.approx(0.75 * 4.52756, rel=1e-5)
    assert figures["rest_mW"] == pytest.approx(0.7 * 0.25 * 4.52756, rel=1e-5)
    assert "legs_up_mA" not in figures


def test_tran_figures_refuse_missing_or_garbled_waves(tmp_path):
    with pytest.raises(idle_power.PowerError):
        idle_power.tran_figures(tmp_path / "none.txt", 0.7)

    text = WAVES.read_text()
    variants = {
        "header": text.replace("replica", "rep", 1),
        "short": "\n".join(text.splitlines()[:-2]) + "\n",
        "garbled": text.replace("5.000000000000e-04", "5.0000x", 1),
        "empty": "",
    }
    for name, body in variants.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(body)
        with pytest.raises(idle_power.PowerError):
            idle_power.tran_figures(path, 0.7)


def test_silent_deck_holds_the_silent_slice():
    text = idle_power.deck(ENV, rep_en=False, far=False)
    assert "Vtx_idle tx_idle 0 0.7" in text and "Vdq dq 0 0" in text and "Vrep_en rep_en 0 0.0" in text
    assert "Xdrv dq tx_idle pad vdd_drv vss_drv sst_driver" in text
    assert "Vi_drv_up vdd vdd_drv 0" in text and "Vi_drv_down vss_drv 0 0" in text
    assert "Xhyb pad rep rxp rxn vdd_hyb 0 hybrid" in text and "Xpad pad vdd_pad 0 pad_esd" in text
    assert "Vfar far_in 0 0.35" in text and "\nop\n" in text and "print supply" in text
    assert "Vrep_en rep_en 0 0.7" in idle_power.deck(ENV, rep_en=True, far=False)


def test_far_active_deck_runs_prbs_over_the_window():
    text = idle_power.deck(ENV, rep_en=False, far=True)
    assert "Vfar far_in 0 pwl(" in text and "\ntran " in text
    assert "wrdata waves.txt supply driver_vdd driver_vss replica hybrid pad_clamp" in text
    stop = float(text.split("\ntran ", 1)[1].split()[1])
    assert stop > idle_power.window()[1]
