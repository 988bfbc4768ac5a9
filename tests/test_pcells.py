"""PCell parameters: names in dbu, snapping, terminals, and refusal one grid step below each minimum."""
import subprocess
import sys

import pytest

from polysentry import PCellError, Rules, nfet, ntap, pfet, ptap
from polysentry.cells import RULES_FILE
from polysentry.rules import DEVICES

R = Rules.load(RULES_FILE)


def cli(tmp_path, *args):
    return subprocess.run([sys.executable, "-m", "polysentry.cli", "--rules", str(RULES_FILE), *args],
                          cwd=tmp_path, capture_output=True, text=True)


def test_variant_name_in_dbu_and_terminals():
    m = nfet(R, w=0.84, l=0.15, nf=4, device="nfet_01v8_lvt")
    assert m.name == "nfet_w840_l150_nf4_sky130_fd_pr__nfet_01v8_lvt"
    assert set(m.terminals) == {"S", "D", "G"}
    assert len(m.terminals["G"]) == 4
    # Fingers alternate S/D/S: the contact columns sit left to right S D S D S.
    cols = sorted([(x0, "S") for x0, *_ in m.terminals["S"][:3]] + [(x0, "D") for x0, *_ in m.terminals["D"][:2]])
    assert [t for _, t in cols] == ["S", "D", "S", "D", "S"]
    assert m.diff[:2] == (0, 0)     # origin at the active's lower-left corner


def test_lengths_snap_to_grid():
    m = pfet(R, w=0.8421, l=0.1512)
    assert (m.w, m.l) == (840, 150)


@pytest.mark.parametrize("device", DEVICES)
def test_every_device_generates_at_its_minimum(device):
    dev = R.device(device)
    build = nfet if dev.polarity == "n" else pfet
    m = build(R, w=dev.min_w.value / 1000, l=dev.min_l.value / 1000, nf=2, device=device)
    assert m.name.endswith(dev.model)


@pytest.mark.parametrize("device", DEVICES)
def test_one_grid_step_below_each_minimum_is_refused(device):
    dev = R.device(device)
    build = nfet if dev.polarity == "n" else pfet
    w, l, step = dev.min_w.value / 1000, dev.min_l.value / 1000, R.grid / 1000
    with pytest.raises(PCellError, match=f"width {dev.min_w.value - R.grid} is below the minimum {dev.min_w.value}"):
        build(R, w=w - step, l=l, device=device)
    with pytest.raises(PCellError, match=f"length {dev.min_l.value - R.grid} is below the minimum {dev.min_l.value}"):
        build(R, w=w, l=l - step, device=device)
    with pytest.raises(PCellError, match="fingers 0 is below the minimum 1"):
        build(R, w=w, l=l, nf=0, device=device)


def test_tap_heights():
    assert ntap(R, 0.51).name == "ntap_h510"
    assert ptap(R, 0.415).h == 415
    with pytest.raises(PCellError, match="height 410 is below the minimum 415"):
        ptap(R, 0.41)


@pytest.mark.parametrize("call,message", [
    (lambda: nfet(R, device="pfet_01v8"), "p-channel: not for nfet"),
    (lambda: pfet(R, device="nfet_9"), "unknown device 'nfet_9' for pfet"),
    (lambda: nfet(R, w="wide"), "width 'wide' is not a number"),
    (lambda: nfet(R, l=None), "length None is not a number"),
    (lambda: nfet(R, nf=2.5), "fingers 2.5 is not a whole number"),
])
def test_bad_parameters(call, message):
    with pytest.raises(PCellError, match=message):
        call()


def test_cli_prints_the_gds_path_last(tmp_path):
    out = cli(tmp_path, "pcell", "nfet", "--w", "0.84", "--l", "0.15", "--nf", "4", "--device", "nfet_01v8_lvt")
    assert out.returncode == 0, out.stderr
    path = out.stdout.strip().splitlines()[-1]
    assert path == "build/pcells/nfet_w840_l150_nf4_sky130_fd_pr__nfet_01v8_lvt.gds"
    assert (tmp_path / path).stat().st_size > 0


@pytest.mark.parametrize("args,message", [
    (["pcell", "pfet", "--w", "0.30", "--l", "0.15"], "error: width 300 is below the minimum 420 (diff width)"),
    (["pcell", "pfet", "--w", "0.42", "--l", "0.345", "--device", "pfet_01v8_lvt"],
     "error: length 345 is below the minimum 350 (lvt pmos length)"),
    (["pcell", "nfet", "--nf", "x"], "error: fingers 'x' is not a number"),
    (["pcell", "nfet", "--device", "nfet_03v3"], "error: unknown device 'nfet_03v3'"),
    (["pcell", "ptap", "--h", "0.2"], "error: height 200 is below the minimum 415 (tap area, nsd.10b)"),
])
def test_cli_refuses_without_leaving_a_file(tmp_path, args, message):
    out = cli(tmp_path, *args)
    assert out.returncode != 0
    assert out.stderr.strip().startswith(message)
    assert not (tmp_path / "build").exists()
