import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "counter"))
import counter  # noqa: E402
import flow  # noqa: E402
import standin  # noqa: E402
from spice import BenchError  # noqa: E402


@pytest.fixture(scope="module")
def stream():
    bits = standin.run_model(None, standin.design_parameters(), 300e-9, 15, counter.CLOCKS, settle=64, noise=True, seed=1)
    return counter.check_stream(bits, counter.CLOCKS)


def variant(tmp_path, old, new):
    text = counter.RTL.read_text()
    assert text.count(old) == 1
    path = tmp_path / "zanscr_counter.sv"
    path.write_text(text.replace(old, new))
    return path


def tb_log(bits, windows, counts=None, verdicts=None, idle="pass"):
    counts = counts or {}
    verdicts = verdicts or {}
    lines = [f"idle {idle}"]
    failures = int(idle == "fail")
    for index, window in enumerate(windows):
        verdict = verdicts.get(index, "pass")
        if window.completes:
            expected = counter.expected_count(bits, window)
            count = counts.get(index, expected)
            verdict = "fail" if count != expected else verdict
            lines.append(f"window {index} start {window.start} length {window.length} "
                         f"count {count} expected {expected} {verdict}")
        else:
            lines.append(f"window {index} start {window.start} length {window.length} restarted {verdict}")
        failures += verdict == "fail"
    lines.append(f"windows {len(windows)} failures {failures}")
    lines.append("tests/counter/counter_tb.sv:118: $finish called at 4139050000 (1ps)")
    return "\n".join(lines) + "\n"


# COUNTER IN ICARUS
def test_counter_passes(stream, tmp_path):
    assert counter.measure(tmp_path, stream) == (0, 0)


@pytest.mark.parametrize("old, new", [
    ("always_ff @(negedge CLK or posedge RST)", "always_ff @(posedge CLK or posedge RST)"),
    ("if (remaining == '0) begin", "if (remaining == 16'd1) begin"),
    ("remaining <= WINDOW;", "remaining <= WINDOW + 16'd1;"),
])
def test_wrong_counters_fail(stream, tmp_path, old, new):
    failures, unknowns = counter.measure(tmp_path, stream, variant(tmp_path, old, new))
    assert failures > 0 and unknowns == 0


def test_unreset_done_is_one_unknown(stream, tmp_path):
    rtl = variant(tmp_path, "            COUNT     <= '0;\n            DONE      <= 1'b0;\n        end else if (START)",
                  "            COUNT     <= '0;\n        end else if (START)")
    assert counter.measure(tmp_path, stream, rtl)[1] == 1


def test_compile_error_fails(stream, tmp_path):
    rtl = variant(tmp_path, "endmodule", "")
    with pytest.raises(BenchError, match="iverilog failed"):
        counter.measure(tmp_path, stream, rtl)


# SCHEDULE
def test_expected_count_starts_at_the_start_clock():
    bits = np.array([1, 0, 1, 1, 0, 1])
    assert counter.expected_count(bits, counter.Window(1, 3, True)) == 2
    assert counter.expected_count(bits, counter.Window(2, 1, True)) == 1
    assert counter.expected_count(bits, counter.Window(4, 1, True)) == 0


def test_schedule_covers_the_cases(stream):
    windows, clocks = counter.schedule(stream)
    lengths = {window.length for window in windows if window.completes}
    assert {1, counter.LONGEST} <= lengths and clocks <= len(stream)
    pairs = list(zip(windows, windows[1:]))
    assert any(first.completes and second.start == first.start + first.length + 1 for first, second in pairs)
    assert any(not first.completes and first.start < second.start < first.start + first.length
               for first, second in pairs)
    ones = [window.start for window in windows if window.length == 1]
    assert any(stream[start] == 1 and stream[start - 1] == 0 for start in ones)
    assert any(stream[start] == 0 and stream[start - 1] == 1 for start in ones)


def test_short_stream_fails(stream):
    with pytest.raises(BenchError, match="clocks"):
        counter.schedule(stream[:70000])


@pytest.mark.parametrize("bits", [np.array([0, 1, 2] * 40000), np.ones((2, 60000), dtype=int), np.zeros(100)])
def test_bad_stream_fails(bits):
    with pytest.raises(BenchError):
        counter.check_stream(bits, counter.CLOCKS)


# TESTBENCH LOG
def test_log_known_answer(stream):
    windows, _ = counter.schedule(stream)
    assert counter.bench_failures(tb_log(stream, windows), stream, windows) == 0
    wrong = tb_log(stream, windows, counts={0: counter.expected_count(stream, windows[0]) + 1})
    assert counter.bench_failures(wrong, stream, windows) == 1
    late = tb_log(stream, windows, verdicts={3: "fail", 10: "fail"}, idle="fail")
    assert counter.bench_failures(late, stream, windows) == 3


def test_log_count_that_the_testbench_passed_fails(stream):
    windows, _ = counter.schedule(stream)
    index = next(i for i, window in enumerate(windows) if window.completes and window.length > 1)
    expected = counter.expected_count(stream, windows[index])
    text = tb_log(stream, windows).replace(f"count {expected} expected {expected}",
                                                  f"count {expected + 1} expected {expected + 1}", 1)
    with pytest.raises(BenchError, match="failures"):
        counter.bench_failures(text, stream, windows)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("windows 22 failures 0\n", ""),
    lambda text: text.replace("idle pass\n", ""),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("window 5 ")),
    lambda text: text + "window 5 start 22 length 7 count 5 expected 5 pass\n",
    lambda text: text.replace("window 7 start", "window 7 begins"),
    lambda text: text[: len(text) // 2],
    lambda text: "",
])
def test_garbled_log_fails(stream, damage):
    windows, _ = counter.schedule(stream)
    assert len(windows) == 22
    with pytest.raises(BenchError):
        counter.bench_failures(damage(tb_log(stream, windows)), stream, windows)


def test_reset_log():
    assert counter.reset_unknowns("checks = 9\nunknown_outputs = 3\nreset_tb.sv:66: $finish called\n") == 3
    for text in ("checks = 9\n", "unknown_outputs = 0\n", "checks = 4\nunknown_outputs = 0\n", ""):
        with pytest.raises(BenchError):
            counter.reset_unknowns(text)


# FLOW REPORTS
def slack_case():
    return (CASES / "flow_slack.log").read_text()


def test_slack_known_answer():
    assert flow.worst_slacks(slack_case()) == ((13.7132, "slow"), (0.1020, "fast"))


def test_slack_worst_in_both_orders():
    swapped = slack_case().replace("slack slow", "slack other").replace("slack fast", "slack slow")
    swapped = swapped.replace("slack other", "slack fast")
    assert flow.worst_slacks(swapped) == ((13.7132, "fast"), (0.1020, "slow"))


def test_negative_slack_is_read():
    text = slack_case().replace("clk                                     0.7258", "clk                                    -0.0500")
    assert flow.worst_slacks(text)[1] == (-0.05, "slow")


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("== end\n", ""),
    lambda text: text.replace("== check_setup\n", ""),
    lambda text: text.replace("== check_setup\n", "== check_setup\nWarning: There is 1 unconstrained endpoint.\n"),
    lambda text: text.replace("asynchronous                            0.8973\nclk                                     0.1020\n", ""),
    lambda text: text.replace("14.7821", "14.78e"),
    lambda text: text.replace("== slack fast max\n", ""),
    lambda text: text + "== slack slow max\n",
    lambda text: "",
])
def test_garbled_slack_fails(damage):
    with pytest.raises(BenchError):
        flow.worst_slacks(damage(slack_case()))


def test_route_violations_known_answer():
    assert flow.route_violations(CASES / "flow_route_drc.rpt", CASES / "flow_route.log") == 2


def test_clean_route(tmp_path):
    (tmp_path / "drc.rpt").write_text("")
    (tmp_path / "route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    assert flow.route_violations(tmp_path / "drc.rpt", tmp_path / "route.log") == 0


@pytest.mark.parametrize("report, log", [
    ("", "[INFO DRT-0199]   Number of violations = 2.\n"),
    (None, "[INFO DRT-0199]   Number of violations = 0.\n"),
    ("", None),
    ("", "[INFO DRT-0198] Complete detail routing.\n"),
])
def test_route_mismatch_or_missing_fails(tmp_path, report, log):
    for name, text in (("drc.rpt", report), ("route.log", log)):
        if text is not None:
            (tmp_path / name).write_text(text)
    with pytest.raises(BenchError):
        flow.route_violations(tmp_path / "drc.rpt", tmp_path / "route.log")
