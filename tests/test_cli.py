"""Command line tests."""

import json

from doorstep import cli


def test_size_and_draw(tmp_path, capsys):
    print("sizing and drawing the VGA cell case")
    assert cli.main(["size", "tests/cases/layouts/vga_cells.toml", "--out", str(tmp_path)]) == 0
    sized = json.loads((tmp_path / "sizing.json").read_text())
    assert set(sized["cells"]) == {"vga_pair", "vga_tail"}
    assert (tmp_path / "cells.spice").is_file()
    assert cli.main(["draw", str(tmp_path / "sizing.json"), "--out", str(tmp_path / "gds")]) == 0
    assert (tmp_path / "gds" / "vga_pair.gds").is_file()
    assert (tmp_path / "gds" / "vga_tail.gds").is_file()


def test_missing_layout_fails(tmp_path, capsys):
    assert cli.main(["size", str(tmp_path / "absent.toml"), "--out", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_missing_sizing_fails(tmp_path, capsys):
    assert cli.main(["draw", str(tmp_path / "absent.json"), "--out", str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("doorstep draw:")


def test_garbled_sizing_fails(tmp_path, capsys):
    path = tmp_path / "sizing.json"
    path.write_text('{"cells": {"vga_pair": ')
    assert cli.main(["draw", str(path), "--out", str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("doorstep draw:")
