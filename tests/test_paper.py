import subprocess
import sys
from pathlib import Path

import pytest

from unacyc import paper
from unacyc.paper import PaperError, Row

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIXTURE = ROOT / "tests" / "fixtures" / "ghamari_table2.tsv"


def run(*args):
    return subprocess.run([sys.executable, "-m", *args], cwd=ROOT, capture_output=True, text=True,
                          timeout=60)


def row(adder=16, doubler=1, total=17, gain_db=12.0, rate_kbps=588.0):
    return Row(line=1, config=f"{adder}/{doubler}", bits=6, adder=adder, doubler=doubler, total=total,
               gain_db=gain_db, rate_kbps=rate_kbps)


def flagged(path):
    return [check.row.config for check in map(paper.check_row, paper.read_table(path)) if check.reasons]


# FIGURES
def test_ktc_noise():
    # sqrt(1.380649e-23 * 300 / 103e-15) = 200.53 uV
    assert paper.ktc_noise(103e-15, 300.0) == pytest.approx(200.53e-6, abs=0.01e-6)
    # sqrt(1.380649e-23 * 300 / 1e-12) = 64.36 uV
    assert paper.ktc_noise(1e-12, 300.0) == pytest.approx(64.36e-6, abs=0.01e-6)


def test_lsb():
    assert paper.lsb(0.25, 6) == pytest.approx(3.906e-3, abs=0.001e-3)
    assert paper.lsb(0.5, 4) == pytest.approx(31.25e-3, abs=1e-9)


def test_default_figures_follow_the_paper():
    ktc, lsb = paper.figures()
    assert ktc.computed == pytest.approx(200.53e-6, abs=0.01e-6) and ktc.stated == 200e-6
    assert lsb.computed == pytest.approx(3.906e-3, abs=0.001e-3) and lsb.stated == 3.9e-3
    assert not ktc.flagged and not lsb.flagged


def test_figure_flagged_for_another_capacitor():
    # sqrt(1.380649e-23 * 300 / 50e-15) = 287.8 uV against the stated 200 uV
    ktc, lsb = paper.figures(capacitance=50e-15)
    assert ktc.computed == pytest.approx(287.8e-6, abs=0.1e-6)
    assert ktc.flagged and not lsb.flagged


@pytest.mark.parametrize("stated, follows", [(100.9, True), (101.1, False), (99.1, True), (98.9, False)])
def test_figure_tolerance(stated, follows):
    assert paper.figure_follows(100.0, stated) is follows


@pytest.mark.parametrize("call", [
    lambda: paper.ktc_noise(0.0, 300.0),
    lambda: paper.ktc_noise(103e-15, 0.0),
    lambda: paper.lsb(0.0, 6),
    lambda: paper.lsb(0.25, 0),
    lambda: paper.lsb(0.25, 5.5),
    lambda: paper.rate_kbps(0.0, 10),
    lambda: paper.rate_kbps(10e6, 0),
    lambda: paper.adder_gain_db(0),
])
def test_arguments_out_of_range_fail(call):
    with pytest.raises(PaperError):
        call()


def test_arguments_just_inside_range():
    # sqrt(1.380649e-23 * 1 / 1e-18) = 3.716 mV; 0.25 / 2 = 125 mV
    assert paper.ktc_noise(1e-18, 1.0) == pytest.approx(3.716e-3, abs=0.001e-3)
    assert paper.lsb(0.25, 1) == pytest.approx(0.125)
    assert paper.adder_gain_db(1) == 0.0


# ROWS
@pytest.mark.parametrize("cycles, gain", [(32, 15.05), (16, 12.04), (8, 9.03), (4, 6.02), (2, 3.01)])
def test_adder_gain(cycles, gain):
    assert paper.adder_gain_db(cycles) == pytest.approx(gain, abs=0.005)


@pytest.mark.parametrize("cycles, rate", [(32, 312.5), (17, 588.2), (10, 1000.0), (7, 1428.6), (6, 1666.7)])
def test_rate(cycles, rate):
    assert paper.rate_kbps(10e6, cycles) == pytest.approx(rate, abs=0.05)


@pytest.mark.parametrize("stated, reasons", [(587.3, []), (587.2, ["rate"]), (589.2, []), (589.3, ["rate"])])
def test_rate_tolerance(stated, reasons):
    # 10 MHz / 17 = 588.24 kS/s
    assert paper.check_row(row(rate_kbps=stated), 10e6).reasons == reasons


@pytest.mark.parametrize("stated, reasons", [(15.5, []), (15.6, ["gain"]), (14.6, []), (14.5, ["gain"])])
def test_gain_tolerance(stated, reasons):
    # 10 log10(32) = 15.05 dB, 10 MHz / 32 = 312.5 kS/s
    check = paper.check_row(row(adder=32, doubler=0, total=32, gain_db=stated, rate_kbps=312.0), 10e6)
    assert check.reasons == reasons


@pytest.mark.parametrize("stated, reasons", [(17, []), (18, ["total"]), (16, ["total"])])
def test_total_must_match(stated, reasons):
    check = paper.check_row(row(total=stated), 10e6)
    assert check.total == 17 and check.reasons == reasons


def test_rate_follows_the_clock():
    # 20 MHz / 17 = 1176.5 kS/s, so the 588 kbps row no longer follows
    check = paper.check_row(row(), 20e6)
    assert check.rate_kbps == pytest.approx(1176.5, abs=0.05)
    assert check.reasons == ["rate"]


# TABLES
def test_fixture_says_where_it_came_from():
    first = FIXTURE.read_text().splitlines()[0]
    assert first.startswith("# Taken from Table 2 (section 3.2) of")
    assert "A Versatile 1.4-mW 6-bits CMOS ADC for Pulse-Based UWB Communication Systems" in first
    assert "python3 -m unacyc.paper extract" in first and "not edited" in first


def test_fixture_flags_exactly_8_2():
    rows = paper.read_table(FIXTURE)
    assert [item.config for item in rows] == ["32/0", "16/1", "8/2", "4/3", "2/4"]
    checks = {check.row.config: check for check in map(paper.check_row, rows)}
    assert [name for name, check in checks.items() if check.reasons] == ["8/2"]
    assert checks["8/2"].reasons == ["rate"]
    assert checks["8/2"].rate_kbps == pytest.approx(1000.0) and checks["8/2"].row.rate_kbps == 10000
    assert checks["8/2"].gain_db == pytest.approx(9.03, abs=0.005)
    assert checks["16/1"].rate_kbps == pytest.approx(588.2, abs=0.05)


def test_fixed_rate_is_not_flagged():
    assert flagged(CASES / "paper_rate_fixed.tsv") == []


def test_wrong_rate_is_flagged():
    assert flagged(CASES / "paper_rate_wrong.tsv") == ["16/1"]


@pytest.mark.parametrize("case, message", [
    ("paper_garbled.tsv", "paper_garbled.tsv:7: 6 fields where the header has 7"),
    ("paper_not_number.tsv", "paper_not_number.tsv:5: gain 'twelve' is not a number"),
    ("paper_empty.tsv", "paper_empty.tsv:3: no rows after the header"),
    ("paper_zero_adder.tsv", "paper_zero_adder.tsv:8: a configuration needs at least one adder cycle"),
    ("paper_no_rate.tsv", "paper_no_rate.tsv:2: the header names 0 columns with 'rate'"),
    ("paper_missing.tsv", "paper_missing.tsv: cannot be read"),
    ("paper_table.md", "paper_table.md:2: the header names 0 columns with 'config'"),
])
def test_bad_table_fails(case, message):
    with pytest.raises(PaperError, match=message.replace(".", r"\.")):
        paper.read_table(CASES / case)


# VERB
def test_verb_reports_and_flags_8_2():
    result = run("unacyc", "paper")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "unacyc paper: kT/C noise of 103 fF at 300 K: computed 200.5 uV, stated 200 uV" in lines
    assert "unacyc paper: LSB of 250 mVpp at 6 bits: computed 3.906 mV, stated 3.9 mV" in lines
    marked = [line for line in lines if "FLAGGED" in line]
    assert len(marked) == 1 and marked[0].split()[2:] == [
        "8/2", "8", "2", "10", "10", "9.03", "9", "1000.0", "10000", "FLAGGED", "(rate)"]
    assert any(line.split()[2:] == ["16/1", "16", "1", "17", "17", "12.04", "12", "588.2", "588"]
               for line in lines)
    assert "unacyc paper: 1 of 5 rows flagged." in result.stdout
    assert any("Reference: S. Ghamari et al." in line and "section 3.2" in line and "section 3.3" in line
               for line in lines)


def test_verb_with_the_fixed_table():
    result = run("unacyc", "paper", "--table", "tests/cases/paper_rate_fixed.tsv")
    assert result.returncode == 0, result.stderr
    assert "FLAGGED" not in result.stdout and "0 of 5 rows flagged." in result.stdout


@pytest.mark.parametrize("case, message", [
    ("paper_garbled.tsv", "paper_garbled.tsv:7: 6 fields"),
    ("paper_not_number.tsv", "paper_not_number.tsv:5: gain"),
    ("paper_empty.tsv", "paper_empty.tsv:3: no rows"),
    ("paper_missing.tsv", "paper_missing.tsv: cannot be read"),
])
def test_verb_bad_table(case, message):
    result = run("unacyc", "paper", "--table", f"tests/cases/{case}")
    assert result.returncode == 1
    assert f"unacyc paper: error: tests/cases/{message}" in result.stderr
    assert "Traceback" not in result.stderr and "FLAGGED" not in result.stdout


# EXTRACTION
def test_extract_copies_the_table(tmp_path):
    target = tmp_path / "table.tsv"
    result = run("unacyc.paper", "extract", "tests/cases/paper_table.md", str(target))
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"unacyc.paper extract: wrote 3 rows to {target}\n"
    assert target.read_text().splitlines() == [
        '# Taken from Table 2 (section 1.1) of "A Small Cyclic Cell" by python3 -m unacyc.paper extract, '
        "not edited.",
        "Config.\tNumber of cycles\t\t\t\tProcessing Gain dB\tMax. data Rate kpbs",
        "\tRes. bits\tAdder mode\tDoubler mode\tTotal\t\t",
        "8/0\t4\t8\t0\t8\t9\t1250",
        "4/1\t4\t4\t1\t5\t6\t2000",
        "2/2\t4\t2\t2\t4\t3\t2500",
    ]
    rows = paper.read_table(target)
    assert [(item.config, item.bits, item.adder, item.doubler, item.total, item.gain_db, item.rate_kbps)
            for item in rows] == [("8/0", 4, 8, 0, 8, 9.0, 1250.0), ("4/1", 4, 4, 1, 5, 6.0, 2000.0),
                                  ("2/2", 4, 2, 2, 4, 3.0, 2500.0)]
    # 10 MHz / 8, / 5 and / 4; 10 log10(8, 4, 2) = 9.03, 6.02 and 3.01 dB
    assert [check.reasons for check in map(paper.check_row, rows)] == [[], [], []]


@pytest.mark.parametrize("case, message", [
    ("paper_no_caption.md", "paper_no_caption.md: no caption starting with **Table 2**"),
    ("paper_no_rows.md", "paper_no_rows.md:21: no rows after the header"),
    ("paper_bad_row.md", "paper_bad_row.md:23: gain 'six' is not a number"),
    ("paper_no_title.md", "paper_no_title.md: no title heading"),
    ("paper_missing.md", "paper_missing.md: cannot be read"),
])
def test_extract_fails(tmp_path, case, message):
    target = tmp_path / "table.tsv"
    result = run("unacyc.paper", "extract", f"tests/cases/{case}", str(target))
    assert result.returncode == 1
    assert f"unacyc.paper extract: error: tests/cases/{message}" in result.stderr
    assert "Traceback" not in result.stderr and not target.exists()
