import json
import pathlib
import sys
import types

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import lock_states  # noqa: E402
from common import BenchError  # noqa: E402
from loop_bench import HeldBand, state_key, state_row, stored_state, Held  # noqa: E402

HEADER = "* typ\n.lib {root}/models/cornerMOSlv.lib mos_tt\n.temp 27\n"
NODES = ["xpll.lp", "xpll.ln"]


def setting(header):
    return types.SimpleNamespace(header=header)


def row(band=7, control=0.6042, tank=None):
    held = Held(hold=0.6012, control=control, frequency=2.40001e9, drift=0.0,
                tank=tank or {"xpll.lp": 0.75, "xpll.ln": 0.35}, vctrl_ripple=-0.012)
    return state_row(band, held)


def table(tmp_path, states):
    path = tmp_path / "lock_states.json"
    path.write_text(json.dumps({"generated_by": "test", "states": states}))
    return path


def test_the_key_names_the_corner_and_leaves_out_the_kit_path(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/one/pdk")
    first = state_key(setting(HEADER.format(root="/one/pdk")), 1 / 120e9, 0.1)
    monkeypatch.setenv("PDK_ROOT", "/other/pdk")
    second = state_key(setting(HEADER.format(root="/other/pdk")), 1 / 120e9, 0.1)
    assert first == second
    assert first.startswith("typ ") and first.endswith("step 8.3333e-12 supply 0.1")


def test_the_key_tells_apart_seeds_steps_and_supplies(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/one/pdk")
    nominal = HEADER.format(root="/one/pdk")
    keys = {state_key(setting(nominal), 1 / 120e9, 0.1),
            state_key(setting(nominal + ".option seed=3\n"), 1 / 120e9, 0.1),
            state_key(setting(nominal), 1 / 240e9, 0.1),
            state_key(setting(nominal), 1 / 120e9, 1.0)}
    assert len(keys) == 4


def test_a_band_held_from_elsewhere_has_a_key_of_its_own(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/one/pdk")
    nominal = setting(HEADER.format(root="/one/pdk"))
    own = state_key(nominal, 1 / 120e9, 0.1)
    held = state_key(nominal, 1 / 120e9, 0.1, HeldBand(5, 102.5e6, 0.334, 24.4e6))
    other = state_key(nominal, 1 / 120e9, 0.1, HeldBand(6, 102.5e6, 0.334, 24.4e6))
    assert held == own + " held 102.5 MHz band 5"
    assert len({own, held, other}) == 3


def test_a_header_without_its_label_fails():
    with pytest.raises(BenchError):
        state_key(setting(".temp 27\n"), 1 / 120e9, 0.1)


def test_a_stored_state_comes_back_with_its_band_and_tank(tmp_path):
    path = table(tmp_path, {"typ k": row(band=4, control=0.5811)})
    band, held = stored_state("typ k", NODES, path)
    assert band == 4
    assert held.control == pytest.approx(0.5811) and held.hold == pytest.approx(0.6012)
    assert held.tank == {"xpll.lp": 0.75, "xpll.ln": 0.35}
    assert held.vctrl_ripple == pytest.approx(-0.012)


def test_no_row_other_nodes_or_no_table_start_from_rest(tmp_path):
    path = table(tmp_path, {"typ k": row()})
    assert stored_state("slow k", NODES, path) is None
    assert stored_state("typ k", NODES + ["xpll.vddq"], path) is None
    assert stored_state("typ k", NODES, tmp_path / "none.json") is None


@pytest.mark.parametrize("text", ["not json", json.dumps({"rows": {}}),
                                  json.dumps({"states": {"typ k": {"band": 7}}}),
                                  json.dumps({"states": {"typ k": dict(row(), hold="high")}})])
def test_a_garbled_table_fails(tmp_path, text):
    path = tmp_path / "lock_states.json"
    path.write_text(text)
    with pytest.raises(BenchError):
        stored_state("typ k", NODES, path)


def write_state(folder, key, state):
    folder.mkdir(parents=True)
    (folder / "preset_state.json").write_text(json.dumps({"key": key} | state))


def test_gathered_states_replace_their_rows_and_keep_the_others(tmp_path):
    write_state(tmp_path / "loop_typ" / "run", "typ k", row(control=0.6100))
    write_state(tmp_path / "ripple_typ", "typ r", row(band=6))
    rows = lock_states.gather([tmp_path / "loop_typ", tmp_path / "ripple_typ"])
    assert rows["typ k"]["control"] == pytest.approx(0.61) and rows["typ r"]["band"] == 6
    old = table(tmp_path, {"typ k": row(control=0.5), "slow k": row(band=4)})
    states = lock_states.merged(old, rows)["states"]
    assert states["typ k"]["control"] == pytest.approx(0.61)
    assert states["slow k"]["band"] == 4 and set(states) == {"typ k", "typ r", "slow k"}


def test_the_held_band_s_state_is_gathered_beside_the_loop_s(tmp_path):
    write_state(tmp_path / "loop_fast", "fast k", row(band=10))
    held = {"key": "fast k held 102.5 MHz band 5"} | row(band=5, control=0.334)
    (tmp_path / "loop_fast" / "held_preset_state.json").write_text(json.dumps(held))
    rows = lock_states.gather([tmp_path / "loop_fast"])
    assert rows["fast k"]["band"] == 10
    assert rows["fast k held 102.5 MHz band 5"]["control"] == pytest.approx(0.334)


def test_two_different_states_of_one_key_fail(tmp_path):
    write_state(tmp_path / "a", "typ k", row(control=0.60))
    write_state(tmp_path / "b", "typ k", row(control=0.61))
    with pytest.raises(lock_states.StateError):
        lock_states.gather([tmp_path / "a", tmp_path / "b"])


@pytest.mark.parametrize("change", [{"band": 16}, {"control": float("nan")}, {"tank": [0.75]},
                                    {"key": ""}])
def test_a_garbled_state_fails(tmp_path, change):
    state = row() | change
    key = state.pop("key", "typ k")
    write_state(tmp_path / "a", key, state)
    with pytest.raises(lock_states.StateError):
        lock_states.gather([tmp_path / "a"])


def test_a_folder_without_states_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    with pytest.raises(lock_states.StateError):
        lock_states.gather([tmp_path / "empty"])
