import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
HEADER = "temperature_c,range,ctrl,sel,mv"


# MODEL
# Same model as test_trim.py: ctrl 13, sel 19, residual -0.953125 mV at 250 mV in range 0,
# and sel 41, residual -0.4765625 mV at 125 mV in range 1.
def vbuf(temperature, ctrl, sel, range_code=0):
    vcore = 360.0 + 1.5 * ctrl + 0.1 * (ctrl - 13.3) * (temperature - 25.0)
    return vcore * ((65 if range_code == 0 else 1) + sel) / 128


def model_lines(skip=()):
    lines = []
    for temperature in (25, 65):
        for range_code in (0, 1):
            for ctrl in range(32):
                for sel in range(64):
                    if (temperature, range_code, ctrl, sel) not in skip:
                        value = vbuf(temperature, ctrl, sel, range_code)
                        lines.append(f"{temperature},{range_code},{ctrl},{sel},{value:.6f}")
    return lines


def write(path, lines, header=HEADER, newline="\n"):
    path.write_text(newline.join([header] + lines) + newline, encoding="utf-8")
    return path


def codes(csv_path, *extra):
    return subprocess.run(
        [sys.executable, "-m", "terpico.codes", "--csv", str(csv_path), *extra],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


def assert_fails(run, *words):
    assert run.returncode != 0
    assert run.stdout == ""
    lines = run.stderr.strip().splitlines()
    assert len(lines) == 1, run.stderr
    for word in words:
        assert word in lines[0], lines[0]


# KNOWN ANSWERS
def test_model_answer(tmp_path):
    run = codes(write(tmp_path / "sweep.csv", model_lines()), "--target-mv", "250")
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    assert run.stdout.splitlines() == [
        "range = 0",
        "ctrl_code = 13",
        "sel_code = 19",
        "residual_mv = -0.953",
        "tc_mv = -0.909",
    ]


def test_range1_answer(tmp_path):
    run = codes(write(tmp_path / "sweep.csv", model_lines()), "--target-mv", "125")
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    assert run.stdout.splitlines() == [
        "range = 1",
        "ctrl_code = 13",
        "sel_code = 41",
        "residual_mv = -0.477",
        "tc_mv = -0.909",
    ]


def test_range_option_overrides_the_target_range(tmp_path):
    path = write(tmp_path / "sweep.csv", model_lines())
    assert codes(path, "--target-mv", "125", "--range", "1").stdout == codes(path, "--target-mv", "125").stdout
    run = codes(path, "--target-mv", "125", "--range", "0")
    assert run.stdout.splitlines()[:3] == ["range = 0", "ctrl_code = 13", "sel_code = 0"]


def test_default_target_is_250(tmp_path):
    path = write(tmp_path / "sweep.csv", model_lines())
    assert codes(path).stdout == codes(path, "--target-mv", "250").stdout


def test_other_target(tmp_path):
    run = codes(write(tmp_path / "sweep.csv", model_lines()), "--target-mv", "200", "--range", "0")
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[:4] == ["range = 0", "ctrl_code = 13", "sel_code = 2", "residual_mv = -1.355"]


def test_other_target_needs_a_range(tmp_path):
    assert_fails(codes(write(tmp_path / "sweep.csv", model_lines()), "--target-mv", "200"),
                 "target 200 mV", "name the range")


@pytest.mark.parametrize("value", ["2", "x", "-1"])
def test_bad_range_option(tmp_path, value):
    run = codes(write(tmp_path / "sweep.csv", model_lines()), "--range", value)
    assert run.returncode != 0
    assert run.stdout == ""


def test_swapped_temperature_column(tmp_path):
    lines = []
    for line in model_lines():
        temperature, rest = line.split(",", 1)
        lines.append(f"{90 - int(temperature)},{rest}")
    run = codes(write(tmp_path / "swapped.csv", lines))
    assert run.stdout.splitlines() == [
        "range = 0",
        "ctrl_code = 13",
        "sel_code = 20",
        "residual_mv = 1.215",
        "tc_mv = 0.909",
    ]


def test_layout_variants_are_read(tmp_path):
    lines = list(reversed(model_lines()))
    lines.insert(5, "")
    lines[10] = " " + lines[10].replace(",", " , ")
    path = tmp_path / "variants.csv"
    path.write_bytes(("\ufeff" + "\r\n".join([HEADER.upper()] + lines) + "\r\n\r\n").encode("utf-8"))
    run = codes(path)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[:3] == ["range = 0", "ctrl_code = 13", "sel_code = 19"]


def tc_tie_lines(lower=18, chosen=18):
    # The drift rises 0.6 mV a code and crosses zero halfway between lower and lower + 1, so the
    # two drift -0.3 and +0.3 mV. The two differences are equal in decimal text, but in binary
    # the code that the tie rule does not choose has the smaller one. The chosen code reads
    # 284.5 mV at 25 C, on the level step's line.
    lines = []
    for ctrl in range(32):
        cold = 284.5 + 0.1 * (ctrl - chosen)
        lines += [f"25,0,{ctrl},32,{cold:.1f}", f"65,0,{ctrl},32,{cold + 0.6 * (ctrl - lower) - 0.3:.1f}"]
    return lines


@pytest.mark.parametrize("order", ["forward", "reverse"])
@pytest.mark.parametrize("lower, expected", [(18, 18), (12, 13)])   # the code nearer 16 wins
def test_ctrl_tie_through_csv(tmp_path, order, lower, expected):
    lines = tc_tie_lines(lower, expected)
    lines += [f"25,0,{expected},{sel},{250 + 3.0 * (sel - 21) + 1.5:.1f}" for sel in range(64) if sel != 32]
    if order == "reverse":
        lines.reverse()
    run = codes(write(tmp_path / "tie.csv", lines))
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == [
        "range = 0", f"ctrl_code = {expected}", "sel_code = 20", "residual_mv = -1.500",
        f"tc_mv = {-0.3 if expected == lower else 0.3:.3f}",
    ]


@pytest.mark.parametrize("order", ["forward", "reverse"])
@pytest.mark.parametrize("step_mv, offset_mv, expected, residual", [
    (3.0, 1.5, "sel_code = 39", "residual_mv = -1.500"),      # 123.5 and 126.5 mV: a tie, lower wins
    (3.0, 1.4, "sel_code = 40", "residual_mv = 1.400"),       # 123.4 and 126.4 mV: the upper is nearer
    (3.0, 1.6, "sel_code = 39", "residual_mv = -1.400"),      # 123.6 and 126.6 mV: the lower is nearer
])
def test_range1_sel_through_csv(tmp_path, order, step_mv, offset_mv, expected, residual):
    lines = tc_tie_lines() + [f"25,1,18,{sel},{125 + step_mv * (sel - 40) + offset_mv:.1f}" for sel in range(64)]
    if order == "reverse":
        lines.reverse()
    run = codes(write(tmp_path / "range1.csv", lines), "--target-mv", "125")
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[:4] == ["range = 1", "ctrl_code = 18", expected, residual]


# GARBLED FILES
@pytest.mark.parametrize("name, words", [
    ("header_wrong.csv", ["line 1", "header"]),
    ("header_missing.csv", ["line 1", "header"]),
    ("header_order.csv", ["line 1", "header"]),
    ("header_only.csv", ["no readings"]),
    ("empty.csv", ["empty"]),
    ("field_non_numeric.csv", ["line 3", "mv"]),
    ("field_nan.csv", ["line 2", "not finite"]),
    ("ctrl_non_integer.csv", ["line 3", "ctrl"]),
    ("fields_short.csv", ["line 2", "4 fields"]),
    ("fields_long.csv", ["line 2", "6 fields"]),
    ("range_missing.csv", ["line 1", "header"]),
    ("range_garbled.csv", ["line 3", "range", "one"]),
    ("range_out_of_range.csv", ["range code 2"]),
    ("ctrl_out_of_range.csv", ["ctrl code 32"]),
    ("ctrl_negative.csv", ["ctrl code -1"]),
    ("sel_out_of_range.csv", ["sel code 64"]),
    ("temperature_other.csv", ["temperature 45"]),
    ("duplicate_conflict.csv", ["twice"]),
])
def test_garbled_file(name, words):
    assert_fails(codes(CASES / name), name, *words)


def test_missing_file(tmp_path):
    assert_fails(codes(tmp_path / "absent.csv"), "cannot read")


def test_binary_file(tmp_path):
    path = tmp_path / "binary.csv"
    path.write_bytes(b"\xff\xfe\x00\x01garbage\x00")
    assert_fails(codes(path))


def test_bad_target(tmp_path):
    assert_fails(codes(write(tmp_path / "sweep.csv", model_lines()), "--target-mv", "nan"), "target")


def test_bad_row_in_full_table(tmp_path):
    lines = model_lines()
    lines[100] = lines[100].replace(",", ";")
    assert_fails(codes(write(tmp_path / "sweep.csv", lines)), "line 102", "1 fields")


def test_range_column_dropped_from_rows(tmp_path):
    lines = [",".join(line.split(",")[:1] + line.split(",")[2:]) for line in model_lines()]
    assert_fails(codes(write(tmp_path / "sweep.csv", lines)), "line 2", "4 fields")


# TESTER FLOW
# On the model the search reads these codes at 65 C: 16, 8, 12, 14 and 13 by bisection, then
# 12 to 15 about the crossing between 13 and 14.
VISITED = {8, 12, 13, 14, 15, 16}


def flow_lines(visited=VISITED, table=None):
    """Every code at 25 C, only the visited codes at 65 C, and the level step's codes."""
    skip = {(65, 0, ctrl, 32) for ctrl in range(32) if ctrl not in visited}
    skip |= {(65, range_code, ctrl, sel) for range_code in (0, 1) for ctrl in range(32) for sel in range(64) if sel != 32}
    skip |= {(temperature, 1, ctrl, sel) for temperature in (25, 65) for ctrl in range(32) for sel in range(64) if ctrl != 13}
    skip |= {(25, 0, ctrl, sel) for ctrl in range(32) for sel in range(64) if ctrl != 13 and sel != 32}
    return model_lines(skip=skip)


@pytest.mark.parametrize("target, expected", [
    ("250", ["range = 0", "ctrl_code = 13", "sel_code = 19", "residual_mv = -0.953", "tc_mv = -0.909"]),
    ("125", ["range = 1", "ctrl_code = 13", "sel_code = 41", "residual_mv = -0.477", "tc_mv = -0.909"]),
])
def test_tester_flow(tmp_path, target, expected):
    lines = flow_lines()
    assert sum(line.startswith("65,0,") and line.split(",")[3] == "32" for line in lines) == 6
    run = codes(write(tmp_path / "tester.csv", lines), "--target-mv", target)
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    assert run.stdout.splitlines() == expected


@pytest.mark.parametrize("ctrl", sorted(VISITED))
def test_tester_flow_missing_visited_code(tmp_path, ctrl):
    run = codes(write(tmp_path / "tester.csv", flow_lines(VISITED - {ctrl})))
    assert run.returncode == 1
    assert_fails(run, f"no reading at 65 C for ctrl {ctrl} (range 0, sel 32), which the ctrl search needs")


def test_tester_flow_fallback_needs_every_code(tmp_path):
    # A drift that falls from 13 to 14 is found among the visited codes, so the search
    # reads every code and stops at the first one that the tester left out
    lines = [line for line in flow_lines() if not line.startswith("65,0,14,32,")]
    cold = next(line for line in lines if line.startswith("25,0,14,32,"))
    lines.append(f"65,0,14,32,{float(cold.split(',')[4]) - 2.0:.6f}")
    run = codes(write(tmp_path / "tester.csv", lines))
    assert run.returncode == 1
    assert_fails(run, "no reading at 65 C for ctrl 0 (range 0, sel 32), which the ctrl search needs")


# INCOMPLETE FILES
@pytest.mark.parametrize("ctrl", [0, 13, 31])
def test_missing_cold_ctrl_reading(tmp_path, ctrl):
    path = write(tmp_path / "sweep.csv", model_lines(skip={(25, 0, ctrl, 32)}))
    run = codes(path)
    assert run.returncode == 1
    assert_fails(run, f"no reading at 25 C for ctrl {ctrl} (range 0, sel 32)")


@pytest.mark.parametrize("ctrl, needed", [(0, False), (7, False), (8, True), (13, True), (15, True), (17, False), (31, False)])
def test_missing_hot_ctrl_reading(tmp_path, ctrl, needed):
    run = codes(write(tmp_path / "sweep.csv", model_lines(skip={(65, 0, ctrl, 32)})))
    if needed:
        assert run.returncode == 1
        assert_fails(run, f"no reading at 65 C for ctrl {ctrl} (range 0, sel 32), which the ctrl search needs")
    else:
        assert run.returncode == 0, run.stderr
        assert run.stdout.splitlines()[:3] == ["range = 0", "ctrl_code = 13", "sel_code = 19"]


@pytest.mark.parametrize("range_code, target, sel", [(0, "250", 19), (0, "250", 20), (1, "125", 41), (1, "125", 42)])
def test_missing_sel_reading(tmp_path, range_code, target, sel):
    path = write(tmp_path / "sweep.csv", model_lines(skip={(25, range_code, 13, sel)}))
    assert_fails(codes(path, "--target-mv", target), f"range {range_code} for ctrl 13, sel {sel}, which the sel search needs")


def test_missing_unneeded_sel_reading_is_fine(tmp_path):
    skip = {(25, 0, 13, sel) for sel in (0, 5, 40, 63)} | {(65, 0, 13, sel) for sel in range(64) if sel != 32}
    skip |= {(temperature, 1, ctrl, sel) for temperature in (25, 65) for ctrl in range(32) for sel in range(64)}
    run = codes(write(tmp_path / "sweep.csv", model_lines(skip=skip)))
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[:3] == ["range = 0", "ctrl_code = 13", "sel_code = 19"]
