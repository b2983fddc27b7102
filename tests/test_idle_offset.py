"""Idle levels of the slice: figures from the log and the Thevenin sources."""
import pytest

import idle_offset

ENV = dict(header="* test corner\n", netlist=".include cells.spice\n", vdd=0.7)


def test_thevenin_known_answer():
    # 10 uA out of a 0.35 V node behind 328 ohm drops it by 3.28 mV
    level, ohms = idle_offset.thevenin(0.35, 0.34672, current=10e-6)
    assert level == pytest.approx(0.35)
    assert ohms == pytest.approx(328.0, rel=1e-6)
    assert idle_offset.thevenin(0.35, 0.349708, current=10e-6)[1] == pytest.approx(29.2, rel=1e-3)


@pytest.mark.parametrize("probed", [0.35, 0.351, 0.35 - 2.0])
def test_thevenin_rejects_a_node_that_does_not_drop_sensibly(probed):
    with pytest.raises(idle_offset.IdleError):
        idle_offset.thevenin(0.35, probed, current=10e-6)


def test_figures_are_read_by_name():
    log = "noise line\npad_free = 3.524870e-01\nrep_free = 0.3247\n"
    assert idle_offset.figure(log, "pad_free") == pytest.approx(0.352487)
    assert idle_offset.figure(log, "rep_free") == pytest.approx(0.3247)


@pytest.mark.parametrize("log", ["", "pad_free = \n", "pad_free = nan\n", "pad_free = 1e3\n",
                                 "pad_free = 0.35\npad_free = 0.36\n", "pad_free = 0.3x5\n"])
def test_missing_or_garbled_figures_fail(log):
    with pytest.raises(idle_offset.IdleError):
        idle_offset.figure(log, "pad_free")


def test_deck_holds_the_silent_slice():
    text = idle_offset.deck(ENV, hybrid=True)
    assert "Vtx_idle tx_idle 0 0.7" in text and "Vrep_en rep_en 0 0.0" in text
    assert "Xhyb pad rep rxp rxn vdd 0 hybrid" in text and "Xpad pad vdd 0 pad_esd" in text
    assert "Vfar far_in 0 0.35" in text
    assert 'echo "rxn_free = $&op1.rxn_free"' in text


def test_source_deck_leaves_out_the_hybrid_and_probes_each_node():
    text = idle_offset.deck(ENV, hybrid=False)
    instances = [line.split()[0] for line in text.splitlines() if line[:1] == "X"]
    assert "Xhyb" not in instances and "Xpad" not in instances and "Xdrv" in instances
    assert "alter Ipad dc = 1e-05" in text and "alter Irep dc = 1e-05" in text
    assert 'echo "pad_probed = $&op2.pad_probed"' in text
    assert 'echo "rep_probed = $&op3.rep_probed"' in text
