"""Run cache keys of whole-circuit transients."""

import hashlib

from ringclock.simulate import fingerprint


def digest(text, folder):
    result = hashlib.sha256()
    fingerprint(text, folder, result)
    return result.hexdigest()


def test_comment_lines_do_not_change_the_key(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench freq\n.subckt a x\nR1 x 0 1k\n.ends\n")
    first = digest('* point one\n.include "cells.spice"\n', tmp_path)
    (tmp_path / "cells.spice").write_text("* The cells of bench wakeup\n.subckt a x\nR1 x 0 1k\n.ends\n")
    second = digest('* point two\n.include "cells.spice"\n', tmp_path)
    assert first == second


def test_an_included_file_changes_the_key(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt a x\nR1 x 0 1k\n.ends\n")
    first = digest('.include "cells.spice"\n', tmp_path)
    (tmp_path / "cells.spice").write_text(".subckt a x\nR1 x 0 2k\n.ends\n")
    assert digest('.include "cells.spice"\n', tmp_path) != first


def test_nested_includes_are_followed(tmp_path):
    (tmp_path / "inner.spice").write_text("R1 x 0 1k\n")
    (tmp_path / "outer.spice").write_text('.include "inner.spice"\n')
    first = digest('.include "outer.spice"\n', tmp_path)
    (tmp_path / "inner.spice").write_text("R1 x 0 3k\n")
    assert digest('.include "outer.spice"\n', tmp_path) != first
