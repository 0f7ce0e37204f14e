import os
import time
from pathlib import Path

import pytest

from efset.errors import BadInput
from efset.spice.runner import Runner, SpiceError, deck_key, included_files, ngspice_version, require, values


def make_runner(tmp_path, **options):
    return Runner(**{"folder": tmp_path / "runs", "cache": tmp_path / "cache", "workers": 1, **options})


def deck(*body, control=("op", "let x = v(b)", "print x")):
    return "\n".join(["* runner test", *body, ".control", *control, ".endc", ".end"]) + "\n"


DIVIDER = ("V1 a 0 1", "R0 a b 1k", "R1 b 0 1k")


@pytest.mark.ngspice
def test_second_identical_run_is_cache_hit(tmp_path):
    runner = make_runner(tmp_path)
    text = deck(*DIVIDER)

    first = runner.run("divider", text)
    assert not first.cached
    assert require(first.text, ["x"], "divider") == {"x": pytest.approx(0.5)}
    assert (tmp_path / "runs" / "worker0" / ".spiceinit").read_text().splitlines()[0] == "set num_threads=1"

    second = runner.run("divider", text)
    assert second.cached
    assert second.text == first.text

    # a fresh runner on the same cache finds the stored result
    assert make_runner(tmp_path).run("divider", text).cached


@pytest.mark.ngspice
def test_runs_made_and_taken_from_the_cache_are_counted(tmp_path, monkeypatch):
    from efset.spice import runner as module
    monkeypatch.setattr(module, "COUNTS", module.Counter())
    runner = make_runner(tmp_path)
    runner.run("divider", deck(*DIVIDER))
    runner.run("divider", deck(*DIVIDER))
    runner.run("divider", deck(*DIVIDER, "R2 b 0 1k"))
    make_runner(tmp_path, cache=None).run("divider", deck(*DIVIDER))
    assert module.COUNTS == {"made": 3, "cached": 1}


@pytest.mark.ngspice
def test_without_cache_every_run_simulates(tmp_path):
    runner = Runner(folder=tmp_path / "runs", cache=None, workers=1)
    first = runner.run("divider", deck(*DIVIDER))
    second = runner.run("divider", deck(*DIVIDER))
    assert not first.cached and not second.cached
    assert require(second.text, ["x"], "divider")["x"] == pytest.approx(0.5)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["runs"]


WAVE = ("V1 a 0 SIN(0 1 1G)", "R0 a b 1k", "C1 b 0 1p")


@pytest.mark.ngspice
def test_outputs_join_the_run_folder_when_the_run_has_ended(tmp_path):
    result = make_runner(tmp_path).run("divider", deck(*DIVIDER, control=("op", "print v(b)", "write divider.raw v(b)")))
    slot = tmp_path / "runs" / "worker0"
    assert sorted(path.name for path in slot.iterdir()) == [".spiceinit", "divider.out", "divider.raw", "divider.sp"]
    assert (slot / "divider.out").read_text() == result.text
    assert 'binary raw file "divider.raw"' in result.text and (slot / "divider.raw").read_bytes().startswith(b"Title: ")


@pytest.mark.ngspice
def test_time_out_leaves_the_earlier_outputs_of_its_name(tmp_path):
    earlier = make_runner(tmp_path, cache=None).run("wave", deck(*WAVE, control=("tran 10p 1n", "write wave.raw v(b)")))
    slot = tmp_path / "runs" / "worker0"
    raw = (slot / "wave.raw").read_bytes()
    # the raw file is written before the long transient starts
    slow = deck(*WAVE, control=("tran 10p 2n", "write wave.raw v(a) v(b)", "tran 1f 1u"))
    with pytest.raises(SpiceError, match=r"deck wave \(.*wave\.sp\) timed out after 1 s"):
        make_runner(tmp_path, cache=None, timeout=1).run("wave", slow)
    assert sorted(path.name for path in slot.iterdir()) == [".spiceinit", "wave.out", "wave.raw", "wave.sp"]
    assert (slot / "wave.out").read_text() == earlier.text and (slot / "wave.raw").read_bytes() == raw


@pytest.mark.ngspice
def test_changed_deck_is_cache_miss(tmp_path):
    runner = make_runner(tmp_path)
    runner.run("divider", deck(*DIVIDER))

    changed = runner.run("divider", deck("V1 a 0 2", *DIVIDER[1:]))
    assert not changed.cached
    assert require(changed.text, ["x"], "divider")["x"] == pytest.approx(1.0)


@pytest.mark.ngspice
def test_changed_include_is_cache_miss(tmp_path):
    model = tmp_path / "load.sp"
    model.write_text("R1 b 0 1k\n")
    text = deck("V1 a 0 1", "R0 a b 1k", f".include {model}")
    runner = make_runner(tmp_path)

    before = deck_key(text)
    first = runner.run("include", text)
    assert not first.cached
    assert require(first.text, ["x"], "include")["x"] == pytest.approx(0.5)
    assert runner.run("include", text).cached

    model.write_text("R1 b 0 3k\n* changed\n")
    assert deck_key(text) != before
    second = runner.run("include", text)
    assert not second.cached
    assert require(second.text, ["x"], "include")["x"] == pytest.approx(0.75)


@pytest.mark.ngspice
def test_lib_section_and_its_includes_are_followed(tmp_path):
    parts = tmp_path / "parts"
    parts.mkdir()
    extra = parts / "extra.sp"
    extra.write_text("R2 b 0 1meg\n")
    library = tmp_path / "models.lib"
    library.write_text(".lib low\nR1 b 0 1k\n.endl low\n\n.lib high\nR1 b 0 3k\n.include parts/extra.sp\n.endl high\n")
    text = deck("V1 a 0 1", "R0 a b 1k", f".lib {library} high")
    runner = make_runner(tmp_path)

    assert included_files(text) == sorted([library, extra])
    first = runner.run("lib", text)
    shunt = 1 / (1 / 3e3 + 1 / 1e6)
    assert require(first.text, ["x"], "lib")["x"] == pytest.approx(shunt / (1e3 + shunt))

    before = deck_key(text)
    library.write_text(library.read_text().replace("R1 b 0 3k", "R1 b 0 9k"))
    assert deck_key(text) != before
    second = runner.run("lib", text)
    assert not second.cached

    before = deck_key(text)
    extra.write_text("R2 b 0 2meg\n")
    assert deck_key(text) != before
    assert not runner.run("lib", text).cached


def test_included_files_missing_include_raises(tmp_path):
    absent = tmp_path / "absent.sp"
    with pytest.raises(SpiceError, match="absent.sp, which does not exist"):
        included_files(deck(*DIVIDER, f".include {absent}"))


def test_included_files_missing_nested_include_raises(tmp_path):
    library = tmp_path / "models.lib"
    library.write_text(".lib tt\n.include gone.sp\n.endl tt\n")
    with pytest.raises(SpiceError, match="gone.sp, which does not exist"):
        included_files(deck(*DIVIDER, f".lib {library} tt"))


def test_run_with_missing_include_raises_before_ngspice(tmp_path):
    with pytest.raises(SpiceError, match="does not exist"):
        make_runner(tmp_path).run("absent", deck(*DIVIDER, f".include {tmp_path / 'absent.sp'}"))
    assert not (tmp_path / "runs").exists()


@pytest.mark.ngspice
@pytest.mark.parametrize("line", ["X1 b 0 nosuch", "R2 b 0 1k 2k 3k"], ids=["unknown_subckt", "extra_value"])
def test_failing_deck_raises_naming_deck(tmp_path, line):
    runner = make_runner(tmp_path)
    text = deck(*DIVIDER, line)
    with pytest.raises(SpiceError, match=r"deck broken failed \(.*broken\.sp\)"):
        runner.run("broken", text)
    # a failure is not cached as a result
    with pytest.raises(SpiceError, match="deck broken"):
        runner.run("broken", text)
    # its output stays for a look at the failure
    slot = tmp_path / "runs" / "worker0"
    assert sorted(path.name for path in slot.iterdir()) == [".spiceinit", "broken.out", "broken.sp"]
    output = (slot / "broken.out").read_text()
    assert "Circuit: * runner test" in output and "error" in output.lower()


@pytest.mark.ngspice
def test_unreadable_instance_line_raises(tmp_path):
    # ngspice drops this line with a warning and runs the rest of the circuit
    with pytest.raises(SpiceError, match="deck dropped"):
        make_runner(tmp_path).run("dropped", deck(*DIVIDER, "R2 b 0"))


def working_in(pid, folder):
    try:
        return Path(os.readlink(f"/proc/{pid}/cwd")).is_relative_to(folder)
    except OSError:
        return False


@pytest.mark.parametrize("workers", [0, -1])
def test_workers_below_one_are_refused(tmp_path, workers):
    with pytest.raises(BadInput, match=rf"^--workers {workers}: "):
        make_runner(tmp_path, workers=workers)


def test_one_worker_is_enough(tmp_path):
    assert make_runner(tmp_path, workers=1).workers == 1


@pytest.mark.ngspice
def test_time_out_raises_and_frees_worker(tmp_path):
    runner = make_runner(tmp_path, timeout=1)
    slow = deck("V1 a 0 SIN(0 1 1G)", "R0 a b 1k", "C1 b 0 1p", control=("tran 1f 1u",))
    start = time.monotonic()
    with pytest.raises(SpiceError, match=r"deck slow \(.*slow\.sp\) timed out after 1 s"):
        runner.run("slow", slow)
    assert time.monotonic() - start < 10
    assert not list((tmp_path / "cache").glob("*.out"))
    assert [pid for pid in os.listdir("/proc") if pid.isdigit() and working_in(pid, tmp_path)] == []

    quick = runner.run("quick", deck(*DIVIDER))
    assert require(quick.text, ["x"], "quick")["x"] == pytest.approx(0.5)


def test_values_strip_plot_prefix():
    text = "const.lo_c0 = 1e-15\ntran1.x = 2\nop1.y = -3.5e+00\nplain = 4\n"
    assert values(text) == {"lo_c0": 1e-15, "x": 2.0, "y": -3.5, "plain": 4.0}


def test_values_last_print_wins():
    assert values("x = 1\nx = 2\n") == {"x": 2.0}
    assert values("x = 2\nx = 1\n") == {"x": 1.0}


def test_values_ignore_text_that_is_no_number():
    assert values("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nx = 1.5volts\ny = \n") == {}


def test_require_returns_names_as_asked():
    assert require("const.lo_c0 = 1e-15\n", ["LO_C0"], "deck") == {"LO_C0": 1e-15}


def test_require_names_deck_and_missing_value():
    with pytest.raises(SpiceError, match="deck nodes_nand3_1: no value printed for hi_c1$"):
        require("lo_c1 = 1\n", ["lo_c1", "hi_c1"], "nodes_nand3_1")


@pytest.mark.ngspice
def test_require_raises_on_unparsed_measurement(tmp_path):
    text = deck("V1 a 0 PULSE(0 1 1n 1n 1n 5n 20n)", "R0 a b 1k", "R1 b 0 1k", ".meas tran qb",
                control=("tran 0.1n 10n", "meas tran qa integ v(a) from=0 to=5n", "setplot const", "let zz = 2",
                         "setplot tran1", "print const.zz"))
    result = make_runner(tmp_path).run("unparsed", text)
    assert require(result.text, ["qa", "zz"], "unparsed") == {"qa": pytest.approx(3.5e-9, rel=1e-3), "zz": 2.0}
    with pytest.raises(SpiceError, match="deck unparsed: no value printed for qb"):
        require(result.text, ["qa", "qb"], "unparsed")


@pytest.mark.ngspice
def test_failed_measurement_raises(tmp_path):
    runner = make_runner(tmp_path)
    control = ("tran 0.1n 10n", "meas tran t1 when v(a)={level}")
    body = ("V1 a 0 PULSE(0 1 1n 1n 1n 5n 20n)", "R0 a 0 1k")

    reached = runner.run("reached", deck(*body, control=[line.format(level=0.99) for line in control]))
    assert require(reached.text, ["t1"], "reached")["t1"] == pytest.approx(1.99e-9, rel=1e-3)
    with pytest.raises(SpiceError, match=r"deck unreached failed .*t1.*"):
        runner.run("unreached", deck(*body, control=[line.format(level=1.01) for line in control]))


@pytest.mark.ngspice
def test_missing_program_raises(tmp_path):
    program = str(tmp_path / "bin" / "ngspice")
    with pytest.raises(SpiceError, match="not installed"):
        make_runner(tmp_path, program=program).run("divider", deck(*DIVIDER))
    with pytest.raises(SpiceError, match="not installed"):
        ngspice_version(program)


@pytest.mark.ngspice
def test_cache_key_follows_runner_program(tmp_path):
    program = tmp_path / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text("#!/bin/sh\n"
                       'if [ "$1" = "-v" ]; then echo "** ngspice-99 : other build"; exit 0; fi\n'
                       'echo "x = 99"\n')
    program.chmod(0o755)
    text = deck(*DIVIDER)
    assert not make_runner(tmp_path).run("divider", text).cached

    other = make_runner(tmp_path, program=str(program)).run("divider", text)
    assert not other.cached
    assert require(other.text, ["x"], "divider")["x"] == 99.0
