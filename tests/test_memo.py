# ==============================================================================
# test_memo.py   Block measurements kept by the content of what they read
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import memo  # noqa: E402


@pytest.fixture
def cache(tmp_path, monkeypatch):
    monkeypatch.setenv("AGRQUAD_CACHE", str(tmp_path / "cache"))
    return tmp_path / "cache"


def inputs(tmp_path, header="* tt\n", cells="* cells\n", folder="run"):
    where = tmp_path / folder
    where.mkdir(exist_ok=True)
    (where / "header.spice").write_text(header)
    (where / "cells.spice").write_text(cells)
    return [where / "header.spice", where / "cells.spice"]


class Counted:
    def __init__(self, value):
        self.value, self.calls = value, 0

    def __call__(self):
        self.calls += 1
        return self.value


def test_second_run_reads_back(tmp_path, cache):
    compute = Counted({"lsb": 25.1e-12, "band": 5})
    first = memo.kept("bench.blocks", inputs(tmp_path), compute)
    second = memo.kept("bench.blocks", inputs(tmp_path), compute)
    assert compute.calls == 1
    assert first[0] == second[0] == {"lsb": 25.1e-12, "band": 5}
    assert (first[2], second[2]) == (False, True)
    assert first[1] == second[1]


def test_same_files_in_another_folder_share_a_key(tmp_path, cache):
    assert memo.key("a", inputs(tmp_path, folder="one")) == \
        memo.key("a", inputs(tmp_path, folder="two"))


@pytest.mark.parametrize("changed", [dict(header="* ss\n"), dict(cells="* cells 2\n")])
def test_changed_input_measures_again(tmp_path, cache, changed):
    compute = Counted([1.0, 2.0])
    memo.kept("bench.blocks", inputs(tmp_path), compute)
    memo.kept("bench.blocks", inputs(tmp_path, folder="other", **changed), compute)
    assert compute.calls == 2


def test_label_and_sources_enter_the_key(tmp_path, cache):
    files = inputs(tmp_path)
    assert memo.key("a", files) != memo.key("b", files)
    project = tmp_path / "project"
    (project / "bench").mkdir(parents=True)
    (project / "bench" / "deck.py").write_text("STEPS = 50\n")
    before = memo.key("a", files, project)
    (project / "bench" / "deck.py").write_text("STEPS = 100\n")
    assert memo.key("a", files, project) != before
    # the RTL is not among the sources
    (project / "rtl").mkdir()
    (project / "rtl" / "sequencer.sv").write_text("module sequencer; endmodule\n")
    assert memo.key("a", files, project) == memo.key("a", files, project)
    assert not any("rtl" in str(path) for path in memo.source_files(project))


def test_garbled_entry_measures_again(tmp_path, cache):
    compute = Counted(3.5)
    _, name, _ = memo.kept("bench.blocks", inputs(tmp_path), compute)
    (cache / f"{name}.pickle").write_bytes(b"not a pickle")
    value, _, read = memo.kept("bench.blocks", inputs(tmp_path), compute)
    assert (value, read, compute.calls) == (3.5, False, 2)


def test_missing_input_fails(tmp_path, cache):
    with pytest.raises(memo.MemoError):
        memo.kept("bench.blocks", [tmp_path / "absent.spice"], Counted(1))


def test_nothing_measured_fails(tmp_path, cache):
    with pytest.raises(memo.MemoError):
        memo.kept("bench.blocks", inputs(tmp_path), Counted(None))
