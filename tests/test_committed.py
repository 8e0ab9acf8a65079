from isofeed import committed


def test_check_passes_on_the_same_report(tmp_path, capsys):
    out = tmp_path / "report.md"
    out.write_text("same\n")
    assert committed.check_or_write("kit_area", "isofeed.reports.kit_area", out, "same\n", True) == 0
    assert capsys.readouterr().err == ""


def test_check_fails_on_one_changed_character(tmp_path, capsys):
    out = tmp_path / "report.md"
    out.write_text("same\n")
    assert committed.check_or_write("kit_delay", "isofeed.reports.kit_delay", out, "sane\n", True) == 1
    error = capsys.readouterr().err
    assert error.startswith("kit_delay: ") and "out of date" in error
    assert out.read_text() == "same\n"


def test_check_fails_on_a_missing_report(tmp_path, capsys):
    assert committed.check_or_write("kit_area", "isofeed.reports.kit_area", tmp_path / "none.md", "text\n", True) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "none.md").exists()


def test_write_makes_the_folder(tmp_path, capsys):
    out = tmp_path / "doc" / "report.md"
    assert committed.check_or_write("kit_area", "isofeed.reports.kit_area", out, "text\n", False) == 0
    assert out.read_text() == "text\n"


def test_write_leaves_an_unchanged_report_alone(tmp_path, capsys):
    out = tmp_path / "report.md"
    out.write_text("same\n")
    before = out.stat().st_mtime_ns
    assert committed.check_or_write("kit_area", "isofeed.reports.kit_area", out, "same\n", False) == 0
    assert "is up to date" in capsys.readouterr().out
    assert out.stat().st_mtime_ns == before
