"""The command line: every bad input refused as `error: ...` with its exit code and no file left
behind; each PCell kind taking only its own options; --out; the same bytes on a rebuild."""
import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from polysentry import cli
from polysentry.cells import CELLS, RULES_FILE
from polysentry.signoff import steps

INPUT_ERROR, WRITE_ERROR = 2, 4
NFET = ["pcell", "nfet", "--w", "0.84", "--l", "0.15", "--nf", "4", "--device", "nfet_01v8_lvt"]
NFET_GDS = "nfet_w840_l150_nf4_sky130_fd_pr__nfet_01v8_lvt.gds"
# One variant of each kind, as a user would ask for it.
EVERY_KIND = {
    "nfet": NFET + ["--dummies", "1", "--gate-contact", "top"],
    "pfet": ["pcell", "pfet", "--w", "0.42", "--nf", "2"],
    "ntap": ["pcell", "ntap", "--h", "0.51"],
    "ptap": ["pcell", "ptap"],
    "guardring": ["pcell", "guardring", "--inner", "6.0x3.0", "--kind", "ntap", "--met1"],
    "viastack": ["pcell", "viastack", "--from", "li1", "--to", "met2", "--cols", "2", "--rows", "2"],
}


def files(folder: Path) -> list[str]:
    return sorted(str(p.relative_to(folder)) for p in folder.rglob("*") if p.is_file())


def subprocess_cli(cwd: Path, *args, seed: str = "0"):
    """The command as a user runs it, in its own process (seed: its PYTHONHASHSEED)."""
    return subprocess.run([sys.executable, "-m", "polysentry.cli", "--rules", str(RULES_FILE), *args],
                          cwd=cwd, capture_output=True, text=True, env={**os.environ, "PYTHONHASHSEED": seed})


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    """cli.main in tmp_path: (exit code, stdout, stderr)."""
    monkeypatch.chdir(tmp_path)

    def run(*args):
        code = cli.main(list(args))
        out, err = capsys.readouterr()
        return code, out, err
    return run


@pytest.mark.parametrize("args,message", [
    # Not finite, or past an upper limit: each was a traceback, a full memory or a 320 MB file.
    (["pcell", "nfet", "--w", "nan"], "width nan is not a finite number"),
    (["pcell", "nfet", "--l", "inf"], "length inf is not a finite number"),
    (["pcell", "nfet", "--nf", "inf"], "fingers inf is not a finite number"),
    (["pcell", "nfet", "--w", "1e9"],
     "width 1000000000000 is above the maximum 100000 (the largest the kit's models are binned for)"),
    (["pcell", "nfet", "--nf", "1e6"], "fingers 1000000 is above the maximum 100 (the size limit of one variant)"),
    (["pcell", "pfet", "--w", "0.30", "--l", "0.15"], "width 300 is below the minimum 420 (diff width)"),
    (["pcell", "pfet", "--w", "0.42", "--l", "0.345", "--device", "pfet_01v8_lvt"],
     "length 345 is below the minimum 350 (lvt pmos length)"),
    (["pcell", "nfet", "--nf", "x"], "fingers 'x' is not a number"),
    (["pcell", "nfet", "--device", "nfet_03v3"], "unknown device 'nfet_03v3'"),
    (["pcell", "nfet", "--gate-contact", "side"], "poly-sentry pcell nfet: argument --gate-contact: invalid choice"),
    (["pcell", "ptap", "--h", "0.2"], "height 200 is below the minimum 415 (tap area, nsd.10b)"),
    (["pcell", "ntap", "--h", "inf"], "height inf is not a finite number"),
    (["pcell", "guardring", "--inner", "6.0"], "--inner '6.0' is not WIDTHxHEIGHT in um (e.g. 6.0x3.0)"),
    (["pcell", "guardring", "--inner", "6x3x1"], "--inner '6x3x1' is not WIDTHxHEIGHT"),
    (["pcell", "guardring", "--inner", "x3"], "--inner 'x3' is not WIDTHxHEIGHT"),
    (["pcell", "guardring"], "poly-sentry pcell guardring: the following arguments are required: --inner"),
    (["pcell", "guardring", "--inner", "6x3", "--kind", "psub"], "poly-sentry pcell guardring: argument --kind"),
    (["pcell", "viastack", "--to", "met2"], "poly-sentry pcell viastack: the following arguments are required: --from"),
    (["pcell"], "poly-sentry pcell: the following arguments are required: KIND"),
])
def test_bad_input_is_refused_without_a_file(run, tmp_path, args, message):
    code, out, err = run(*args)
    assert code == INPUT_ERROR
    assert err.startswith(f"error: {message}"), err
    assert files(tmp_path) == []


@pytest.mark.parametrize("args,foreign", [
    (["nfet", "--h", "3"], "--h 3"),        # was silently ignored
    (["pfet", "--inner", "6x3"], "--inner 6x3"),
    (["ntap", "--w", "1"], "--w 1"),
    (["ptap", "--nf", "2"], "--nf 2"),
    (["guardring", "--inner", "6x3", "--cols", "2"], "--cols 2"),
    (["viastack", "--from", "li1", "--to", "met1", "--kind", "ntap"], "--kind ntap"),
])
def test_each_kind_refuses_the_options_of_another(run, tmp_path, args, foreign):
    code, out, err = run("pcell", *args)
    assert code == INPUT_ERROR
    assert err == f"error: poly-sentry pcell {args[0]}: unrecognized arguments: {foreign}\n"
    assert files(tmp_path) == []


def test_an_option_is_never_taken_for_an_abbreviation(run):
    # argparse would read --h as --help and exit 0.
    code, out, err = run("pcell", "ptap", "--he", "1")
    assert (code, out) == (INPUT_ERROR, "")
    assert "unrecognized arguments: --he 1" in err


@pytest.mark.parametrize("out_dir", ["a_file/pcells", "a_file"])
def test_an_output_folder_that_cannot_be_made(run, tmp_path, out_dir):
    # Below a regular file, or the file itself (chmod would not stop root).
    (tmp_path / "a_file").write_text("")
    code, out, err = run("pcell", "ptap", "--out", out_dir)
    assert code == WRITE_ERROR
    assert err.startswith(f"error: cannot write {out_dir}/ptap_h1000.gds: "), err
    assert out == ""
    assert files(tmp_path) == ["a_file"]


class FullDisk(gdstk.Library):
    """A library whose file stops short, as on a full disk: gdstk itself reports nothing."""

    def write_gds(self, path, **kwargs):
        super().write_gds(path, **kwargs)
        os.truncate(path, os.path.getsize(path) // 2)


def test_a_write_that_stops_short_leaves_no_file(run, tmp_path, monkeypatch):
    monkeypatch.setattr(gdstk, "Library", FullDisk)
    code, out, err = run("pcell", "ptap", "--out", "full")
    assert code == WRITE_ERROR
    assert "error: cannot write full/ptap_h1000.gds: " in err
    assert out == ""
    assert files(tmp_path) == []


def test_the_written_path_is_the_last_line(tmp_path):
    done = subprocess_cli(tmp_path, *NFET)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == f"build/pcells/{NFET_GDS}"
    # The file is named after the variant; its one structure also carries the library's prefix.
    assert list(gdstk.read_rawcells(str(tmp_path / "build/pcells" / NFET_GDS))) == [f"poly_sentry__{NFET_GDS[:-4]}"]


def test_out_names_the_folder(run, tmp_path):
    code, out, err = run("pcell", "ntap", "--h", "0.51", "--out", "my/taps")
    assert (code, err) == (0, "")
    assert out.splitlines()[-1] == "my/taps/ntap_h510.gds"
    assert files(tmp_path) == ["my/taps/ntap_h510.gds"]


@pytest.mark.parametrize("kind", EVERY_KIND)
def test_a_pcell_rebuilt_is_the_same_bytes(tmp_path, kind):
    gds = []
    for build, seed in (("first", "1"), ("second", "2")):
        done = subprocess_cli(tmp_path, *EVERY_KIND[kind], "--out", build, seed=seed)
        assert done.returncode == 0, done.stderr
        gds.append(tmp_path / done.stdout.splitlines()[-1])
    assert gds[0].name == gds[1].name
    assert gds[0].read_bytes() == gds[1].read_bytes()


def test_the_cells_rebuilt_are_the_same_bytes(build, tmp_path):
    """Every cell built again, in a process with another hash seed, equals the build's bytes."""
    built = steps.cells(build)
    script = "import os, sys; from pathlib import Path; from polysentry.cells import build_cells\n" \
             "build_cells(Path(sys.argv[1]), len(os.sched_getaffinity(0)))"
    subprocess.run([sys.executable, "-c", script, str(tmp_path)], env={**os.environ, "PYTHONHASHSEED": "1"},
                   check=True)
    assert len([f for f in files(tmp_path) if f.endswith(".gds")]) == len(CELLS)
    for name in files(tmp_path):       # the GDS, and the nets beside them
        assert (tmp_path / name).read_bytes() == (built / name).read_bytes(), name
