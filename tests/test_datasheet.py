# ======================================================================
# test_datasheet.py  Datasheet tables and plots from a sign-off run
# ======================================================================

import shutil

import numpy as np
import pytest

from lardiff.datasheet import (DatasheetError, electrical_lines, generate, load_specification,
                               parse_where, read_values)
from lardiff.plots import (PlotError, make_spectrum, plot_spectrum, point_folders, read_response,
                           read_voc_f, tone_spectrum)
from lardiff.rawfile import read_tone

from conftest import CASES, F0, HD3_DBC, REPO

LIMITS = "tests/cases/datasheet_limits.toml"
CONFIG = "tests/cases/datasheet_config.toml"
VALUES = CASES / "datasheet_values.csv"
TABLE  = CASES / "datasheet_table.md"
RUN    = "test-run"

ELECTRICAL = ["Parameter", "Conditions", "Min", "Typ", "Max", "Limit", "Unit", "View", "Run"]
RESULTS    = ["Row", "Limit", "Worst", "Where", "View", "Run", "Status"]


@pytest.fixture(autouse=True)
def from_repository(monkeypatch):
    monkeypatch.chdir(REPO)


@pytest.fixture
def specification():
    return load_specification(LIMITS, CONFIG)


@pytest.fixture
def documents(tmp_path):
    sheet = tmp_path / "sheet.md"
    readme = tmp_path / "readme.md"
    shutil.copy(CASES / "datasheet_sheet.md", sheet)
    shutil.copy(CASES / "datasheet_readme.md", readme)
    return sheet, readme


def electrical(specification, values_path=VALUES):
    values = read_values(values_path, specification)
    return [dict(zip(ELECTRICAL, line)) for line in electrical_lines(specification, values, RUN)]


def line_of(lines, parameter, mode=None):
    found = [line for line in lines if line["Parameter"] == parameter
             and (mode is None or line["Conditions"].startswith(mode))]
    assert len(found) == 1, f"{parameter} {mode}: {len(found)} lines"
    return found[0]


def region_rows(text, header):
    """Rows of the markdown table under the given header, as dicts."""
    lines = text.splitlines()
    start = lines.index("| " + " | ".join(header) + " |")
    rows = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        rows.append(dict(zip(header, [cell.strip() for cell in line.strip("|").split(" | ")])))
    return rows


def edited_values(tmp_path, change):
    path = tmp_path / "values.csv"
    path.write_text(change(VALUES.read_text()))
    return path


def run_generator(command, values, sheet, readme=None, table=TABLE):
    arguments = ["--values", values, "--limits", LIMITS, "--config", CONFIG,
                 "--run", RUN, "--datasheet", sheet]
    if readme is not None:
        arguments += ["--readme", readme, "--table", table]
    return command("lardiff.datasheet", *arguments)


# ----------------------------------------------------------------------
# Operating conditions
# ----------------------------------------------------------------------

def test_conditions_as_written(specification, documents):
    sheet, _ = documents
    generate(VALUES, LIMITS, CONFIG, RUN, sheet)
    header = ["Corner", "Process", "VDD (V)", "Temperature (C)", "Passives", "VDDD (V)"]
    rows = region_rows(sheet.read_text(), header)
    assert [row["Corner"] for row in rows] == ["tt", "ss_cold", "ff_hot"]
    assert rows[0] == dict(zip(header, ["tt", "tt", "3.30", "27", "typical", "1.2"]))
    assert rows[1]["VDD (V)"] == "3.0" and rows[1]["Temperature (C)"] == "-40"
    assert rows[1]["Passives"] == "wcs"
    assert rows[2]["Passives"] == "res bcs, cap bcs, hbt wcs"
    assert rows[2]["VDDD (V)"] == "1.32"


# ----------------------------------------------------------------------
# Electrical characteristics
# ----------------------------------------------------------------------

@pytest.mark.parametrize("parameter, mode, least, typical, greatest", [
    ("HD3, slow mode", "slow", "-85", "-85", "-65.5"),            # worst first
    ("HD3, fast mode", "fast", "-95", "-95", "-72.25"),           # worst last
    ("Closed-loop bandwidth, slow mode", "slow", "2.5", "4.4", "6.5"),
    ("Closed-loop bandwidth, fast mode", "fast", "12.5", "25", "34"),
    ("Differential gain", "slow", "1.95", "1.997", "2.001"),
    ("Differential gain", "fast", "1.998", "1.998", "2.052"),
])
def test_min_typ_max_either_order(specification, parameter, mode, least, typical, greatest):
    line = line_of(electrical(specification), parameter, mode)
    assert (line["Min"], line["Typ"], line["Max"]) == (least, typical, greatest)


def test_typ_is_the_tt_value_not_the_middle(specification):
    line = line_of(electrical(specification), "HD3, slow mode")
    assert line["Typ"] == "-85"
    assert line["Typ"] != "-75"


@pytest.mark.parametrize("mode, worst", [("slow", "worst of 6 is tt sample 1"),
                                         ("fast", "worst of 6 is ss_cold sample 3")])
def test_worst_sample_either_order(specification, mode, worst):
    line = line_of(electrical(specification), "DC |Voc - VCM| in every sample", mode)
    assert line["Conditions"].endswith(worst)
    assert "3 samples at each" in line["Conditions"]
    assert line["Typ"] == ""


def test_worst_sample_follows_a_min_limit(specification, tmp_path):
    def lower_limit(text):
        return text.replace('max     = 1e1', 'min     = 0.1')
    limits = tmp_path / "limits.toml"
    limits.write_text(lower_limit((CASES / "datasheet_limits.toml").read_text()))
    config = tmp_path / "config.toml"
    config.write_text((CASES / "datasheet_config.toml").read_text().replace(LIMITS, str(limits)))
    changed = load_specification(limits, config)
    line = line_of(electrical(changed), "DC |Voc - VCM| in every sample", "fast")
    assert line["Conditions"].endswith("worst of 6 is tt sample 1")
    assert line["Limit"] == "at least 0.1"


def test_mean_row_gives_pass_count(specification):
    line = line_of(electrical(specification), "Share of passing samples")
    assert line["Conditions"] == "slow mode, ss_cold, mean of 4 samples (3 pass)"
    assert (line["Min"], line["Max"]) == ("0.75", "0.75")


def test_single_typical_value(specification):
    line = line_of(electrical(specification), "Supply current, slow mode")
    assert (line["Min"], line["Typ"], line["Max"]) == ("", "55.5", "")
    assert line["Conditions"] == "slow mode, tt"


@pytest.mark.parametrize("parameter, limit", [("Differential gain", "at least 1.940, at most 2.06"),
                                              ("HD3, slow mode", "at most -60.0"),
                                              ("HD3, fast mode", "at most -60"),
                                              ("DC |Voc - VCM| in every sample", "at most 1e1"),
                                              ("Supply current, slow mode", "at most 150")])
def test_limits_as_written(specification, parameter, limit):
    lines = [line for line in electrical(specification) if line["Parameter"] == parameter]
    assert lines and all(line["Limit"] == limit for line in lines)


def test_unmeasured_rows_are_listed(specification):
    lines = [line for line in electrical(specification) if line["Parameter"] == "SFDR of the model"]
    assert [line["Conditions"] for line in lines] == ["slow mode, all corners", "fast mode, all corners"]
    assert all(line["Typ"] == "not measured" and line["View"] == "model" for line in lines)


def test_missing_corner_is_named(specification):
    line = line_of(electrical(specification), "Recovery after MODE toggles", "fast")
    assert line["Conditions"] == "fast mode, tt, ss_cold, not measured at ff_hot"


def test_view_and_run(specification):
    lines = electrical(specification)
    transistor = [line for line in lines if line["Parameter"] != "SFDR of the model"]
    assert {line["View"] for line in transistor} == {"extracted core"}
    assert {line["Run"] for line in lines} == {RUN}


def test_project_rows_follow_the_limits(specification):
    names = [row.name for row in specification.rows]
    assert names[-1] == "mode_toggle" and names[0] == "gain"


# ----------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------

@pytest.mark.parametrize("text, sample, statistic", [("ss_cold mode=0 sample 16", 16, None),
                                                     ("tt mode=0 vddd=0", None, None),
                                                     ("ss_cold mode=0, mean of 20 samples", None, "mean")])
def test_points(text, sample, statistic):
    where = parse_where(text, ["tt", "ss_cold"])
    assert (where.mode, where.sample, where.statistic) == (0, sample, statistic)


@pytest.mark.parametrize("text", ["ss_cold mode=0 sampel 16", "ss_cold, mode=0", "", "nokit mode=1"])
def test_unreadable_points_fail(text):
    with pytest.raises(DatasheetError):
        parse_where(text, ["tt", "ss_cold"])


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------

def test_missing_column_fails(specification, tmp_path):
    path = edited_values(tmp_path, lambda text: "\n".join(
        ",".join(line.split(",")[:-1]) for line in text.splitlines()))
    with pytest.raises(DatasheetError, match="missing column netlist"):
        read_values(path, specification)


@pytest.mark.parametrize("garbled, message", [
    ("hd3_fast,tt mode=1,-95 dBc,dBc,schematic", "value"),
    ("hd3_fast,tt mode=1,nan,dBc,schematic", "not finite"),
    ("hd3_fast,tt mode=1,-95,dBc", "fields"),
    ("hd3_fast,tt mode=1 sampel 3,-95,dBc,schematic", "cannot read the point"),
    ("hd3_fast,tt mode=2,-95,dBc,schematic", "mode=2"),
    ("hd3_fast,tt mode=1,-95,mV,schematic", "unit"),
    ("voc_dc,tt mode=1,0.4,mV,schematic", "samples"),
    ('hd3_fast,"tt mode=1,-95,dBc,schematic', "garbled|fields"),
])
def test_garbled_line_fails(specification, tmp_path, garbled, message):
    path = edited_values(tmp_path, lambda text: text.replace("hd3_fast,tt mode=1,-95,dBc,schematic", garbled))
    with pytest.raises(DatasheetError, match=message):
        read_values(path, specification)


def test_unknown_row_fails(specification, tmp_path):
    path = edited_values(tmp_path, lambda text: text + "hd5_fast,tt mode=1,-99,dBc,schematic\n")
    with pytest.raises(DatasheetError, match="hd5_fast"):
        read_values(path, specification)


def test_header_only_fails(specification, tmp_path):
    path = edited_values(tmp_path, lambda text: text.splitlines()[0] + "\n")
    with pytest.raises(DatasheetError, match="no values"):
        read_values(path, specification)


def test_config_without_the_limits_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text((CASES / "datasheet_config.toml").read_text().replace(LIMITS, "signoff/nokit.limits.toml"))
    with pytest.raises(DatasheetError, match="does not include"):
        load_specification(LIMITS, config)


# ----------------------------------------------------------------------
# Documents
# ----------------------------------------------------------------------

def test_regions_rewritten_prose_kept(command, documents):
    sheet, readme = documents
    result = run_generator(command, VALUES, sheet, readme)
    assert result.returncode == 0, result.stderr

    text = sheet.read_text()
    assert "stale conditions" not in text
    assert text.startswith((CASES / "datasheet_sheet.md").read_text().split("<!--")[0])
    assert text.endswith("<!-- end generated -->\n\nClosing paragraph, which stays as written.\n")
    assert len(region_rows(text, ELECTRICAL)) == 14

    results = {row["Row"]: row for row in region_rows(readme.read_text(), RESULTS)}
    assert results["gain"]["Worst"] == "2.052" and results["gain"]["Where"] == "ff_hot, fast mode"
    assert results["voc_dc"]["Where"] == "ss_cold, fast mode, sample 3"
    assert results["mc_yield"]["Status"] == "not met on the schematic"
    assert results["sfdr_model"]["Worst"] == "not measured"
    assert results["mode_toggle (project)"]["Worst"] == "0.97"

    first = (sheet.read_text(), readme.read_text())
    assert run_generator(command, VALUES, sheet, readme).returncode == 0
    assert (sheet.read_text(), readme.read_text()) == first


@pytest.mark.parametrize("broken", ["sheet", "readme"])
def test_missing_marker_leaves_files_unchanged(command, documents, broken):
    sheet, readme = documents
    target = sheet if broken == "sheet" else readme
    target.write_text(target.read_text().replace("<!-- end generated -->\n", "", 1))
    before = (sheet.read_text(), readme.read_text())

    result = run_generator(command, VALUES, sheet, readme)
    assert result.returncode == 1
    assert "no end marker" in result.stderr
    assert (sheet.read_text(), readme.read_text()) == before


def test_absent_region_fails(command, documents):
    sheet, _ = documents
    region = "<!-- generated by lardiff.datasheet: electrical -->\n<!-- end generated -->\n"
    sheet.write_text(sheet.read_text().replace(region, ""))
    before = sheet.read_text()
    result = run_generator(command, VALUES, sheet)
    assert result.returncode == 1
    assert "electrical" in result.stderr
    assert sheet.read_text() == before


def test_bad_values_leave_files_unchanged(command, documents, tmp_path):
    sheet, readme = documents
    before = (sheet.read_text(), readme.read_text())
    path = edited_values(tmp_path, lambda text: text + "hd5_fast,tt mode=1,-99,dBc,schematic\n")
    result = run_generator(command, path, sheet, readme)
    assert result.returncode == 1 and "hd5_fast" in result.stderr
    assert (sheet.read_text(), readme.read_text()) == before


@pytest.mark.parametrize("missing", ["values", "datasheet", "table"])
def test_missing_file_fails(command, documents, tmp_path, missing):
    sheet, readme = documents
    values = tmp_path / "absent.csv" if missing == "values" else VALUES
    table = tmp_path / "absent.md" if missing == "table" else TABLE
    if missing == "datasheet":
        sheet = tmp_path / "absent.md"
    result = run_generator(command, values, sheet, readme, table)
    assert result.returncode == 1
    assert "absent" in result.stderr


# ----------------------------------------------------------------------
# Plot inputs
# ----------------------------------------------------------------------

def test_spectrum_of_known_tones(make_tone, write_raw):
    record = read_tone(write_raw(make_tone(periods=4, points=200)))
    frequency, dbc = tone_spectrum(record, F0, 3)
    assert frequency[3] == pytest.approx(F0)
    assert frequency[9] == pytest.approx(3 * F0)
    assert dbc[3] == pytest.approx(0.0, abs=1e-9)
    assert dbc[9] == pytest.approx(HD3_DBC, abs=0.01)
    assert dbc[6] == pytest.approx(-80.0, abs=0.01)


def test_spectrum_tracks_hd3(make_tone, write_raw):
    record = read_tone(write_raw(make_tone(periods=4, points=200, hd3_dbc=-72.0)))
    _, dbc = tone_spectrum(record, F0, 3)
    assert dbc[9] == pytest.approx(-72.0, abs=0.01)


def test_response_reader():
    frequency, gain = read_response(CASES / "datasheet_ac_response.txt")
    assert len(frequency) == 25 and frequency[0] == pytest.approx(1e3)
    assert gain[0] == pytest.approx(20 * np.log10(2), abs=1e-3)


@pytest.mark.parametrize("text, message", [("1e3 6.0\n1e4\n", "line 2"),
                                           ("1e3 6.0\n1e4 abc\n", "line 2"),
                                           ("1e4 6.0\n1e3 5.0\n", "rising"),
                                           ("frequency gain_db\n1e3 6.0\n", "1 point"),
                                           ("", "0 point")])
def test_garbled_response_fails(tmp_path, text, message):
    path = tmp_path / "ac_response.txt"
    path.write_text(text)
    with pytest.raises(PlotError, match=message):
        read_response(path)


@pytest.mark.parametrize("text", ["gain = 1.99\n", "voc_f_mv = 0.2\nvoc_f_mv = 0.3\n", "voc_f_mv = low\n"])
def test_garbled_post_log_fails(tmp_path, text):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(PlotError):
        read_voc_f(path)


def test_folders_take_the_longest_corner(tmp_path):
    for name in ["ss_hot_mode_0", "ss_hot_bcs_mode_0", "ss_cold_mode_0.0_sample_7"]:
        (tmp_path / name).mkdir()
    points = point_folders(tmp_path, ["ss_hot", "ss_hot_bcs", "ss_cold"])
    assert set(points) == {("ss_hot", 0, None), ("ss_hot_bcs", 0, None), ("ss_cold", 0, 7)}


def test_folder_of_unknown_corner_fails(tmp_path):
    (tmp_path / "nokit_mode_0").mkdir()
    with pytest.raises(PlotError, match="no known corner"):
        point_folders(tmp_path, ["tt"])


# ----------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------

def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")


@pytest.fixture
def run_folder(tmp_path, make_tone, write_raw):
    spec = tmp_path / "run" / "spec"
    (spec).mkdir(parents=True)
    shutil.copy(VALUES, spec / "values.csv")
    for sample in range(1, 5):
        folder = spec / "mc" / f"ss_cold_mode_0_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"hd3_dbc = -90\nvoc_f_mv = {0.1 * sample:g}\npass = 1\n")
    for mode, hd3 in ((0, -70.0), (1, -90.0)):
        (spec / "tone" / f"tt_mode_{mode}").mkdir(parents=True)
        write_raw(make_tone(periods=4, points=200, hd3_dbc=hd3), name=f"run/spec/tone/tt_mode_{mode}/tone.raw")
    for corner in ("tt", "ss_cold", "ff_hot"):
        for mode in (0, 1):
            folder = spec / "ac" / f"{corner}_mode_{mode}"
            folder.mkdir(parents=True)
            shutil.copy(CASES / "datasheet_ac_response.txt", folder / "ac_response.txt")
    (spec / "model" / "tt_mode_1").mkdir(parents=True)
    write_raw(make_tone(periods=200, points=40, hd3_dbc=-80.0), name="run/spec/model/tt_mode_1/model_tone.raw")
    return tmp_path / "run"


def plot_command(command, run_folder, out, *plots):
    chosen = [word for plot in plots for word in ("--plot", plot)]
    return command("lardiff.plots", run_folder, "--out", out, "--run", RUN,
                   "--limits", LIMITS, "--config", CONFIG, *chosen)


def test_every_plot_drawn(command, run_folder, tmp_path):
    out = tmp_path / "out"
    result = plot_command(command, run_folder, out)
    assert result.returncode == 0, result.stderr
    names = sorted(path.name for path in out.glob("*.png"))
    assert names == ["closed-loop-response.png", "model-spectrum-fast.png", "tone-spectrum-fast.png",
                     "tone-spectrum-slow.png", "voc-dc-spread.png", "voc-f-spread.png"]
    for path in out.glob("*.png"):
        assert png_size(path) == (640, 400)
        assert path.stat().st_size < 80_000


def test_missing_input_fails_others_drawn(command, run_folder, tmp_path):
    (run_folder / "spec" / "ac" / "ff_hot_mode_1" / "ac_response.txt").unlink()
    out = tmp_path / "out"
    result = plot_command(command, run_folder, out)
    assert result.returncode == 1
    assert "ff_hot_mode_1/ac_response.txt" in result.stderr
    assert not (out / "closed-loop-response.png").exists()
    assert (out / "voc-dc-spread.png").exists()


def test_missing_sample_fails(command, run_folder, tmp_path):
    shutil.rmtree(run_folder / "spec" / "mc" / "ss_cold_mode_0_sample_3")
    result = plot_command(command, run_folder, tmp_path / "out", "voc_f")
    assert result.returncode == 1
    assert "sample 3" in result.stderr


def test_spectrum_plot_names_its_hd3(specification, run_folder, tmp_path):
    paths = make_spectrum(run_folder, specification, tmp_path, RUN)
    assert [path.name for path in paths] == ["tone-spectrum-fast.png", "tone-spectrum-slow.png"]


def test_spectrum_from_arrays(tmp_path):
    frequency = np.arange(0, 2001) * 5e3
    dbc = np.full(len(frequency), -140.0)
    dbc[20] = 0.0
    dbc[60] = -75.0
    path = plot_spectrum(frequency, dbc, tmp_path / "model.png", title="Model spectrum",
                         run=RUN, view="model", limit=-70.0)
    assert png_size(path) == (640, 400)


def test_spectrum_arrays_of_unequal_length_fail(tmp_path):
    with pytest.raises(PlotError):
        plot_spectrum([1e3, 2e3, 3e3], [0.0, -60.0], tmp_path / "bad.png", title="bad", run=RUN, view="model")


def test_runs_at_other_parameters_left_out(tmp_path):
    for name in ("tt_mode_0", "tt_mode_0_vicm_1.2", "tt_mode_0_vicm_2.4", "tt_mode_1_vddd_0"):
        (tmp_path / name).mkdir()
    points = point_folders(tmp_path, ["tt"])
    assert {key: folder.name for key, folder in points.items()} == {("tt", 0, None): "tt_mode_0"}


# ----------------------------------------------------------------------
# View of a bench that leaves the drawn cell out
# ----------------------------------------------------------------------

def blocks_config(tmp_path, deck):
    config = tmp_path / "config.toml"
    text = (CASES / "datasheet_config.toml").read_text()
    config.write_text(text.replace('name = "tone"\ndeck = "benches/tone.sp"',
                                   f'name = "toggle"\ndeck = "{deck}"'))
    return config


def test_bench_without_the_core_is_schematic(tmp_path):
    changed = load_specification(LIMITS, blocks_config(tmp_path, "tests/cases/datasheet_blocks.sp"))
    assert changed.benches["toggle"] == {"bias"}
    assert changed.view(changed.row("mode_toggle")) == "schematic"


def test_bench_with_the_top_cell_is_extracted(specification):
    assert specification.benches["tone"] == {"core", "bias", "fbnet"}
    assert specification.view(specification.row("mode_toggle")) == "extracted core"


def test_missing_deck_fails(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read bench deck"):
        load_specification(LIMITS, blocks_config(tmp_path, "tests/cases/nokit_deck.sp"))
