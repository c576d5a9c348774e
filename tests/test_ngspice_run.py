"""agrelle.ngspice.run: ngspice is started by spicelib's NGspiceSimulator, and every failure raises.

What runs: small kit-free decks (a resistor divider, an RC transient), each in its own run folder
through agrelle.ngspice.run, plus pure log_errors cases. The kit's .spiceinit is copied into each run
folder, so PDK must name the kit (PDK=ihp-sg13g2; PDK_ROOT from the environment)."""
from __future__ import annotations

import pytest
import spicelib.simulators.ngspice_simulator as spicelib_ngspice

from agrelle import ngspice
from agrelle.paths import KitError, run_dir


@pytest.fixture(autouse=True)
def _kit_env(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


def _plain_deck(out: str, vec: str = "v(b)") -> str:
    # an op plot's scale is its first vector (v(a) here), which ngspice writes anyway: name another
    return ("* kit-free deck\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nset filetype=binary\nop\n"
            f"write {out} {vec}\nquit\n.endc\n.end\n")


def test_spicelib_builds_the_command_line(monkeypatch):
    seen = []
    real = spicelib_ngspice.run_function

    def record(cmd, **kw):
        seen.append((list(cmd), kw))
        return real(cmd, **kw)
    monkeypatch.setattr(spicelib_ngspice, "run_function", record)
    rd = run_dir("tests", "ngspice_cmdline")
    log = ngspice.run(_plain_deck("a.raw"), rd, "deck", outputs=("a.raw",))
    assert len(seen) == 1
    cmd, kw = seen[0]
    deck = (rd / "deck.cir").resolve()
    # what NGspiceSimulator.run() builds: exe, then -b -o <deck>.log -r <deck>.raw <deck>; no
    # `-D ngbehavior=...` (compatibility mode None); ngspice behind `env PDK=... OMP_NUM_THREADS=1`
    assert cmd[-6:] == ["-b", "-o", deck.with_suffix(".log").as_posix(), "-r",
                        deck.with_suffix(".raw").as_posix(), deck.as_posix()]
    assert cmd[1:3] == ["PDK=ihp-sg13g2", "OMP_NUM_THREADS=1"]
    assert cmd[3] == spicelib_ngspice.NGspiceSimulator.spice_exe[-1]
    assert "-D" not in cmd and not any("ngbehavior" in c for c in cmd)
    assert kw["cwd"] == rd.resolve() and kw["timeout"] == 1800
    assert "No compatibility mode selected" in log
    assert (rd / "deck.exe.log").is_file()          # spicelib's exe_log: ngspice's stdout/stderr
    assert "set num_threads=1" in (rd / ".spiceinit").read_text()
    (p,) = ngspice.read_raw(rd / "a.raw", names=["v(b)"], plots=1)
    assert p.vec("v(b)")[0] == pytest.approx(0.5, rel=1e-12)
    # spicelib's own class keeps its default compatibility mode
    assert spicelib_ngspice.NGspiceSimulator._compatibility_mode == "kiltpsa"


def test_exit_zero_with_error_line_still_raises():
    rd = run_dir("tests", "ngspice_exit0_error")
    deck = _plain_deck("x.raw", "v(nonexist)")
    ngspice.prepare(rd)
    (rd / "raw_check.cir").write_text(deck)
    # spicelib reports exit code 0 for this deck although ngspice printed an error
    rc = ngspice.simulator().run((rd / "raw_check.cir").resolve(), cwd=rd.resolve(), exe_log=True)
    log = (rd / "raw_check.log").read_text()
    assert rc == 0 and "Error during 'write'" in log and "not available" in log
    with pytest.raises(ngspice.SimError, match="not available"):
        ngspice.run(deck, rd, "deck")


def test_nonzero_exit_raises():
    rd = run_dir("tests", "ngspice_exit1")
    deck = "* missing include\n.include /nonexistent/agrelle_none.spi\nR1 a 0 1k\nV1 a 0 1\n.end\n"
    with pytest.raises(ngspice.SimError, match="ngspice exit 1"):
        ngspice.run(deck, rd, "deck")


def test_missing_output_raises():
    rd = run_dir("tests", "ngspice_missing_output")
    ngspice.run(_plain_deck("x.raw"), rd, "ok", outputs=("x.raw",))   # the deck itself is fine
    with pytest.raises(ngspice.SimError, match="did not write"):
        ngspice.run(_plain_deck("x.raw"), rd, "missing", outputs=("y.raw",))


def test_output_named_like_spicelibs_files_refused():
    rd = run_dir("tests", "ngspice_clash")
    for o in ("deck.raw", "deck.log", "deck.exe.log"):
        with pytest.raises(ngspice.SimError, match="collide"):
            ngspice.run(_plain_deck(o), rd, "deck", outputs=(o,))


def test_floating_node_warning_raises():
    # ngspice 45 prints "Warning: singular matrix:  check node c" and exits 0
    rd = run_dir("tests", "ngspice_floating_node")
    deck = ("* floating node\nR1 a b 1k\nC1 b c 1p\nV1 a 0 1\n.control\nset filetype=binary\nop\n"
            "write x.raw v(a)\nquit\n.endc\n.end\n")
    with pytest.raises(ngspice.SimError, match="singular matrix"):
        ngspice.run(deck, rd, "deck", outputs=("x.raw",))


def test_quit_stops_the_second_pass_that_spicelibs_rawfile_starts():
    """spicelib always passes -r <deck>.raw; ngspice in batch mode then runs the deck's analyses again
    after the control section unless the control section ends with quit."""
    body = ("* rc transient\nV1 in 0 dc 0 sin(0 1 1e9)\nR1 in out 1k\nC1 out 0 1p\n.tran 10p 2n\n"
            ".control\nset filetype=binary\nrun\nwrite t.raw v(out)\n{quit}.endc\n.end\n")
    rd = run_dir("tests", "ngspice_second_pass")
    log = ngspice.run(body.format(quit=""), rd, "noquit", outputs=("t.raw",))
    assert log.count("Initial Transient Solution") == 2 and (rd / "noquit.raw").is_file()
    log = ngspice.run(body.format(quit="quit\n"), rd, "quit", outputs=("t.raw",))
    assert log.count("Initial Transient Solution") == 1 and not (rd / "quit.raw").exists()


def test_hung_run_reaching_the_guard_fails():
    # 1e12 time steps cannot finish within the 2 s guard: reaching it must raise, never return
    rd = run_dir("tests", "ngspice_guard")
    deck = ("* long\nV1 in 0 dc 0 sin(0 1 1e9)\nR1 in out 1k\nC1 out 0 1p\n.control\n"
            "tran 1p 1\nquit\n.endc\n.end\n")
    with pytest.raises(ngspice.SimError, match="timed out"):
        ngspice.run(deck, rd, "deck", timeout_s=2)


def test_wrong_kit_refused(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError):
        ngspice.run(_plain_deck("x.raw"), run_dir("tests", "ngspice_nokit"), "deck")


def test_checkvalid_warning_is_an_error():
    assert ngspice.log_errors("Warning from checkvalid: vector x1.col is not available or has zero length.\n")
    assert ngspice.log_errors("Note: No compatibility mode selected!\n") == []


def test_singular_matrix_rule():
    """Singular-matrix warnings are errors except inside completed gmin stepping naming only nodes
    internal to kit device models."""
    ok = ("Note: Starting dynamic gmin stepping\n"
          "Warning: singular matrix:  check nodes q.x1.xq10.qnpn13g2#emitter and x1.xr6.dt\n"
          "Note: Dynamic gmin stepping completed\n")
    assert ngspice.log_errors(ok) == []
    assert ngspice.log_errors(ok.replace("x1.xr6.dt", "x1.min"))            # a net of ours
    assert ngspice.log_errors(ok.replace("Note: Dynamic gmin stepping completed\n", ""))   # never completed
    assert ngspice.log_errors("Warning: singular matrix:  check node x1.xr6.dt\n")        # no stepping after it
    before = ("Warning: singular matrix:  check nodes q.x1.xq4.qnpn13g2#emitter and q.x1.xq4.qnpn13g2#collCI\n"
              "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert ngspice.log_errors(before) == []


# ---- the warning allow-list: only listed, exact, commented warnings pass

# The three lines a review found passing (each as ngspice 45 prints it; the first two taken from runs
# of small decks here, the third as the review quoted its form).
MODEL_ISSUE = ("Warning: Model issue on line 5 :\n  .model dm d is=1e-14 bogusparam=3 ...\n"
               "unrecognized parameter (bogusparam) - ignored\n")
NO_MODELNAME = ("warning, can't find model 'nosuchq' from line\n    q1 b a 0 nosuchq\n"
                "could not find a valid modelname\n")
UNKNOWN_PARAM = "Warning: unknown parameter (bogus) on line 4 - ignored\n"


@pytest.mark.parametrize("text", [MODEL_ISSUE, NO_MODELNAME, UNKNOWN_PARAM])
def test_the_three_reviewed_warnings_fail(text):
    bad = ngspice.log_errors("Note: No compatibility mode selected!\n" + text + "ngspice-45 done\n")
    assert bad, text
    # each line of them on its own fails too (no single line of the three is let through)
    for line in text.splitlines():
        if any(w in line.lower() for w in ("warn", "ignored", "could not find", "unknown", "unrecognized")):
            assert ngspice.log_errors(line + "\n"), line


def test_model_issue_fails_a_real_run():
    """ngspice exits 0 on a .model line with a parameter it does not know (it prints "Model issue ...
    ignored"); the run must still fail."""
    deck = ("* model issue\nV1 a 0 1\nR1 a b 1k\nD1 b 0 dm\n.model dm d is=1e-14 bogusparam=3\n"
            ".control\nset filetype=binary\nop\nwrite a.raw v(b)\nquit\n.endc\n.end\n")
    with pytest.raises(ngspice.SimError, match="bogusparam|Model issue"):
        ngspice.run(deck, run_dir("tests", "ngspice_model_issue"), "deck", outputs=("a.raw",))


def test_missing_model_fails_a_real_run():
    deck = ("* missing model\nV1 a 0 1\nR1 a b 1k\nQ1 b a 0 nosuchq\n"
            ".control\nset filetype=binary\nop\nwrite a.raw v(b)\nquit\n.endc\n.end\n")
    with pytest.raises(ngspice.SimError):
        ngspice.run(deck, run_dir("tests", "ngspice_missing_model"), "deck", outputs=("a.raw",))


def test_unlisted_warning_fails_listed_ones_pass():
    assert ngspice.log_errors("Warning: something new happened\n")
    assert ngspice.log_errors("WARNING: anything\n")
    assert ngspice.log_errors("Comments and warnings go to log-file: /x/deck.log\n") == []
    # a listed pattern matches only in full: text around it makes it unlisted
    assert ngspice.log_errors("Comments and warnings go to log-file: /x/deck.log and more\n")
    vmax = "OSDI(debug) n.x1.xbias.xrb.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax\n"
    done = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert ngspice.log_errors(vmax + done) == []
    assert ngspice.log_errors(vmax)                             # no completed stepping after it
    assert ngspice.log_errors(done + vmax)                      # stepping before it does not count
    assert ngspice.log_errors(vmax.replace("vmax", "vmax!") + done)
    nan = "The temperature limiting function received NaN.\n"
    assert ngspice.log_errors(nan + done) == []
    assert ngspice.log_errors(nan)
    assert ngspice.log_errors("Warning: source stepping failed\n")


def test_every_allowed_warning_has_a_comment():
    """Each entry of ALLOWED_WARNINGS is preceded in the source by a comment saying why it is harmless."""
    import inspect
    src = inspect.getsource(ngspice).splitlines()
    i0 = next(i for i, l in enumerate(src) if l.startswith("ALLOWED_WARNINGS = ["))
    i1 = next(i for i in range(i0, len(src)) if src[i].strip() == "]")
    entries = [i for i in range(i0 + 1, i1) if src[i].strip().startswith("(re.compile(")]
    assert len(entries) == len(ngspice.ALLOWED_WARNINGS)
    for i in entries:
        assert src[i - 1].strip().startswith("#"), src[i]


def test_singular_matrix_in_our_spiral_model_after_stepping():
    """The line seen on planted fault rb_shorted at slow: a spiral model's internal node (spi_ names,
    agrelle.spiral) named by a singular matrix that dynamic gmin stepping then resolves passes; the
    same at a net of ours (pa_in's N1) does not."""
    ok = ("Warning: singular matrix:  check node x1.xin.xlim.spi_n1\n"
          "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert ngspice.log_errors(ok) == []
    assert ngspice.log_errors(ok.replace("x1.xin.xlim.spi_n1", "x1.xin.n1"))
    assert ngspice.log_errors(ok.replace("Note: Dynamic gmin stepping completed\n", ""))
