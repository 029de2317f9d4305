import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import datasheet_table  # noqa: E402
from datasheet_table import TableError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet_values.csv"


@pytest.fixture
def spec(tmp_path):
    shutil.copy(CASE, tmp_path / "values.csv")
    return tmp_path


@pytest.mark.parametrize("numbers", [[2.0, 7.0, 3.0], [7.0, 3.0, 2.0]])
def test_worst_of_a_max_row_is_the_largest(numbers):
    assert datasheet_table.worst({"max": 12}, numbers) == 7.0


@pytest.mark.parametrize("numbers", [[58.7, 61.4], [61.4, 58.7]])
def test_worst_of_a_min_row_is_the_smallest(numbers):
    assert datasheet_table.worst({"min": 50}, numbers) == 58.7


@pytest.mark.parametrize("numbers", [[49.1, 51.3], [51.3, 49.1]])
def test_worst_of_a_window_is_furthest_from_its_middle(numbers):
    assert datasheet_table.worst({"min": 48, "max": 52}, numbers) == 51.3


def test_corners_and_three_references(spec):
    values = datasheet_table.read_values(spec)
    cells = datasheet_table.cells_of({"name": "lock_corners", "max": 25}, values["lock_corners"])
    assert cells == {"typ": "2.95", "slow": "1.84", "fast": "10.45"}
    cells = datasheet_table.cells_of({"name": "bandwidth", "min": 1, "max": 3}, values["bandwidth"])
    assert cells == {"typ": "1.874 / 1.979 / 2.067"}


@pytest.mark.parametrize("order", [1, -1])
def test_more_than_three_figures_give_their_range(order):
    numbers = [1.607, 1.746, 1.793, 1.751, 1.847, 1.936, 1.858][::order]
    cells = datasheet_table.cells_of({"name": "bandwidth", "min": 1, "max": 3},
                                     [("fast", n) for n in numbers])
    assert cells == {"fast": "1.607 to 1.936"}


def test_samples_give_their_worst(spec):
    values = datasheet_table.read_values(spec)
    cells = datasheet_table.cells_of({"name": "reference_spur_mismatch", "max": -40},
                                     values["reference_spur_mismatch"])
    assert cells == {"typ": "worst -97.16 of 3 samples"}


def test_statistic_keeps_both_ends(spec):
    values = datasheet_table.read_values(spec)
    cells = datasheet_table.cells_of({"name": "duty_mismatch", "min": 48, "max": 52},
                                     values["duty_mismatch"])
    assert cells == {"typ": "49.33 / 50.64 (3sigma of 20 samples)"}


def test_temperatures_stay_in_their_corner():
    found = [("typ temp=-40", 0.7166), ("typ temp=125", 0.5761), ("slow temp=125", 0.4909),
             ("slow temp=-40", 0.687)]
    cells = datasheet_table.cells_of({"name": "drift_vctrl_max", "max": 0.8}, found)
    assert cells == {"typ": "0.7166 (run at -40 C) / 0.5761 (run at 125 C)",
                     "slow": "0.4909 (run at 125 C) / 0.687 (run at -40 C)"}


def test_temperature_of_an_unknown_corner_fails():
    with pytest.raises(TableError):
        datasheet_table.cells_of({"name": "x", "max": 1}, [("nokit temp=27", 1.0)])


def test_unknown_corner_fails():
    with pytest.raises(TableError):
        datasheet_table.cells_of({"name": "x", "max": 1}, [("nocorner", 1.0)])


def test_garbled_value_fails(spec):
    text = (spec / "values.csv").read_text().replace("10.45", "ten")
    (spec / "values.csv").write_text(text)
    with pytest.raises(TableError):
        datasheet_table.read_values(spec)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError):
        datasheet_table.read_values(tmp_path)


def test_wrong_header_fails(spec):
    (spec / "values.csv").write_text("name,value\nlock,1\n")
    with pytest.raises(TableError):
        datasheet_table.read_values(spec)


# jitter budget

JITTER = ROOT / "tests" / "cases" / "datasheet_jitter.log"


@pytest.fixture
def jitter_spec(tmp_path):
    folder = tmp_path / "jitter" / "typ"
    folder.mkdir(parents=True)
    shutil.copy(JITTER, folder / "command.log")
    return tmp_path


def test_budget_adds_groups_in_power(jitter_spec):
    text = datasheet_table.budget(jitter_spec, "a run")
    # reference 0.0350 and dividers 0.1354 add to 0.1398 in power, not 0.1704 in amplitude
    assert "| Reference path and dividers | 0.1 | 0.14 | 1.2% |" in text
    assert "| Oscillator: tank, coil, tail source and its reference | 0.2 | 1.00 | 61.8% |" in text
    assert "| Total | 0.35 | 1.28 | |" in text


def test_budget_without_a_source_fails(jitter_spec):
    log = jitter_spec / "jitter" / "typ" / "command.log"
    log.write_text(log.read_text().replace("rj_pump_ps", "rj_pumps_ps"))
    with pytest.raises(TableError):
        datasheet_table.budget(jitter_spec, "a run")


def test_budget_with_a_garbled_figure_fails(jitter_spec):
    log = jitter_spec / "jitter" / "typ" / "command.log"
    log.write_text(log.read_text().replace("rj_gate_ps = 0.0734", "rj_gate_ps = 0.07.34"))
    with pytest.raises(TableError):
        datasheet_table.budget(jitter_spec, "a run")


def test_budget_without_a_run_fails(tmp_path):
    with pytest.raises(TableError):
        datasheet_table.budget(tmp_path, "a run")


# rows on the list of open items

FRAC_COUNT = {"name": "frac_count", "figure": "frac.count_error", "max": 0, "unit": "cycles",
              "about": "Fractional count"}
PENDING = """# open items
ci_time        the CI run took too long
voltquietclock:spec:frac_count    fractional mode not built yet: no frac bench
"""


@pytest.fixture
def pending(tmp_path):
    path = tmp_path / "pending"
    path.write_text(PENDING)
    return path


def test_pending_row_without_a_source_is_open(pending):
    line = datasheet_table.row_line(FRAC_COUNT, {}, datasheet_table.read_pending(pending))
    assert line == ("| Fractional count (frac_count) | at most 0 | cycles | "
                    "open: fractional mode not built yet |  |  |  |  | frac |  |")


def test_pending_row_without_values_is_open(pending):
    row = dict(FRAC_COUNT, figure="jitter.frac_rj_ps")
    line = datasheet_table.row_line(row, {"random_jitter": [("typ", 1.3)]},
                                    datasheet_table.read_pending(pending))
    assert "| open: fractional mode not built yet |" in line
    assert line.endswith(f"| jitter | {datasheet_table.SOURCES['jitter']} |")


def test_pending_row_with_a_pattern_is_open(pending):
    pending.write_text("voltquietclock:spec:frac_*  fractional mode not built yet\n")
    line = datasheet_table.row_line(FRAC_COUNT, {}, datasheet_table.read_pending(pending))
    assert "| open: fractional mode not built yet |" in line


def test_row_without_a_source_that_is_not_pending_fails(pending):
    pending.write_text(PENDING.replace("frac_count", "frac_spur"))
    with pytest.raises(TableError, match="no source named for bench frac"):
        datasheet_table.row_line(FRAC_COUNT, {}, datasheet_table.read_pending(pending))


def test_row_without_values_that_is_not_pending_fails(pending):
    row = dict(FRAC_COUNT, name="random_jitter", figure="jitter.rj_ps")
    with pytest.raises(TableError, match="not pending"):
        datasheet_table.row_line(row, {}, datasheet_table.read_pending(pending))


def test_pending_line_without_a_reason_fails(pending):
    pending.write_text(PENDING + "voltquietclock:spec:frac_spur\n")
    with pytest.raises(TableError):
        datasheet_table.read_pending(pending)


def test_pending_key_listed_twice_fails(pending):
    pending.write_text(PENDING + "voltquietclock:spec:frac_count  fractional mode not built\n")
    with pytest.raises(TableError):
        datasheet_table.read_pending(pending)


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(TableError):
        datasheet_table.read_pending(tmp_path / "pending")


def stretch_row():
    rows = datasheet_table.rows_of(ROOT / "signoff" / "voltquietclock.toml")
    return next(r for r in rows if r["name"] == "frac_random_jitter_stretch")


def test_stretch_row_is_open_where_the_row_of_its_figure_is_pending(pending):
    pending.write_text("voltquietclock:spec:frac_random_jitter  fractional mode not built yet\n")
    line = datasheet_table.row_line(stretch_row(), {}, datasheet_table.read_pending(pending))
    assert "| open: fractional mode not built yet |" in line


def test_stretch_row_without_values_fails_where_nothing_of_its_figure_is_pending(pending):
    with pytest.raises(TableError, match="not pending"):
        datasheet_table.row_line(stretch_row(), {}, datasheet_table.read_pending(pending))


def test_rows_at_a_raised_supply_go_to_their_corners():
    cells = datasheet_table.cells_of({"name": "device_stress", "max": 0},
                                     [("typ vdd=1.26", 0.0), ("slow vdd=1.26", 2.0)])
    assert cells == {"typ": "0 (at 1.26 V)", "slow": "2 (at 1.26 V)"}


COLD_START_ROWS = ("lock_time", "hold_error", "fit_case_failures", "release_vctrl_max",
                   "release_vctrl_min", "landing_offset", "override_release_vctrl_max",
                   "override_release_vctrl_min")


@pytest.mark.parametrize("name", COLD_START_ROWS)
def test_cold_start_rows_come_from_the_coldstart_bench(name):
    row = next(r for r in datasheet_table.rows_of(ROOT / "signoff" / "voltquietclock.toml")
               if r["name"] == name)
    line = datasheet_table.row_line(row, {name: [("typ", 0.25)]}, {})
    assert line.endswith(f"| coldstart | {datasheet_table.SOURCES['coldstart']} |")


def test_linear_rows_stay_on_the_model_bench():
    rows = {r["name"]: r for r in datasheet_table.rows_of(ROOT / "signoff" / "voltquietclock.toml")}
    for name in ("bandwidth", "phase_margin"):
        line = datasheet_table.row_line(rows[name], {name: [("typ", 1.8)] * 9}, {})
        assert line.endswith(f"| model | {datasheet_table.SOURCES['model']} |")


def test_model_agreement_names_the_settling_run_and_lock_the_whole_deck():
    rows = {r["name"]: r for r in datasheet_table.rows_of(ROOT / "signoff" / "voltquietclock.toml")}
    agreement = datasheet_table.row_line(rows["model_agreement"], {"model_agreement": [("typ", 1.8)]}, {})
    assert agreement.endswith(f"| loop | {datasheet_table.FIGURE_SOURCES['loop.model_error_pct']} |")
    assert "behavioural" in agreement
    lock = datasheet_table.row_line(rows["lock_corners"], {"lock_corners": [("typ", 2.2)]}, {})
    assert lock.endswith(f"| loop | {datasheet_table.SOURCES['loop']} |")
