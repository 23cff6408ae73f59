import pytest

from lodq import logic, model

PASSED_LOG = """\
bringup_cycles = 16925
done 1 fail 0 cause 0 after 16925 word clocks
pu_code = 10
case bringup_typical passed
lodq_logic_tb.sv:116: $finish called at 34334000000 (1fs)
"""

FAILED_LOG = """\
check failed: lane 3: dly_code 27 samples 2.8 ps from the eye centre, a step is 2.22 ps
case phase_sweep failed: lane 3: dly_code 27 samples 2.8 ps from the eye centre, a step is 2.22 ps
"""

OPEN_ZQ_LOG = "open_zq_flag = 1\ncase open_zq passed\n"


def test_verdict_passed_and_failed():
    assert logic.verdict(PASSED_LOG, "bringup_typical") == (True, "")
    passed, reason = logic.verdict(FAILED_LOG, "phase_sweep")
    assert not passed
    assert reason.startswith("lane 3: dly_code 27")


@pytest.mark.parametrize("text, message", [
    (PASSED_LOG.replace("case bringup_typical passed\n", ""), "0 verdict lines"),
    (PASSED_LOG.split("pu_code")[0], "0 verdict lines"),
    (PASSED_LOG.replace("passed", "pased"), "garbled"),
    (PASSED_LOG.replace("passed", "failed:"), "garbled"),
    (PASSED_LOG + "case bringup_typical passed\n", "2 verdict lines"),
    (PASSED_LOG.replace("case bringup_typical", "case bringup_slow"), "verdict for bringup_slow"),
    ("", "0 verdict lines"),
])
def test_verdict_garbled_or_truncated_fails(text, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.verdict(text, "bringup_typical")


def results_of(logs):
    return {name: (*logic.verdict(text, name), logic.figures_or_none(text, name)) for name, text in logs.items()}


def test_tally_counts_failures_misses_and_the_open_flag():
    results = results_of({"bringup_typical": PASSED_LOG, "phase_sweep": FAILED_LOG, "open_zq": OPEN_ZQ_LOG})
    figures, lines = logic.tally(results, {})
    assert figures == {"failures": 1, "cases": 3, "misses": 0, "open_zq_flagged": 1}
    assert lines == ["failed phase_sweep: lane 3: dly_code 27 samples 2.8 ps from the eye centre, a step is 2.22 ps"]

    figures, lines = logic.tally(results, {"phase_sweep": "window edges quantised"})
    assert figures["failures"] == 0 and figures["misses"] == 1
    assert lines[0].startswith("listed miss phase_sweep:") and lines[0].endswith("(window edges quantised)")


def test_tally_reports_a_listed_miss_that_passes():
    results = results_of({"bringup_typical": PASSED_LOG})
    figures, lines = logic.tally(results, {"bringup_typical": "slow tail"})
    assert figures["failures"] == 0 and figures["misses"] == 0
    assert lines == ["listed miss bringup_typical passed (slow tail)"]


def test_open_flag_needs_the_case_to_pass_with_its_flag():
    failed = "open_zq_flag = 0\ncase open_zq failed: the open flag is not set in the status register\n"
    assert logic.tally(results_of({"open_zq": failed}), {})[0]["open_zq_flagged"] == 0
    unflagged = "case open_zq passed\n"
    assert logic.tally(results_of({"open_zq": unflagged}), {})[0]["open_zq_flagged"] == 0
    assert logic.tally(results_of({"bringup_typical": PASSED_LOG}), {})[0]["open_zq_flagged"] == 0


def test_cases_and_misses_tables(tmp_path):
    (tmp_path / "set.txt").write_text("corner_vdd 0.7\n")
    table = tmp_path / "cases.txt"
    table.write_text("# case  set  plusargs\nfirst  set.txt\n\nsecond set.txt +zq_open=1  # open resistor\n")
    cases = logic.read_cases(table, tmp_path)
    assert cases == {"first": ["+case=first", f"+params={tmp_path / 'set.txt'}"],
                     "second": ["+case=second", f"+params={tmp_path / 'set.txt'}", "+zq_open=1"]}
    misses = tmp_path / "misses.txt"
    misses.write_text("second  the resistor is never missing\n")
    assert logic.read_misses(misses, cases) == {"second": "the resistor is never missing"}


@pytest.mark.parametrize("text, message", [
    ("first set.txt\nfirst set.txt\n", "given twice"),
    ("first\n", "no parameter set"),
    ("first nokit.txt\n", "is missing"),
    ("first set.txt zq_open=1\n", "no bench plusarg"),
    ("first set.txt +params=other.txt\n", "no bench plusarg"),
    ("# nothing\n", "no cases"),
])
def test_bad_cases_table_fails(tmp_path, text, message):
    (tmp_path / "set.txt").write_text("corner_vdd 0.7\n")
    table = tmp_path / "cases.txt"
    table.write_text(text)
    with pytest.raises(logic.LogicError, match=message):
        logic.read_cases(table, tmp_path)


def test_bad_misses_table_fails(tmp_path):
    misses = tmp_path / "misses.txt"
    misses.write_text("first\n")
    with pytest.raises(logic.LogicError, match="gives no reason"):
        logic.read_misses(misses, {"first": []})
    misses.write_text("third  not a case\n")
    with pytest.raises(logic.LogicError, match="no case of the bench"):
        logic.read_misses(misses, {"first": []})
    with pytest.raises(logic.LogicError, match="no such file"):
        logic.read_misses(tmp_path / "absent.txt")


def test_the_bench_tables_read():
    cases = logic.read_cases()
    assert "open_zq" in cases and len(cases) >= 10
    logic.read_misses(cases=cases)


def test_worker_count_follows_lodq_jobs(monkeypatch):
    monkeypatch.delenv("LODQ_JOBS", raising=False)
    assert logic.worker_count() == logic.WORKERS
    monkeypatch.setenv("LODQ_JOBS", "2")
    assert logic.worker_count() == 2
    for text in ("0", "two", ""):
        monkeypatch.setenv("LODQ_JOBS", text)
        with pytest.raises(logic.SpiceError):
            logic.worker_count()


def test_rtl_causes_known_answer(tmp_path):
    rtl = tmp_path / "seq.sv"
    rtl.write_text("    localparam logic [4:0] CAUSE_ZQ_PU_STRONG   = 5'd16;\n"
                   "    localparam logic [4:0] CAUSE_CLOCK = 5'd1;\n    logic [4:0] cause;\n")
    assert logic.rtl_causes(rtl) == {0: "none", 16: "zq_pu_strong", 1: "clock"}


@pytest.mark.parametrize("text, message", [
    ("    localparam logic [3:0] CAUSE_CLOCK = 4'd1;\n", "not understood"),
    ("    localparam logic [4:0] CAUSE_CLOCK = 5'd1;\n    localparam logic [4:0] CAUSE_GATE = 5'd1;\n", "twice"),
    ("    localparam logic [4:0] CAUSE_GATE = 5'd5;\n    localparam logic [4:0] CAUSE_GATE = 5'd6;\n", "twice"),
    ("    logic [4:0] cause;\n", "no cause codes"),
])
def test_rtl_causes_garbled_fails(tmp_path, text, message):
    rtl = tmp_path / "seq.sv"
    rtl.write_text(text)
    with pytest.raises(logic.LogicError, match=message):
        logic.rtl_causes(rtl)
    with pytest.raises(logic.LogicError, match="no such file"):
        logic.rtl_causes(tmp_path / "absent.sv")


def test_model_names_every_cause_of_the_sequencer():
    causes = logic.rtl_causes()
    assert causes == model.CAUSES
    assert {3, 4, 16, 17, 18} <= set(causes) and max(causes) < 32
