import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import ctrl_sim  # noqa: E402
import tones  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# SEQUENCE LOG

def test_clean_sequence_log_has_no_failure():
    assert ctrl_sim.sequence_failures(case("ctrl_sequence_clean.log"), None) == []
    assert ctrl_sim.sequence_failures(case("ctrl_sequence_clean.log"), 3) == []


def test_failed_check_is_counted_with_its_detail():
    failed = ctrl_sim.sequence_failures(case("ctrl_sequence_failed.log"))
    assert [name for name, _ in failed] == ["held3_ready"]
    assert failed[0][1].startswith("request held for 3 edges")


@pytest.mark.parametrize("name, message", [
    ("ctrl_sequence_truncated.log", "not in its summary"),
    ("ctrl_sequence_garbled.log", "not in its summary"),
])
def test_broken_sequence_log_is_refused(name, message):
    with pytest.raises(ctrl_sim.CtrlError, match=message):
        ctrl_sim.sequence_failures(case(name))


@pytest.mark.parametrize("old, new, message", [
    ("failures=1", "failures=0", "counts 5 checks and 0 failures, the log holds 5 and 1"),
    ("checks=5", "checks=6", "counts 6 checks"),
    ("check held4_ready pass", "check held3_en pass", "held3_en appears twice"),
    ("check held3_en pass", "check held3_en passed", "not a check"),
    ("check held3_ready fail request held for 3 edges, expected no ready, saw rises=1 at 8 falls=1 at 9",
     "check held3_ready fail", "not a check"),
    ("check held4_ready pass\n", "", "counts 5 checks and 1 failures, the log holds 4 and 1"),
])
def test_sequence_log_at_odds_with_its_summary_is_refused(old, new, message):
    text = case("ctrl_sequence_failed.log")
    assert old in text
    with pytest.raises(ctrl_sim.CtrlError, match=message):
        ctrl_sim.sequence_failures(text.replace(old, new, 1))


def test_sequence_log_of_another_wake_count_is_refused():
    with pytest.raises(ctrl_sim.CtrlError, match="WAKE_CYCLES = 3, not 4"):
        ctrl_sim.sequence_failures(case("ctrl_sequence_clean.log"), 4)


@pytest.mark.parametrize("text", ["", "\n\n", "summary wake=3 checks=0 failures=0\n"])
def test_empty_sequence_log_is_refused(text):
    with pytest.raises(ctrl_sim.CtrlError):
        ctrl_sim.sequence_failures(text)


# RESET LOG

def test_reset_log_counts_unknown_outputs():
    assert ctrl_sim.unknown_outputs(case("ctrl_reset_clean.log")) == 0
    assert ctrl_sim.unknown_outputs(case("ctrl_reset_unknown.log")) == 1
    both = case("ctrl_reset_unknown.log").replace("en_unknown=0", "en_unknown=1").replace("outputs=1", "outputs=2")
    assert ctrl_sim.unknown_outputs(both) == 2


@pytest.mark.parametrize("name", ["ctrl_reset_truncated.log", "ctrl_reset_garbled.log"])
def test_broken_reset_log_is_refused(name):
    with pytest.raises(ctrl_sim.CtrlError, match="not its summary"):
        ctrl_sim.unknown_outputs(case(name))


@pytest.mark.parametrize("old, new, message", [
    ("samples=74", "samples=0", "no sample"),
    ("unknown_outputs=1", "unknown_outputs=0", "flags add up to 1"),
    ("summary", "check extra pass\nsummary", "2 lines"),
])
def test_reset_log_at_odds_with_itself_is_refused(old, new, message):
    text = case("ctrl_reset_unknown.log")
    with pytest.raises(ctrl_sim.CtrlError, match=message):
        ctrl_sim.unknown_outputs(text.replace(old, new))


def test_empty_reset_log_is_refused():
    with pytest.raises(ctrl_sim.CtrlError, match="empty"):
        ctrl_sim.unknown_outputs("")


# ICARUS RUNS

def run(folder, rtl=None, path=None):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if path is not None:
        environment["PATH"] = path
    options = ["--dir", str(folder)] + (["--rtl", str(rtl)] if rtl else [])
    return subprocess.run([sys.executable, str(ROOT / "benches" / "ctrl_sim.py"), *options], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=300)


def figures(result):
    assert result.returncode == 0, result.stderr
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def patched(tmp_path, old, new):
    text = (ROOT / "rtl" / "cutring_ctrl.sv").read_text()
    assert old in text
    rtl = tmp_path / "cutring_ctrl.sv"
    rtl.write_text(text.replace(old, new))
    return rtl


def test_sequencer_passes_both_benches(tmp_path):
    printed = figures(run(tmp_path))
    assert printed["failures"] == "0" and printed["unknown_outputs"] == "0"
    corners = {path.stem for path in (ROOT / "model" / "params").glob("*.inc")}
    assert {f"model_wake_margin_{corner}_ns" for corner in corners} <= set(printed)
    assert float(printed["model_wake_margin_ns"]) > 0
    assert (tmp_path / "sequence.log").is_file() and (tmp_path / "reset.log").is_file()


def icarus_only(folder, rtl):
    """The Icarus half of the bench in this process: failures over every wake setting, and unknown outputs."""
    folder.mkdir(parents=True, exist_ok=True)
    failures = sum(ctrl_sim.sequence_run(folder, rtl, wake) for wake in ctrl_sim.WAKE_SETTINGS)
    return failures, ctrl_sim.reset_run(folder, rtl)


def test_ready_one_count_early_fails_the_sequence(tmp_path, capsys):
    rtl = patched(tmp_path, "COUNT_BITS'(WAKE_CYCLES))", "COUNT_BITS'(WAKE_CYCLES - 1))")
    failures, _ = icarus_only(tmp_path / "run", rtl)
    assert failures > 0
    errors = capsys.readouterr().err
    assert "sequence: held3_ready failed" in errors
    assert "sequence: ready_after_wake failed" in errors


def test_request_before_its_synchroniser_fails_the_sequence(tmp_path, capsys):
    rtl = patched(tmp_path, "end else if (!request) begin", "end else if (!tx_on) begin")
    failures, _ = icarus_only(tmp_path / "run", rtl)
    assert failures > 0
    assert "sequence: long_rise0_en failed" in capsys.readouterr().err


def test_ready_left_out_of_reset_is_unknown(tmp_path):
    rtl = patched(tmp_path, "      en    <= 1'b0;\n      ready <= 1'b0;\n      count <= '0;\n    end else if",
                  "      en    <= 1'b0;\n      count <= '0;\n    end else if")
    assert icarus_only(tmp_path / "run", rtl)[1] == 1


def test_rtl_that_does_not_compile_stops_the_bench(tmp_path):
    rtl = patched(tmp_path, "endmodule", "")
    result = run(tmp_path / "run", rtl)
    assert result.returncode == 1 and result.stdout == ""
    assert "iverilog on cutring_ctrl_tb.sv stopped" in result.stderr


def test_missing_rtl_stops_the_bench(tmp_path):
    result = run(tmp_path, tmp_path / "absent.sv")
    assert result.returncode == 1 and result.stdout == ""
    assert "absent.sv does not exist" in result.stderr


def test_missing_icarus_stops_the_bench(tmp_path):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    result = run(tmp_path / "run", path=str(bin_folder))
    assert result.returncode == 1 and result.stdout == ""
    assert "iverilog is not installed" in result.stderr



# READY AGAINST THE MODEL'S CARRIER

def carrier_record(ready_rise, settle_at=30e-9, en_rise=20e-9, fall=300e-9, stop=320e-9):
    step = ctrl_sim.LO_STEP_S
    time = np.arange(round(stop / step)) * step
    level = np.clip((time - en_rise) / (settle_at - en_rise), 0.0, 1.0)
    level = np.where(time < fall, level, 0.0)
    out = 0.1 * level * np.cos(2 * np.pi * ctrl_sim.LO_HZ * time + 0.3)
    vdd = ctrl_sim.MODEL_VDD
    en = np.where((time >= en_rise) & (time < fall), vdd, 0.0)
    ready = np.where((time >= ready_rise) & (time < fall), vdd, 0.0)
    return tones.Record({"time": time, "out": out, "en": en, "ready": ready}, "carrier", step=step)


def test_ready_after_the_carrier_settles_passes_with_its_margin():
    # the carrier is within 1 dB (0.891 of settled) from 20 + 0.891 * 10 = 28.9 ns
    bad, margin = ctrl_sim.ready_check(carrier_record(ready_rise=95e-9), ctrl_sim.MODEL_VDD)
    assert bad == 0
    assert margin == pytest.approx(95 - 28.9, abs=0.3)


def test_ready_before_the_carrier_settles_fails():
    bad, margin = ctrl_sim.ready_check(carrier_record(ready_rise=25e-9), ctrl_sim.MODEL_VDD)
    assert bad > 0
    assert margin == pytest.approx(25 - 28.9, abs=0.3)


def test_ready_before_en_is_refused():
    with pytest.raises(ctrl_sim.CtrlError):
        ctrl_sim.ready_check(carrier_record(ready_rise=10e-9), ctrl_sim.MODEL_VDD)


def test_a_record_where_ready_never_falls_is_refused():
    record = carrier_record(ready_rise=95e-9)
    columns = dict(record.columns)
    columns["ready"] = np.where(record.time >= 95e-9, ctrl_sim.MODEL_VDD, 0.0)
    with pytest.raises(ctrl_sim.CtrlError):
        ctrl_sim.ready_check(tones.Record(columns, "stuck", step=record.step), ctrl_sim.MODEL_VDD)


def test_a_truncated_model_record_is_refused(tmp_path):
    record = carrier_record(ready_rise=95e-9)
    path = tmp_path / "model_wake.txt"
    names = ["time", "out", "en", "ready"]
    rows = np.column_stack([record[name] for name in names])[:1000]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.8e}" for value in row) for row in rows))
    truncated = tones.read_wrdata(path, step=ctrl_sim.LO_STEP_S)
    with pytest.raises(ctrl_sim.CtrlError):
        ctrl_sim.ready_check(truncated, ctrl_sim.MODEL_VDD)
