"""The main job: every view of every signed-off cell."""

from hingecells.build import main, signed_off


def test_build_writes_every_view(tmp_path):
    assert main(["--out", str(tmp_path / "build"), "--views", str(tmp_path / "views")]) == 0
    for cell in signed_off():
        for kind, suffix in (("gds", "gds"), ("spice", "spice"), ("lef", "lef")):
            assert (tmp_path / "build" / kind / f"{cell.name}.{suffix}").stat().st_size > 0
        for kind in ("spice", "lef"):
            assert (tmp_path / "views" / kind / f"{cell.name}.{kind}").is_file()
