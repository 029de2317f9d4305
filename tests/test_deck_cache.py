import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import common  # noqa: E402
import deck_cache  # noqa: E402

LIBRARY = """* the cells of bench one
.subckt inner a b
R1 a b 1k
.ends
.subckt outer a b
Xi a b inner
C1 a 0 1p
.ends
.subckt other a b
R1 a b 2k
.ends
"""
BODY = "Vin in 0 1\nXo in 0 outer\n.tran 1p 1n\n"


def digest(library=LIBRARY, body=BODY, header=".temp 27\n", init="set num_threads=1\n"):
    return deck_cache.key(init, header, library, body)


def test_reached_follows_the_hierarchy_and_skips_cells_it_lacks():
    blocks = {"outer": ["Xi a b inner", "Xs a b sg13g2_buf_2"], "inner": ["R1 a b 1k"],
              "other": ["R1 a b 2k"]}
    assert deck_cache.reached(blocks, ["Xo in 0 outer"]) == ["inner", "outer"]
    assert deck_cache.reached(blocks, ["Vin in 0 1"]) == []


def test_a_change_the_deck_never_reaches_keeps_the_key():
    assert digest(LIBRARY.replace("2k", "3k")) == digest()
    assert digest(LIBRARY.replace("bench one", "bench two")) == digest()
    assert digest(LIBRARY + "\n.subckt pll a\nXo a 0 outer\n.ends\n") == digest()


@pytest.mark.parametrize("change", [
    dict(library=LIBRARY.replace("1k", "1.1k")),          # a subcircuit two levels down
    dict(library=LIBRARY.replace("C1 a 0 1p", "C1 a 0 2p")),
    dict(library=LIBRARY + ".param scale=2\n"),           # a line outside every subcircuit
    dict(body=BODY.replace("1n", "2n")),
    dict(header=".temp 125\n"),
    dict(init="set num_threads=2\n")])
def test_a_change_the_run_sees_gives_another_key(change):
    assert digest(**change) != digest()


def test_a_broken_library_fails():
    with pytest.raises(deck_cache.CacheError):
        digest(LIBRARY.replace(".ends\n.subckt other", ".subckt other", 1))


class Counting(common.Setting):
    """A Setting whose simulator writes a known waveform and counts its runs."""

    def __init__(self, folder, fail=False):
        self.header, self.cells, self.parents = ".temp 27\n", LIBRARY, []
        self.folder, self.fail, self.calls = folder, fail, 0

    def simulate(self, name, deck):
        self.calls += 1
        folder = self.folder / name
        self.write_inputs(folder, deck)
        if self.fail:
            raise common.BenchError("ngspice failed")
        (folder / "waves.txt").write_text("0 1\n1e-09 2\n")
        (folder / "deck.log").write_text("log\n")
        return folder, "log\n"


def test_the_same_run_simulates_once_and_reads_back_alike(tmp_path, monkeypatch):
    monkeypatch.setenv("VQC_DECK_CACHE", str(tmp_path / "cache"))
    one = Counting(tmp_path / "one")
    first = one.run("first", BODY, ["v(in)"], 1e-9)
    second = one.run("second", BODY, ["v(in)"], 1e-9)
    assert one.calls == 1
    assert list(first["v(in)"]) == list(second["v(in)"]) == [1.0, 2.0]
    assert (tmp_path / "one" / "second" / "deck_cache.txt").exists()
    assert (tmp_path / "one" / "second" / "deck.sp").exists()
    # another probe list or another body is another run
    one.run("third", BODY.replace("1n", "2n"), ["v(in)"], 1e-9)
    assert one.calls == 2


def test_a_failed_run_is_not_kept(tmp_path, monkeypatch):
    monkeypatch.setenv("VQC_DECK_CACHE", str(tmp_path / "cache"))
    broken = Counting(tmp_path / "one", fail=True)
    with pytest.raises(common.BenchError):
        broken.run("first", BODY, ["v(in)"], 1e-9)
    with pytest.raises(common.BenchError):
        broken.run("first", BODY, ["v(in)"], 1e-9)
    assert broken.calls == 2


def test_a_kept_run_survives_its_folders_next_run(tmp_path, monkeypatch):
    monkeypatch.setenv("VQC_DECK_CACHE", str(tmp_path / "cache"))
    one = Counting(tmp_path / "one")
    one.run("first", BODY, ["v(in)"], 1e-9)
    one.run("first", BODY, ["v(in)"], 1e-9)
    # the folder's waveforms are a link to the kept run; a new run there must not write into it
    (tmp_path / "one" / "first" / "waves.txt").unlink()
    (tmp_path / "one" / "first" / "waves.txt").write_text("garbled\n")
    again = Counting(tmp_path / "two")
    waves = again.run("first", BODY, ["v(in)"], 1e-9)
    assert again.calls == 0 and list(waves["v(in)"]) == [1.0, 2.0]
