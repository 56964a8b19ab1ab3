from pathlib import Path

import pytest

from haytank.extracted import ExtractedError, entry, latch_figures, value_farads

CASES = Path("tests/cases")


def read(name):
    return (CASES / f"extracted_{name}.spice").read_text()


def swap_sides(text):
    for first, second in (("master_p", "master_n"), ("out_p", "out_n")):
        text = text.replace(first, "@").replace(second, first).replace("@", second)
    return text


def test_known_sums_and_master_worse():
    figures = latch_figures(read("known"))
    assert figures["master_p_ff"] == pytest.approx(11.5)
    assert figures["master_n_ff"] == pytest.approx(12.5)
    assert figures["out_p_ff"] == pytest.approx(13.4)
    assert figures["out_n_ff"] == pytest.approx(13.6)
    assert figures["master_mismatch_pct"] == pytest.approx(100 / 12)
    assert figures["out_mismatch_pct"] == pytest.approx(100 * 0.2 / 13.5)
    assert figures["latch_cap_mismatch_pct"] == pytest.approx(100 / 12)


def test_output_pair_worse():
    figures = latch_figures(read("out_worse"))
    assert figures["master_mismatch_pct"] == pytest.approx(100 * 0.1 / 10.05)
    assert figures["latch_cap_mismatch_pct"] == pytest.approx(100 * 1.2 / 12.6)


def test_swapped_sides_give_the_same_mismatch():
    straight = latch_figures(read("known"))
    swapped = latch_figures(swap_sides(read("known")))
    assert swapped["master_p_ff"] == pytest.approx(straight["master_n_ff"])
    assert swapped["out_n_ff"] == pytest.approx(straight["out_p_ff"])
    assert swapped["latch_cap_mismatch_pct"] == pytest.approx(straight["latch_cap_mismatch_pct"])


def test_values_with_suffixes():
    assert value_farads("2.5f") == pytest.approx(2.5e-15)
    assert value_farads("2.5fF") == pytest.approx(2.5e-15)
    assert value_farads("0.0025p") == pytest.approx(2.5e-15)
    assert value_farads("2500a") == pytest.approx(2.5e-15)
    assert value_farads("2.5e-15") == pytest.approx(2.5e-15)
    assert value_farads("2.5E-3n") == pytest.approx(2.5e-12)
    assert value_farads("1u") == pytest.approx(1e-6)
    for word in ("f", "2.5x", "1.0.2f", "-1f", "2.5ff1"):
        with pytest.raises(ExtractedError):
            value_farads(word)


@pytest.mark.parametrize("name", ["missing_net", "garbled", "no_subcircuit"])
def test_broken_netlists_fail(name):
    with pytest.raises(ExtractedError):
        latch_figures(read(name))


def test_wrong_field_counts_fail():
    text = read("known")
    with pytest.raises(ExtractedError):
        latch_figures(text.replace("C4 out_p vss 0.012p", "C4 out_p vss 0.012p m=2"))
    with pytest.raises(ExtractedError):
        latch_figures(text.replace("C4 out_p vss 0.012p", "C4 out_p 0.012p"))


def test_twice_or_unterminated_subcircuit_fails():
    text = read("out_worse")
    with pytest.raises(ExtractedError):
        latch_figures(text + text)
    with pytest.raises(ExtractedError):
        latch_figures(text.replace(".ends div_cml", ""))


def test_command_prints_figures_and_fails_on_bad_input(capsys, monkeypatch):
    assert entry([str(CASES / "extracted_out_worse.spice")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["latch_cap_mismatch_pct"]) == pytest.approx(9.5238, abs=1e-3)
    assert float(printed["out_n_ff"]) == pytest.approx(13.2)

    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "extracted_garbled.spice"))
    assert entry([]) == 1
    assert entry([str(CASES / "extracted_absent.spice")]) == 1
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert entry([]) == 1
