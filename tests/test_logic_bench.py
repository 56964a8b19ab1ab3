import json

import pytest

from haytank import closed_loop, logic_bench, plant


def test_checks_record_and_save(tmp_path):
    checks = logic_bench.Checks("sample")
    assert checks.within("inside", 5, 1, 10)
    assert not checks.within("outside", 11, 1, 10)
    assert not checks.within("missing", None, 1, 10)
    assert checks.equal("same", [1], [1])
    assert not checks.equal("different", 3, 4)
    checks.save(tmp_path)
    saved = json.loads((tmp_path / "sample.json").read_text())
    assert [item["passed"] for item in saved["checks"]] == [True, False, False, True, False]


def test_every_bench_module_has_cases():
    modules = logic_bench.module_names()
    assert "test_sequence" in modules and "test_watchdog" in modules
    names = [name for module in modules for name in logic_bench.expected_cases(module)]
    assert len(names) == len(set(names)) >= 15
    assert "reference_stopped" in names and "acquire_time_out" in names


def test_failed_and_crashed_cases_count(tmp_path):
    results, error = logic_bench.run_module(tmp_path, "logic_failures", benches="tests/cases")
    assert error is None
    assert set(results) == {"failing_check", "crashing_case"}
    failed = {name: [item["name"] for item in items if not item["passed"]] for name, items in results.items()}
    assert failed == {"failing_check": ["fails"], "crashing_case": ["case ran to its end"]}


def test_bench_fails_when_the_simulator_cannot_build(monkeypatch, tmp_path):
    def broken(folder):
        raise closed_loop.HarnessError("iverilog missing")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(closed_loop, "build", broken)
    assert logic_bench.main() == 1


def test_bench_fails_without_modules(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(closed_loop, "build", lambda folder: (None, tmp_path))
    monkeypatch.setattr(logic_bench, "module_names", lambda: [])
    assert logic_bench.main() == 1


def test_window_clear_before_lock():
    harness = type("Stub", (), {})()
    harness.logic_period_s = 16e-9
    harness.input_history = [(0, 0b000), (100, 0b001)]
    assert logic_bench.window_clear_before(harness, 170 * 16e-9)
    assert not logic_bench.window_clear_before(harness, 150 * 16e-9)
    harness.input_history = [(0, 0b000), (100, 0b001), (140, 0b101), (141, 0b001)]
    assert not logic_bench.window_clear_before(harness, 170 * 16e-9)


def test_scaled_gain_keeps_the_centre():
    data = logic_bench.plant_data("typical")
    for factor in (0.5, 1.5):
        scaled = plant.Tuning(logic_bench.scaled_gain(data, factor))
        tuning = plant.Tuning(data)
        assert scaled.band(3, 0.9) == pytest.approx(tuning.band(3, 0.9))
        assert scaled.gain(3, 0.9) == pytest.approx(factor * tuning.gain(3, 0.9), rel=1e-6)


def test_targets_of_the_calibration_cases():
    data = logic_bench.plant_data("typical")
    tuning = plant.Tuning(data)
    above, below = logic_bench.unreachable_targets(data)
    assert 128 * tuning.band(0, 0.9) / above < 124
    assert 128 * tuning.band(7, 0.9) / below > 132
    timeout = logic_bench.timeout_target(data)
    assert 128 < 128 * tuning.band(7, 0.9) / timeout < 132
    assert tuning.band(7, data["compliance_v"][0]) > timeout

    scaled, candidates = logic_bench.band_off_candidates(data)
    tuning = plant.Tuning(scaled)
    low, high = scaled["window_v"]
    assert candidates
    for target, kept, corrected in candidates:
        assert not low < closed_loop.vctrl_needed(tuning, kept, target) < high
        assert low < closed_loop.vctrl_needed(tuning, corrected, target) < high
        assert abs(kept - corrected) == 1


def test_a_module_that_cannot_load_is_an_error(tmp_path):
    results, error = logic_bench.run_module(tmp_path, "logic_broken", benches="tests/cases")
    assert error
    assert [item["passed"] for item in results["never_runs"]] == [False]


def test_half_en_reads_the_port():
    from types import SimpleNamespace

    from cocotb.types import Logic

    def stub(level):
        return SimpleNamespace(dut=SimpleNamespace(dut=SimpleNamespace(half_en=SimpleNamespace(value=Logic(level)))))

    assert logic_bench.half_en(stub("1")) == 1
    assert logic_bench.half_en(stub("0")) == 0
    assert logic_bench.half_en(stub("X")) is None
    assert logic_bench.half_en(stub("Z")) is None
    with pytest.raises(AttributeError):
        logic_bench.half_en(SimpleNamespace(dut=SimpleNamespace(dut=SimpleNamespace())))
