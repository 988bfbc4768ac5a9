"""PCell parameters: names in dbu, snapping, terminals, and refusal one grid step below each minimum
(the command line: test_cli.py)."""
import pytest

from polysentry import PCellError, Rules, nfet, ntap, pfet, ptap
from polysentry.cells import RULES_FILE
from polysentry.rules import DEVICES

R = Rules.load(RULES_FILE)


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
