"""The settling residual of twiga/residual.py on run logs with known steps."""

import pytest

from twiga import residual

CASES = residual.Path(__file__).resolve().parent / "cases" / "residual"


def log(steering, bank, extra=""):
    return ("DET at strobes 1 to 7 V: 0.3 0.3 0.3 0.3 0.3 0.3 0.3\n"
            f"judged steering steps codes 0 to 3 mV: {' '.join(map(str, steering))}\n"
            f"judged bank steps units 2 1 and 0 at codes 1 to 3 mV: {' '.join(map(str, bank))}\n" + extra)


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reads_a_tester_log():
    steps = residual.read_steps(CASES / "testmode_ss_hot.log")
    assert steps == pytest.approx([2.9467, -71.1608, -85.2875, -74.0633, 41.6464, 14.3674, 9.3247])


def test_known_residuals(tmp_path):
    paced = [12.0, 7.0, 16.0, 33.0, 38.0, 18.0, 14.0]
    normal = [12.1, 6.9, 16.0, 33.5, 38.0, 17.8, 14.0]
    figures = residual.compare(normal, paced)
    assert figures["residual"] == pytest.approx([0.1, -0.1, 0.0, 0.5, 0.0, -0.2, 0.0])
    assert figures["worst_mv"] == pytest.approx(0.5)
    assert figures["smallest_mv"] == pytest.approx(7.0)
    assert figures["limit_mv"] == pytest.approx(0.7)
    assert figures["met"]


@pytest.mark.parametrize("first, second", [(0.3, -1.2), (-1.2, 0.3)])
def test_the_worst_is_the_largest_in_size_either_way(first, second):
    paced = [10.0] * 7
    normal = [10.0 + first, 10.0, 10.0 + second, 10.0, 10.0, 10.0, 10.0]
    figures = residual.compare(normal, paced)
    assert figures["worst_mv"] == pytest.approx(-1.2)
    assert not figures["met"]  # 1.2 mV against 0.1 of 10 mV


def test_the_limit_comes_from_the_settled_run():
    paced = [10.0, 5.0, 10.0, 10.0, 10.0, 10.0, 10.0]
    normal = [10.0, 5.4, 10.0, 10.0, 10.0, 10.0, 10.0]
    figures = residual.compare(normal, paced)
    assert figures["limit_mv"] == pytest.approx(0.5)
    assert figures["met"]
    short = [10.0, -80.0, 10.0, 10.0, 10.0, 10.0, 10.0]  # a strobe long before DET has settled
    figures = residual.compare(short, paced)
    assert figures["worst_mv"] == pytest.approx(-85.0) and not figures["met"]


def test_a_zero_step_has_no_limit():
    with pytest.raises(residual.ResidualError, match="not a healthy step"):
        residual.compare([10.0] * 7, [10.0, 0.0, 10, 10, 10, 10, 10])


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(residual.ResidualError, match="no such run log"):
        residual.read_steps(tmp_path / "run.log")


def test_a_cut_log_fails(tmp_path):
    path = write(tmp_path, "run.log", log([1, 2, 3, 4], [5, 6, 7]).splitlines(True)[0] +
                 log([1, 2, 3, 4], [5, 6, 7]).splitlines(True)[1])
    with pytest.raises(residual.ResidualError, match="no 'judged bank steps' line"):
        residual.read_steps(path)


@pytest.mark.parametrize("steering, bank", [([1, 2, 3], [5, 6, 7]), ([1, 2, 3, 4], [5, 6, 7, 8]),
                                            ([1, 2, "x", 4], [5, 6, 7]), ([1, 2, 3, 4], [5, "nan", 7])])
def test_a_garbled_line_fails(tmp_path, steering, bank):
    with pytest.raises(residual.ResidualError):
        residual.read_steps(write(tmp_path, "run.log", log(steering, bank)))


def test_a_repeated_line_fails(tmp_path):
    text = log([1, 2, 3, 4], [5, 6, 7])
    with pytest.raises(residual.ResidualError, match="second"):
        residual.read_steps(write(tmp_path, "run.log", text + text))


def test_main_writes_the_table_and_fails_on_a_miss(tmp_path):
    for run, folder, steps in (("normal", "testmode", [10.0, 7.0, 10, 10, 10, 10, 10]),
                               ("paced", "testmode_paced", [10.0, 7.0, 10, 10, 10, 10, 10.9])):
        path = tmp_path / run / "spec" / folder / "tt" / "run.log"
        path.parent.mkdir(parents=True)
        path.write_text(log(steps[:4], steps[4:]))
    out = tmp_path / "residual.md"
    assert residual.main(["--normal", str(tmp_path / "normal"), "--paced", str(tmp_path / "paced"),
                          "--corners", "tt", "--out", str(out)]) == 1
    text = out.read_text()
    assert "| tt | unit 0 | 10.000 | 10.900 | -0.900 |" in text
    assert "| tt | -0.900 | 0.700 | no |" in text
