# Each kit's model header and device vectors on a one-transistor deck at its slow, hot corner

from pathlib import Path

import pytest

from sizing import kits, spice

DEVICES = {
    "sky130": ["xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5",
               "xr d a 0 sky130_fd_pr__res_high_po w=1.41 l=8.5",
               "xc a 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10"],
    "sg13g2": ["xm1 d g 0 0 sg13_lv_nmos w=2u l=0.5u ng=1",
               "xr d a 0 rppd w=1u l=4u",
               "xc a 0 cap_cmim w=10u l=10u"],
}


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_kit_header_and_vectors_print_every_value(tmp_path, name):
    kit = kits.kit(name)
    corner = next(corner for corner in kit.corners() if corner.name == "ss_hot")
    model = kit.nmos
    vectors = [kit.param("xm1", model, key) for key in spice.OP_PARAMS + (kit.vdsat,)]
    vectors += [kit.cap_value.format(path="xc")] + [template.format(path="xr") for template in kit.res_value]
    deck = "\n".join([f"* {name} vectors", spice.header(kit, corner, kit.vdd), f"vd d 0 {kit.vdd / 2}",
                      f"vg g 0 {kit.vdd / 2}", *DEVICES[name], ".control", "op",
                      *[f"print {vector}" for vector in vectors], "echo sizing-run-complete", ".endc", ".end", ""])
    values = spice.printed(spice.run(kit, deck, tmp_path / "run"), vectors)
    assert values[kit.param("xm1", model, "gm")] > 0
    assert values[kit.cap_value.format(path="xc")] == pytest.approx(1.0e-13, rel=0.7)
    assert sum(values[template.format(path="xr")] for template in kit.res_value) > 100


def fake_kits(tmp_path, osdi):
    """A PDK_ROOT holding the SG13G2 model libraries, with or without the OSDI folder."""
    real = Path(kits.pdk_root(), "ihp-sg13g2/libs.tech/ngspice")
    folder = tmp_path / "pdk/ihp-sg13g2/libs.tech/ngspice"
    folder.mkdir(parents=True)
    (folder / "models").symlink_to(real / "models")
    if osdi:
        (folder / "osdi").symlink_to(real / "osdi")
    return tmp_path / "pdk"


def test_missing_osdi_file_fails_naming_it(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kits(tmp_path, osdi=False)))
    kit = kits.kit("sg13g2")

    with pytest.raises(kits.SizingError, match=r"OSDI file .*/osdi/psp103\.osdi does not exist"):
        spice.run(kit, "* empty\n.end\n", tmp_path / "run")


def test_missing_model_library_fails_naming_it(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit = kits.kit("sg13g2")

    with pytest.raises(kits.SizingError, match=r"model library .*/cornerMOSlv\.lib does not exist"):
        kit.models(kit.corners()[0])


def test_fake_kits_with_osdi_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kits(tmp_path, osdi=True)))
    log = spice.run(kits.kit("sg13g2"), "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\necho sizing-run-complete\n.endc\n.end\n",
                    tmp_path / "run")
    assert "sizing-run-complete" in log
