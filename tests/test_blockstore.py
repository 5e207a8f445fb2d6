import json
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import blockstore  # noqa: E402
from pumpbench import BenchError  # noqa: E402


@pytest.fixture
def deck(tmp_path):
    """A deck that includes a cell file of the run and a model file of a made-up kit."""
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "models.spice").write_text(".model nmos_case nmos level=1\n")
    (tmp_path / "cells.spice").write_text("* cells of one bench\n.subckt unit a b\nR1 a b 1k\n.ends\n")
    path = tmp_path / "run.sp"
    path.write_text(f"Case deck\n.include {kit / 'models.spice'}\n.include cells.spice\nX1 in 0 unit\n.end\n")
    return path, kit


def test_digest_follows_included_cells_not_comments_or_title(deck):
    path, kit = deck
    first = blockstore.digest(path, kit)
    cells = path.parent / "cells.spice"
    cells.write_text(cells.read_text().replace("* cells of one bench", "* cells of another bench"))
    path.write_text(path.read_text().replace("Case deck", "Another title"))
    assert blockstore.digest(path, kit) == first
    cells.write_text(cells.read_text().replace("1k", "2k"))
    assert blockstore.digest(path, kit) != first


def test_kit_files_are_named_not_read(deck):
    path, kit = deck
    text = blockstore.expanded(path, kit)
    assert f".include {(kit / 'models.spice').resolve()}" in text
    assert "R1 a b 1k" in text and "nmos_case" not in text


def test_missing_include_fails(deck):
    path, kit = deck
    (path.parent / "cells.spice").unlink()
    with pytest.raises(BenchError):
        blockstore.digest(path, kit)


def test_made_once_then_read(deck, tmp_path):
    path, _ = deck
    env = {"folder": tmp_path, "corner": "tt"}
    calls = []

    def make(run):
        calls.append(run)
        return {"charge_c": 1.2345678901234e-12, "rows": [0.1, -0.3]}

    store = tmp_path / "store"
    first = blockstore.made_once(env, path, make, store)
    second = blockstore.made_once(env, path, make, store)
    assert calls == [path]
    assert first == second == {"charge_c": 1.2345678901234e-12, "rows": [0.1, -0.3]}
    assert "read from the block-run store" in (tmp_path / "bench.log").read_text()


def test_failed_make_leaves_nothing(deck, tmp_path):
    path, _ = deck
    env = {"folder": tmp_path, "corner": "tt"}
    store = tmp_path / "store"

    def fail(run):
        raise BenchError("the run failed")

    with pytest.raises(BenchError):
        blockstore.made_once(env, path, fail, store)
    assert blockstore.made_once(env, path, lambda run: 7.0, store) == 7.0


def test_garbled_entry_fails(deck, tmp_path):
    path, _ = deck
    env = {"folder": tmp_path, "corner": "tt"}
    store = tmp_path / "store"
    blockstore.made_once(env, path, lambda run: 1.0, store)
    (entry,) = store.glob("*.json")
    entry.write_text(json.dumps({"value": 1.0})[:-3])
    with pytest.raises(BenchError):
        blockstore.made_once(env, path, lambda run: 1.0, store)


def test_store_lives_in_the_runs_spec_folder(tmp_path):
    point = tmp_path / "out" / "spec" / "regulation" / "tt"
    point.mkdir(parents=True)
    assert blockstore.run_store({"folder": point}) == (tmp_path / "out" / "spec" / ".block_runs").resolve()
    # a fault copy's run has its own spec folder, so its own store
    fault = tmp_path / "out" / "faults" / "short" / "run" / "spec" / "model_regulation" / "tt"
    fault.mkdir(parents=True)
    assert blockstore.run_store({"folder": fault}) != blockstore.run_store({"folder": point})


def test_store_outside_a_run_fails(tmp_path):
    with pytest.raises(BenchError, match="not a point's folder"):
        blockstore.run_store({"folder": tmp_path / "somewhere" / "else"})
