"""Results table of the datasheet from known signoff reports"""

import importlib.util
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "results_report"
RUN = "the test case's run"

spec = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)


@pytest.fixture
def case(tmp_path):
    """A copy of the case that a test may damage."""
    copy = tmp_path / "case"
    shutil.copytree(CASE, copy)
    return copy


def reports(root):
    return [str(root / "runs" / name / "report.json") for name in ("tansy", "src_array")]


def generate(root, capsys):
    code = results.main([*reports(root), "--root", str(root), "--run", RUN])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def rows_of(text):
    """{first cell: [cells]} of every table line."""
    table = {}
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("|---"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            table[cells[0]] = cells
    return table


def fails(root, capsys, says):
    code, out, err = generate(root, capsys)
    assert code == 1
    assert out == ""
    assert says in err
    return err


def test_known_reports_give_the_known_table(capsys):
    code, out, err = generate(CASE, capsys)
    print(err)
    assert code == 0
    assert RUN in out.replace("\n", " ")
    table = rows_of(out)
    assert table["row"] == ["row", "limit", "source", "tt", "ss_hot", "ff_cold", "ss_cold", "status"]
    assert table["function_tt"] == ["function_tt", "at most 1 LSB", "transistors, extracted array",
                                    "0.029 (+0.971)", "not run", "not run", "not run",
                                    "tt only, met"]
    assert table["full_scale"][1] == "at least 3.92, at most 4.08 mA"
    assert table["full_scale"][3:6] == ["4.004 (+0.0759)", "3.995 (+0.0746)", "4.005 (+0.0753)"]
    assert table["glitch"][3:6] == ["0.83 (+2.17)", "3.2 (-0.2)", "0.67 (+2.33)"]
    assert table["glitch"][-1] == "missed, open"
    assert table["power"][3] == "21.1 (+13.9)" and table["power"][-1] == "tt only, met"
    assert table["settling"][3:5] == ["not run", "2.008 (-0.008)"]
    assert table["settling"][-1] == "ss_hot only, stretch, missed"
    assert table["circuit_spur_gap"][-1] == "stretch held by a goal, met"
    assert table["logic_power"][2] == "routed layout"
    assert table["sfdr_nyquist"][2] == "model"
    assert table["array_dnl"][2:4] == ["extracted array", "0.05074 / 0.03001 (+0.249)"]
    assert table["array_dnl"][-1] == "2 samples, tt only, met"
    assert table["placement_bowl"][1] == "at most 1 ratio"


def test_samples_keep_their_order_and_the_margin_is_the_worse_ones(capsys):
    _, out, _ = generate(CASE, capsys)
    table = rows_of(out)

    # dnl: sample 1 worse at tt and ff_cold, sample 2 at ss_hot
    assert table["dnl"][3:6] == ["0.032 / 0.023 (+0.268)", "0.016 / 0.024 (+0.276)",
                                 "0.118 / 0.026 (+0.182)"]

    # sfdr_nyquist has a lower limit: the smaller sample is the worse
    assert table["sfdr_nyquist"][3:6] == ["55.1 / 53.2 (+3.2)", "52 / 54 (+2)",
                                          "51.4 / 51.9 (+1.4)"]


def test_goals_and_verdicts(capsys):
    _, out, _ = generate(CASE, capsys)
    table = rows_of(out)
    total = table["total_power_mw = spec.power + spec.logic_power"]
    assert total[1:] == ["at most 35 mW", "transistors and routed layout", "22.02 mW", "+13",
                         "goal, met"]
    assert table["spec.circuit_spur_gap"][3:] == ["2.5 dB", "+0.5", "goal, met"]
    assert "SIGNOFF OPEN tansy (not signed off): 3 passed; open: spec" in out
    assert "SIGNOFF PASS src_array: 6 passed; not applicable: lef, rebuilt, goals" in out
    assert "fail glitch: 3.2 pV*s (at most 3) at ss_hot" in out


def test_missing_report_fails(case, capsys):
    (case / "runs/src_array/report.json").unlink()
    fails(case, capsys, "src_array/report.json")


def test_garbled_report_fails(case, capsys):
    path = case / "runs/tansy/report.json"
    path.write_text(path.read_text()[:2000])
    fails(case, capsys, "tansy/report.json")


def test_report_without_checks_fails(case, capsys):
    path = case / "runs/tansy/report.json"
    report = json.loads(path.read_text())
    del report["checks"]
    path.write_text(json.dumps(report))
    fails(case, capsys, "no checks")


def test_partial_run_fails(case, capsys):
    path = case / "runs/tansy/report.json"
    report = json.loads(path.read_text())
    report["verdict"], report["not_run"] = "PARTIAL", ["faults"]
    path.write_text(json.dumps(report))
    fails(case, capsys, "partial run")


def drop_line(path, text):
    lines = path.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(text)]
    assert len(kept) == len(lines) - 1
    path.write_text("".join(kept))


def replace_in_values(case, old, new):
    path = case / "runs/tansy/spec/values.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("line, says", [
    ("full_scale,ff_cold,", "row full_scale has no figure at ff_cold"),
    ("dnl,ss_hot sample 2,", "row dnl has no figure at ss_hot sample 2"),
    ("full_scale_2ma,ss_hot ibias=125.5u,",
     "row full_scale_2ma has no figure at ss_hot ibias=125.5u"),
])
def test_missing_figure_fails(case, capsys, line, says):
    drop_line(case / "runs/tansy/spec/values.csv", line)
    fails(case, capsys, says)


@pytest.mark.parametrize("old, new", [
    ("glitch,tt,0.83,", "glitch,tt,nan,"),
    ("tt ibias=125.5u,", "tt ibias=,"),
])
def test_garbled_value_or_conditions_fail(case, capsys, old, new):
    replace_in_values(case, old, new)
    fails(case, capsys, "is not a corner and a number")


def test_row_under_conditions_is_labelled_and_keeps_its_corners(capsys):
    _, out, _ = generate(CASE, capsys)
    table = rows_of(out)
    row = table["full_scale_2ma (ibias=125.5u)"]
    assert row[1:6] == ["at least 1.96, at most 2.04 mA", "transistors, extracted array",
                        "2.004 (+0.0364)", "1.972 (+0.0116)", "not run"]
    assert row[-1] == "met"


@pytest.mark.parametrize("written, says", [
    ("tt ibias=200u", "row full_scale_2ma has figures at tt ibias=200u"),
    ("tt", "row full_scale_2ma has figures at tt,"),
])
def test_figure_under_other_conditions_fails(case, capsys, written, says):
    replace_in_values(case, "full_scale_2ma,tt ibias=125.5u,", f"full_scale_2ma,{written},")
    fails(case, capsys, says)


def test_missing_value_table_fails(case, capsys):
    (case / "runs/src_array/spec/values.csv").unlink()
    fails(case, capsys, "values.csv")


def test_row_missing_from_the_run_fails(case, capsys):
    path = case / "runs/tansy/report.json"
    report = json.loads(path.read_text())
    items = report["checks"]["spec"]["items"]
    report["checks"]["spec"]["items"] = [item for item in items if item["name"] != "power"]
    path.write_text(json.dumps(report))
    fails(case, capsys, "row power is not in the spec check")


def test_row_added_since_the_run_fails(case, capsys):
    with open(case / "signoff/tansy.toml", "a") as config:
        config.write('\n[[spec]]\nname = "enable_start"\nfigure = "startup.start_ns"\n'
                     'max = 1000\nunit = "ns"\n')
    fails(case, capsys, "row enable_start is not in the spec check")


def test_limit_changed_since_the_run_fails(case, capsys):
    path = case / "signoff/tansy.limits.toml"
    path.write_text(path.read_text().replace("max = 0.3", "max = 0.25"))
    fails(case, capsys, "row dnl was judged at most 0.3")


def test_figure_unlike_the_value_table_fails(case, capsys):
    path = case / "runs/tansy/report.json"
    path.write_text(path.read_text().replace('"spec.glitch": 3.2,', '"spec.glitch": 0.83,'))
    fails(case, capsys, "row glitch: the report's figure 0.83")


def test_fill_puts_the_table_between_the_markers(tmp_path, capsys):
    document = tmp_path / "datasheet.md"
    document.write_text(f"# title\n\n{results.BEGIN}\nold table\n{results.END}\n\nafter\n")
    code = results.main([*reports(CASE), "--root", str(CASE), "--run", RUN,
                         "--fill", str(document)])
    assert code == 0
    text = document.read_text()
    assert "old table" not in text
    assert text.startswith(f"# title\n\n{results.BEGIN}\nGenerated by doc/results.py")
    assert text.endswith(f"```\n{results.END}\n\nafter\n")
    assert "| dnl |" in text


def test_fill_without_markers_fails(tmp_path, capsys):
    document = tmp_path / "datasheet.md"
    document.write_text("# title\n")
    code = results.main([*reports(CASE), "--root", str(CASE), "--run", RUN,
                         "--fill", str(document)])
    assert code == 1
    assert document.read_text() == "# title\n"
    assert "no single pair of lines" in capsys.readouterr().err


def test_fill_takes_two_documents_or_neither(tmp_path, capsys):
    first, second = tmp_path / "datasheet.md", tmp_path / "README.md"
    for document in (first, second):
        document.write_text(f"{results.BEGIN}\nold table\n{results.END}\n")
    arguments = [*reports(CASE), "--root", str(CASE), "--run", RUN]
    assert results.main([*arguments, "--fill", str(first), "--fill", str(second)]) == 0
    assert first.read_text() == second.read_text()
    assert "| dnl |" in second.read_text()

    # one document without its markers: the other is left as it was
    first.write_text(f"{results.BEGIN}\nold table\n{results.END}\n")
    second.write_text("# no markers\n")
    assert results.main([*arguments, "--fill", str(first), "--fill", str(second)]) == 1
    assert "old table" in first.read_text()
    assert "no single pair of lines" in capsys.readouterr().err


def test_command_line_exits_1_on_a_missing_report(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "results.py"),
                             str(tmp_path / "report.json"), "--root", str(CASE), "--run", RUN],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "report.json" in result.stderr


def test_same_report_twice_fails(capsys):
    tansy = reports(CASE)[0]
    code = results.main([tansy, tansy, "--root", str(CASE), "--run", RUN])
    assert code == 1
    assert "a second report of tansy" in capsys.readouterr().err


# the switching core and its own configurations

BLOCKS = ROOT / "tests" / "cases" / "results_blocks"
ALL = ("tansy", "src_array", "steer_msb", "steer_lsb", "latch_drv")
CORE_LABEL = "transistors, extracted array and switching core"


@pytest.fixture
def drawn(tmp_path):
    """The case with the switching core drawn and its three configurations run."""
    copy = tmp_path / "drawn"
    shutil.copytree(CASE, copy)
    shutil.copytree(BLOCKS, copy, dirs_exist_ok=True)
    return copy


def generate_all(root, capsys, names=ALL):
    code = results.main([str(root / "runs" / name / "report.json") for name in names]
                        + ["--root", str(root), "--run", RUN])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def legend_of(text):
    """{label: meaning} of the list under the table."""
    joined = text.replace("\n  ", " ")
    return dict(line[2:].split(": ", 1) for line in joined.splitlines() if line.startswith("- "))


def test_schematic_core_keeps_the_array_label(capsys):
    _, out, _ = generate(CASE, capsys)
    table = rows_of(out)
    for name in ("function_tt", "full_scale", "dnl", "glitch", "power", "settling"):
        assert table[name][2] == "transistors, extracted array", name
    assert legend_of(out)["transistors, extracted array"] == (
        "transistor schematics of every block with the drawn src_array extracted (C only)")
    assert CORE_LABEL not in out


def test_drawn_core_names_it_and_lists_every_configuration(drawn, capsys):
    code, out, err = generate_all(drawn, capsys)
    assert code == 0, err
    table = rows_of(out)
    for name in ("function_tt", "full_scale", "dnl", "glitch", "power", "settling"):
        assert table[name][2] == CORE_LABEL, name
    assert table["sfdr_nyquist"][2] == "model"
    assert table["array_dnl"][2] == "extracted array"
    assert "transistors, extracted array |" not in out
    assert legend_of(out)[CORE_LABEL] == (
        "transistor schematics of every block with the drawn src_array, steer_msb, steer_lsb, "
        "latch_drv_msb and latch_drv_lsb extracted (C only)")

    # corners in the order met: tt, ss_hot, ff_cold from tansy, then ss_cold
    assert table["zout_msb"] == ["zout_msb", "at least 200 kohm", "extracted steer_msb",
                                 "412.5 (+212)", "288.1 (+88.1)", "236.4 (+36.4)", "351 (+151)", "met"]
    assert table["zout_lsb"][5:] == ["3050 (-150)", "5230 (+2.03e+03)", "missed, open"]
    assert table["crossing"][2:] == ["extracted latch_drv", "86.2 (+6.2)", "83.9 (+3.9)",
                                     "88.4 (+8.4)", "81.7 (+1.7)", "met"]
    assert "reports of tansy, src_array, steer_msb, steer_lsb and latch_drv." in out.replace("\n", " ")
    for name in ALL[2:]:
        assert f"SIGNOFF {'OPEN' if name == 'steer_lsb' else 'PASS'} {name}" in out


def without_cells(root, names):
    """The tansy configuration with the [[cell]] entries of names taken out."""
    path = root / "signoff" / "tansy.toml"
    text = path.read_text()
    for name in names:
        entry = f'[[cell]]\nname = "{name}"\nlayout = "build/gds/{name}.gds"\n\n'
        assert entry in text
        text = text.replace(entry, "")
    path.write_text(text)


@pytest.mark.parametrize("left_out, label", [
    (["latch_drv_msb", "latch_drv_lsb"], "transistors, extracted array, steer_msb and steer_lsb"),
    (["latch_drv_lsb"], "transistors, extracted array, steer_msb, steer_lsb and latch_drv_msb"),
    (["steer_msb", "steer_lsb", "latch_drv_msb", "latch_drv_lsb"], "transistors, extracted array"),
])
def test_label_follows_the_drawn_cells(drawn, capsys, left_out, label):
    without_cells(drawn, left_out)
    code, out, err = generate_all(drawn, capsys)
    assert code == 0, err
    assert rows_of(out)["glitch"][2] == label
    assert CORE_LABEL not in out


def test_a_layout_taken_away_is_not_drawn(drawn, capsys):
    path = drawn / "signoff" / "tansy.toml"
    path.write_text(path.read_text().replace('layout = "build/gds/steer_lsb.gds"', 'layout = ""'))
    _, out, _ = generate_all(drawn, capsys)
    assert rows_of(out)["glitch"][2] == (
        "transistors, extracted array, steer_msb, latch_drv_msb and latch_drv_lsb")


def test_resistance_extraction_is_named(drawn, capsys):
    path = drawn / "signoff" / "tansy.toml"
    path.write_text(path.read_text().replace('layout = "build/gds/steer_msb.gds"',
                                             'layout = "build/gds/steer_msb.gds"\nparasitics = "rc"'))
    _, out, _ = generate_all(drawn, capsys)
    assert legend_of(out)[CORE_LABEL] == (
        "transistor schematics of every block with the drawn src_array (C only), steer_msb (R and "
        "C), steer_lsb (C only), latch_drv_msb (C only) and latch_drv_lsb (C only) extracted")


@pytest.mark.parametrize("missing", ["steer_msb", "latch_drv", "src_array"])
def test_missing_configuration_report_fails(drawn, capsys, missing):
    code, out, err = generate_all(drawn, capsys, [name for name in ALL if name != missing])
    assert code == 1
    assert out == ""
    assert f"no report of {missing}:" in err


def test_configuration_added_without_its_report_fails(case, capsys):
    shutil.copy(BLOCKS / "signoff" / "steer_msb.toml", case / "signoff")
    shutil.copy(BLOCKS / "signoff" / "steer_msb.limits.toml", case / "signoff")
    fails(case, capsys, "no report of steer_msb:")


def test_block_report_unlike_its_value_table_fails(drawn, capsys):
    path = drawn / "runs" / "latch_drv" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("crossing,ss_cold,81.7,", "crossing,ss_cold,79.7,"))
    code, out, err = generate_all(drawn, capsys)
    assert code == 1
    assert "row crossing: the report's figure 81.7" in err


def test_array_alone_with_resistance_keeps_its_label(case, capsys):
    with open(case / "signoff/tansy.toml", "a") as config:
        config.write('\n[[cell]]\nname = "src_array"\nlayout = "build/gds/src_array.gds"\n'
                     'parasitics = "rc"\n')
    code, out, err = generate(case, capsys)
    assert code == 0, err
    assert rows_of(out)["glitch"][2] == "transistors, extracted array"
    assert legend_of(out)["transistors, extracted array"] == (
        "transistor schematics of every block with the drawn src_array extracted (R and C)")
