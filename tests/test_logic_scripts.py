import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
PLACE = Path("ihp-sg13g2") / "quesar_ctrl" / "base"
sys.path.insert(0, str(ROOT / "logic"))
import run_tb  # noqa: E402
import spice_test  # noqa: E402

GOOD = {
    "antenna_nets": "0",
    "route_violations": "0",
    "setup_slack_ns": "1.410",
    "hold_slack_ns": "0.127",
    "derate_pct": "5",
}


# FLOW FIGURES
def flow_work(tmp_path, replaced=None):
    """The good report set in a scratch folder, with some files swapped for variants or removed."""
    work = tmp_path / "flow"
    shutil.copytree(CASES / "flow_good", work)
    for name, variant in (replaced or {}).items():
        target = work / ("results" if name.endswith(".sdc") else "logs") / PLACE / name
        if variant is None:
            target.unlink()
        else:
            shutil.copy(CASES / "flow_variants" / variant, target)
    return work


def run_figures(work):
    result = subprocess.run([sys.executable, str(ROOT / "logic/flow/figures.py"), str(work)],
                            capture_output=True, text=True)
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, printed, result.stderr


def test_good_reports_give_their_figures(tmp_path):
    status, printed, _ = run_figures(flow_work(tmp_path))
    assert status == 0
    assert printed == GOOD


def test_violations_and_negative_slack_are_printed_not_judged(tmp_path):
    work = flow_work(tmp_path, {"5_2_route.json": "5_2_route.violations.json",
                                "6_report.json": "6_report.negative.json"})
    status, printed, _ = run_figures(work)
    assert status == 0
    assert printed == dict(GOOD, antenna_nets="2", route_violations="12",
                           setup_slack_ns="-0.250", hold_slack_ns="-0.012")


@pytest.mark.parametrize("variant, derate", [("6_final.early_worse.sdc", "4"), ("6_final.late_worse.sdc", "3")])
def test_derate_is_the_smaller_of_early_and_late(tmp_path, variant, derate):
    status, printed, _ = run_figures(flow_work(tmp_path, {"6_final.sdc": variant}))
    assert status == 0
    assert printed["derate_pct"] == derate


@pytest.mark.parametrize("replaced, message", [
    ({"6_report.json": "6_report.missing_hold.json"}, "finish__timing__hold__ws"),
    ({"5_2_route.json": "5_2_route.garbled.json"}, "not JSON"),
    ({"6_final.sdc": "6_final.early_only.sdc"}, "no derate for -late"),
    ({"6_final.sdc": "6_final.cell_only.sdc"}, "-net_delay"),
    ({"6_final.sdc": "6_final.per_cell.sdc"}, "unparsed derate line"),
    ({"6_report.log": "6_report.slow_only.log"}, "fast corner"),
    ({"6_report.json": None}, "missing"),
    ({"6_final.sdc": None}, "missing"),
])
def test_unreadable_reports_fail(tmp_path, replaced, message):
    status, printed, error = run_figures(flow_work(tmp_path, replaced))
    assert status != 0
    assert printed == {}
    assert message in error


# TESTBENCH CLOSING LINE
def log_lines(name):
    return (CASES / "tb" / name).read_text().splitlines()


def test_clean_log_closes_with_zero():
    assert run_tb.closing_value(log_lines("clean.log"), "failures") == 0


def test_failures_are_read_as_printed():
    assert run_tb.closing_value(log_lines("failures_3.log"), "failures") == 3


@pytest.mark.parametrize("name", ["no_closing.log", "two_closing.log"])
def test_log_without_one_closing_line_fails(name):
    with pytest.raises(ValueError):
        run_tb.closing_value(log_lines(name), "failures")


def test_closing_line_of_another_figure_is_not_taken():
    with pytest.raises(ValueError):
        run_tb.closing_value(log_lines("clean.log"), "unknown_outputs")


def fake_bench(monkeypatch, tmp_path, log, status=0):
    def run(line, **_):
        if line[0] == "vvp":
            return SimpleNamespace(returncode=status, stdout=(CASES / "tb" / log).read_text(), stderr="")
        return SimpleNamespace(returncode=0, stdout="", stderr="")
    monkeypatch.setattr(run_tb.subprocess, "run", run)
    monkeypatch.setattr(run_tb, "OUT", tmp_path)


@pytest.mark.parametrize("log, options, status", [
    ("clean.log", [], 0),
    ("failures_3.log", [], 0),
    ("clean.log", ["--require-clean"], 0),
    ("failures_3.log", ["--require-clean"], 1),
    ("no_closing.log", [], 2),
    ("two_closing.log", ["--require-clean"], 2),
])
def test_exit_status(monkeypatch, tmp_path, capsys, log, options, status):
    fake_bench(monkeypatch, tmp_path, log)
    monkeypatch.setattr(sys, "argv", ["run_tb.py", "ramp"] + options)
    assert run_tb.main() == status
    if status != 2:
        assert capsys.readouterr().out.splitlines()[-1] == log_lines(log)[-1]


def test_stopped_simulation_fails_even_with_a_clean_log(monkeypatch, tmp_path):
    fake_bench(monkeypatch, tmp_path, "clean.log", status=1)
    monkeypatch.setattr(sys, "argv", ["run_tb.py", "bench"])
    assert run_tb.main() == 2


# NGSPICE DECKS
def test_logic_decks_are_current(tmp_path):
    spice_test.write_decks(tmp_path)
    for kind in spice_test.DESIGNS:
        name = f"{spice_test.bench_name(kind)}.sp"
        assert (tmp_path / name).read_text() == (ROOT / "benches" / "logic" / name).read_text(), \
            "run 'python3 logic/spice_test.py --write-decks' and commit benches/logic"


def test_run_log_figures():
    text = "vdd_v = 1.080000000e+00\nsupply_current = -2.4e-05 from= 1.1e-06 to= 2.1e-06\nlogic_power_uw = 2.592e+01\n"
    assert spice_test.read_figures(text, ["vdd_v", "logic_power_uw"]) == {"vdd_v": 1.08, "logic_power_uw": 25.92}
    with pytest.raises(ValueError):
        spice_test.read_figures(text, ["vdd_v", "supply_current"])
    with pytest.raises(ValueError):
        spice_test.read_figures(text + "vdd_v = 1.2\n", ["vdd_v"])


# SCENARIO TIMING
def test_frame_starts_on_the_third_rising_edge_after_the_release():
    import frames
    assert frames.Scenario().first_edge == 5
    assert frames.Scenario().start(0, 0) == pytest.approx(171.875e-9)
    early = frames.Scenario(release=frames.RELEASE - 2 * frames.PERIOD)
    assert early.first_edge == 3
    assert early.start(1, 0) == pytest.approx(1109.375e-9)
    assert "3.750000e-08 {vdd*0}" in frames.sources(early)["rst_n"]


@pytest.mark.parametrize("release", [0.0, 78.125e-9, 79.125e-9])
def test_release_on_a_clock_edge_is_refused(release):
    import frames
    with pytest.raises(ValueError):
        frames.Scenario(release=release)


def test_reset_ends_at_the_release_in_the_expected_levels():
    import frames
    early = frames.Scenario(release=frames.RELEASE - 2 * frames.PERIOD)
    first = next(moment for moment, levels in frames.expected(early) if levels["trk"])
    assert first == pytest.approx(early.start(0, 0) + 0.25 * frames.PERIOD)
