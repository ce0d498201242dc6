"""The view check: a regenerated view one character off its committed version fails; an equal one
passes; a view that was never committed fails."""
import subprocess

from knitphase.flow import view_equal

LEF = "MACRO tap\n  SIZE 69.630 BY 19.800 ;\nEND tap\n"


def git(root, *args):
    subprocess.run(["git", *args], cwd=root, check=True, stdout=subprocess.DEVNULL,
                   env={"GIT_AUTHOR_NAME": "t", "GIT_AUTHOR_EMAIL": "t@t", "GIT_COMMITTER_NAME": "t",
                        "GIT_COMMITTER_EMAIL": "t@t", "HOME": str(root), "PATH": "/usr/bin:/bin"})


def test_view_check_one_character_off(tmp_path):
    git(tmp_path, "init", "-q")
    lef = tmp_path / "tap.lef"
    lef.write_text(LEF)
    git(tmp_path, "add", "tap.lef")
    git(tmp_path, "commit", "-qm", "view")
    assert view_equal("tap.lef", tmp_path)                       # regenerated equal: passes
    lef.write_text(LEF.replace("69.630", "69.635"))               # one grid step off: fails
    assert not view_equal("tap.lef", tmp_path)
    lef.write_text(LEF)
    assert view_equal("tap.lef", tmp_path)
    (tmp_path / "new.lef").write_text(LEF)                        # never committed: fails
    assert not view_equal("new.lef", tmp_path)
