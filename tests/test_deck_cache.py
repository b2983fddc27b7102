import pathlib
import threading
import time

import pytest

import characterise as ch
import deck_cache as dc

CELLS = """** sch_path: /somewhere/xschem/cells.sch
.subckt inv a y vdd vss
Mn y a vss vss nmos_rvt l=7e-9 nfin=2
Mp y a vdd vdd pmos_rvt l=7e-9 nfin=2
.ends
.subckt buf a y vdd vss
Xi1 a m vdd vss inv
Xi2 m y vdd vss inv
.ends
.subckt load a vss
C1 a vss {cap_scale*15f}
.ends
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.setattr(dc, "ngspice_version", lambda: "ngspice-45")
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "models.pm").write_text(".model nmos_rvt nmos level=72\n.model pmos_rvt pmos level=72\n")
    (tmp_path / "runs").mkdir()
    return tmp_path


def header(project, temp=25):
    return f"* tt_25c\n.include {project / 'models.pm'}\n.temp {temp}\n.param cap_scale=1\n"


def deck(project, body, alters=(), temp=25):
    lines = ["test deck", header(project, temp), f".include {project / 'cells.spice'}", "Vdd vdd 0 0.7"]
    lines += list(body) + [".control"] + list(alters) + ["tran 1p 1n", "wrdata out.dat v(y)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


BUFFER = ["Xb in y vdd 0 buf"]
LOADED = ["Xl y 0 load"]


def key(project, text, run="a"):
    return dc.deck_key(text, project / "runs" / run / "deck")


# key

def test_key_follows_the_deck_text_header_and_alters(project):
    base = key(project, deck(project, BUFFER))
    assert key(project, deck(project, BUFFER)) == base
    assert key(project, deck(project, BUFFER + ["Cy y 0 2f"])) != base
    assert key(project, deck(project, BUFFER, temp=105)) != base
    assert key(project, deck(project, BUFFER, ["alter @m.xb.xi1.mn[nfin] = 3"])) != base
    assert key(project, deck(project, BUFFER, ["alter @m.xb.xi1.mn[nfin] = 4"])) != \
        key(project, deck(project, BUFFER, ["alter @m.xb.xi1.mn[nfin] = 3"]))


def test_key_follows_included_files_and_ngspice(project, monkeypatch):
    base = key(project, deck(project, BUFFER))
    models = project / "models.pm"
    models.write_text(models.read_text().replace("level=72", "level=72 tox=1n"))
    assert key(project, deck(project, BUFFER)) != base
    changed = key(project, deck(project, BUFFER))
    monkeypatch.setattr(dc, "ngspice_version", lambda: "ngspice-46")
    assert key(project, deck(project, BUFFER)) != changed


def test_key_ignores_the_run_folder_and_comments(project):
    text = deck(project, BUFFER)
    assert key(project, text, "a") == key(project, text, "b")
    own = deck(project, BUFFER, ["wrdata {} v(y)"])
    first = own.replace("{}", str(project / "runs" / "a" / "deck" / "y.dat"))
    second = own.replace("{}", str(project / "runs" / "b" / "deck" / "y.dat"))
    assert key(project, first, "a") == key(project, second, "b")
    cells = project / "cells.spice"
    before = key(project, text)
    cells.write_text(cells.read_text().replace("/somewhere/", "/elsewhere/"))
    assert key(project, text) == before


def test_a_changed_cell_changes_only_the_decks_that_use_it(project):
    cells = project / "cells.spice"
    buffered, loaded = deck(project, BUFFER), deck(project, LOADED)
    keys = (key(project, buffered), key(project, loaded))
    cells.write_text(CELLS.replace("cap_scale*15f", "cap_scale*150f"))
    assert key(project, buffered) == keys[0]
    assert key(project, loaded) != keys[1]
    # inv sits under buf, so a change to it reaches the buffered deck through buf
    cells.write_text(CELLS.replace("nfin=2\nMp", "nfin=3\nMp"))
    assert key(project, buffered) != keys[0]
    assert key(project, loaded) == keys[1]


def test_an_unread_netlist_hashes_every_cell(project):
    cells = project / "cells.spice"
    # an X line whose cell name can't be read safely
    odd = deck(project, LOADED + ["Xodd y 0 load p={a + b}"])
    base = key(project, odd)
    cells.write_text(CELLS.replace("nfin=2\nMp", "nfin=3\nMp"))
    assert key(project, odd) != base
    # a subcircuit that no file defines
    missing = deck(project, LOADED + ["Xm y 0 absent"])
    base = key(project, missing)
    cells.write_text(CELLS)
    assert key(project, missing) != base


def test_a_missing_include_has_no_key(project):
    with pytest.raises(dc.KeyUnknown):
        key(project, deck(project, BUFFER).replace("cells.spice", "absent.spice"))


# store

def fake_runner(folder, calls, log="done\n", delay=0.0, fail=False):
    def runner():
        calls.append(folder)
        time.sleep(delay)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text(log)
        (folder / "out.dat").write_text("time v(y)\n0 0.1\n1e-9 0.6\n")
        if fail:
            raise ch.CharacteriseError("run.log reports 'Error'")
        return log, ["deck: run again with half the largest step"]
    return runner


def test_a_hit_gives_the_same_files_without_running(project):
    store, text, calls = project / "store", deck(project, BUFFER), []
    first, second = project / "runs" / "a" / "deck", project / "runs" / "b" / "deck"
    made = dc.run(text, first, fake_runner(first, calls), store)
    found = dc.run(text, second, fake_runner(second, calls), store)
    assert len(calls) == 1 and not made["cached"] and found["cached"]
    assert found["key"] == made["key"] and found["log"] == "done\n"
    assert found["notes"] == ["deck: run again with half the largest step"]
    for name in ("run.log", "out.dat"):
        assert (second / name).read_bytes() == (first / name).read_bytes()
    assert (second / "run.sp").read_text() == text


def test_concurrent_callers_run_the_deck_once(project):
    store, text, calls = project / "store", deck(project, BUFFER), []
    results = {}

    def one(run):
        folder = project / "runs" / run / "deck"
        results[run] = dc.run(text, folder, fake_runner(folder, calls, delay=0.3), store)

    threads = [threading.Thread(target=one, args=(run,)) for run in "abcd"]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(calls) == 1
    assert sorted(result["cached"] for result in results.values()) == [False, True, True, True]
    assert {result["log"] for result in results.values()} == {"done\n"}


def test_a_garbled_or_half_written_entry_runs_again(project):
    store, text, calls = project / "store", deck(project, BUFFER), []
    folder = project / "runs" / "a" / "deck"
    made = dc.run(text, folder, fake_runner(folder, calls), store)
    entry = store / made["key"]
    (entry / "out.dat").write_text("time v(y)\n0 0.1\n")
    again = dc.run(text, folder, fake_runner(folder, calls), store)
    assert len(calls) == 2 and not again["cached"]
    assert any("garbled" in note for note in again["notes"])
    assert dc.run(text, folder, fake_runner(folder, calls), store)["cached"]
    (entry / dc.MANIFEST).unlink()
    assert not dc.run(text, folder, fake_runner(folder, calls), store)["cached"]
    (entry / dc.MANIFEST).write_text('{"format": 1, "files": ')
    assert not dc.run(text, folder, fake_runner(folder, calls), store)["cached"]
    assert len(calls) == 4


def test_a_failed_run_is_not_stored(project):
    store, text, calls = project / "store", deck(project, BUFFER), []
    folder = project / "runs" / "a" / "deck"
    with pytest.raises(ch.CharacteriseError):
        dc.run(text, folder, fake_runner(folder, calls, fail=True), store)
    assert not any(path.is_dir() for path in store.iterdir())
    assert not dc.run(text, folder, fake_runner(folder, calls), store)["cached"]
    assert len(calls) == 2


def test_files_of_an_earlier_run_are_not_stored(project):
    store, text, calls = project / "store", deck(project, BUFFER), []
    folder = project / "runs" / "a" / "deck"
    folder.mkdir(parents=True)
    (folder / "stale.dat").write_text("from another deck\n")
    made = dc.run(text, folder, fake_runner(folder, calls), store)
    assert sorted(path.name for path in (store / made["key"]).iterdir()) == ["manifest.json", "out.dat", "run.log"]


def test_the_cache_can_be_switched_off(project, monkeypatch):
    text, calls = deck(project, BUFFER), []
    folder = project / "runs" / "a" / "deck"
    monkeypatch.setenv(dc.SWITCH, "off")
    for _ in range(2):
        assert dc.run(text, folder, fake_runner(folder, calls))["key"] is None
    assert len(calls) == 2


def test_run_deck_takes_a_hit_as_zero_seconds(project, monkeypatch):
    monkeypatch.setenv(dc.SWITCH, str(project / "store"))
    calls = []

    def fake_run(text, folder, timeout):
        calls.append(text)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text("done\n")
        return "done\n"

    monkeypatch.setattr(ch.corner, "run", fake_run)
    text = deck(project, BUFFER)
    notes = []
    first = ch.run_deck(text, project / "runs" / "a" / "far", notes)
    second = ch.run_deck(text, project / "runs" / "b" / "far", notes)
    assert len(calls) == 1 and first[0] == second[0] == "done\n" and second[1] == 0.0
    assert notes[-1].startswith("far: from the deck cache ")


def block_decks(env):
    front = ch.mismatch_alters(env, "lane", ch.FRONT_PATHS)
    centres = {slicer: {code: 0.0 for code in ch.TRIM_CODES} for slicer in (0, 1)}
    return {"trip": ch.trip_deck(env, centres, ch.COARSE_SPAN, "lane", ch.COARSE_MAX_STEP)[0],
            "dsk": ch.dsk_deck(env, list(ch.DSK_MEASURED))[0],
            "far": ch.far_deck(env, front)[0],
            "own": ch.own_deck(env, True, 16, 1, front),
            "noise": ch.noise_deck(env, front)}


def test_the_replica_fault_changes_the_keys_of_the_decks_that_hold_the_replica(tmp_path, monkeypatch):
    monkeypatch.setattr(dc, "ngspice_version", lambda: "ngspice-45")
    env = ch.environment("tt_25c")
    cells = tmp_path / "xschem"
    cells.mkdir()
    for path in ch.netlist_paths(env):
        (cells / pathlib.Path(path).name).write_text(pathlib.Path(path).read_text())
    env["netlist"] = "".join(f".include {path}\n" for path in sorted(cells.iterdir()))
    folder = tmp_path / "runs" / "deck"
    before = {name: dc.deck_key(text, folder) for name, text in block_decks(env).items()}
    load = cells / "rep_load.spice"
    assert "{cap_scale*15f }" in load.read_text()
    load.write_text(load.read_text().replace("{cap_scale*15f }", "{cap_scale*150f }"))
    after = {name: dc.deck_key(text, folder) for name, text in block_decks(env).items()}
    assert {name for name in before if before[name] != after[name]} == {"far", "own", "noise"}
