# ----------------------------------------------------------------------------
# test_seqcells.py  port order and bad input for seqcells.py
# ----------------------------------------------------------------------------

import os
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "flow"))

import seqcells  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
NAND = "sky130_fd_sc_hd__nand2_1"


def schematic():
    return seqcells.read_schematic(CASES / "seqcells_schematic.spice")


def extracted(text=None):
    path = CASES / "seqcells_nand2.spice"
    return seqcells.read_subckts(text if text is not None else path.read_text(), path)[NAND]


def ordered(cell):
    cells = schematic()
    return seqcells.ordered_cell(cell, cells[NAND], seqcells.leaf_models(cells, NAND))


def nand_text(old, new):
    text = (CASES / "seqcells_nand2.spice").read_text()
    assert old in text
    return text.replace(old, new)


# ----------------------------------------------------------------------------
# Port order
# ----------------------------------------------------------------------------

def test_ports_take_the_schematic_order():
    lines = ordered(extracted()).split("\n")
    assert lines[0] == f".subckt {NAND} A B VGND VNB VPB VPWR Y"
    assert lines[1] == ("X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt "
                        "ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15")
    assert lines[-2] == ".ends"


def test_zero_capacitors_and_inline_comments_are_dropped():
    text = ordered(extracted())
    assert "C2 " not in text
    assert "C3 Y VNB 0.1f\n" in text
    assert "$" not in text


def test_mapping_lists_every_cell_once():
    assert seqcells.mapped_cells(CASES / "seqcells_mapping.spice") == {NAND, "sky130_fd_sc_hd__conb_1"}


def test_kit_subcells_are_flattened():
    cells = seqcells.read_subckts(
        ".subckt big A VGND VNB VPB VPWR Y\n"
        f"X0 A A VGND VNB VPB VPWR Y {NAND}\n"
        f"X1 A A VGND VNB VPB VPWR Y {NAND}\n"
        ".ends\n" + (CASES / "seqcells_schematic.spice").read_text(), "text")
    assert seqcells.leaf_models(cells, "big") == {"sky130_fd_pr__pfet_01v8_hvt": 4, "sky130_fd_pr__nfet_01v8": 4}


# ----------------------------------------------------------------------------
# Cells that do not match the schematic
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("+ B VPB VNB", "+ B VPB", "missing VNB"),
    ("+ B VPB VNB", "+ B VPB VNB VSUBS", "extra VSUBS"),
    ("X3 Y A a_113_47# VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.06825 ps=0.86 w=0.65 l=0.15\n", "",
     "the layout holds 1 sky130_fd_pr__nfet_01v8"),
    ("X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt", "X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8", "the layout holds"),
    ("ad=0.26 pd=2.52 ", "", "X0 has no ad pd"),
    ("C4 VPB VNB", "C4 w_n38_261# VNB", "node w_n38_261# is not one of the ports"),
    ("C4 VPB VNB", "C4 VSUBS VNB", "node VSUBS"),
    ("C4 VPB VNB", "C4 0 VNB", "node 0"),
    ("C1 A B", "C1 A a_9_9#", "a_9_9# reaches no device"),
])
def test_mismatch_raises(old, new, message):
    with pytest.raises(seqcells.CellError, match=message):
        ordered(extracted(nand_text(old, new)))


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_missing_mapping_names_make_seqmap(tmp_path):
    with pytest.raises(seqcells.CellError, match="make seqmap"):
        seqcells.mapped_cells(tmp_path / "alt3lvl_seq_settled.spice")


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt"),
    ("X0 a b sky130_fd_sc_hd__inv_1\n", "no .subckt"),
    (".subckt alt3lvl_seq a b\nX0 a b\n.ends\n", "unreadable instance line"),
    (".subckt alt3lvl_seq a b\nX0 a b my_cell\n.ends\n", "unreadable instance line"),
    (".subckt alt3lvl_seq a b\nR0 a b 1k\n.ends\n", "instantiates no kit cell"),
])
def test_garbled_mapping_raises(tmp_path, text, message):
    path = tmp_path / "mapping.spice"
    path.write_text(text)
    with pytest.raises(seqcells.CellError, match=message):
        seqcells.mapped_cells(path)


@pytest.mark.parametrize("text, message", [
    ("", "holds no .subckt"),
    (".subckt a A Y\nX0 A Y VNB sky130_fd_pr__nfet_01v8\n", "has no .ends"),
    (".subckt a A Y\n.subckt b A Y\n.ends\n", "a has no .ends"),
    (".ends\n", ".ends outside"),
    (".subckt a A Y\nX0 A\n.ends\n", "unreadable device line"),
    (".subckt a A Y\nC0 A Y\n.ends\n", "unreadable capacitor line"),
    (".subckt a A Y\n.param w=1\n.ends\n", "unexpected line"),
    ("+ A Y\n", "continuation line comes first"),
])
def test_garbled_spice_raises(text, message):
    with pytest.raises(seqcells.CellError, match=message):
        seqcells.read_subckts(text, "text")


def test_missing_kit_file_names_its_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(seqcells.CellError, match=str(tmp_path / seqcells.SCHEMATIC)):
        seqcells.build(CASES / "seqcells_mapping.spice", [], tmp_path / "cells.spice", tmp_path / "work")


def test_unset_pdk_root_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(seqcells.CellError, match="PDK_ROOT is not set"):
        seqcells.kit_path(seqcells.SCHEMATIC)


def fake_kit(root, cells):
    """A kit with the test schematic, an empty Magic setup and empty layouts."""
    (root / seqcells.SCHEMATIC).parent.mkdir(parents=True)
    (root / seqcells.SCHEMATIC).write_text((CASES / "seqcells_schematic.spice").read_text())
    (root / seqcells.MAGICRC).parent.mkdir(parents=True)
    (root / seqcells.MAGICRC).write_text("")
    (root / seqcells.VIEWS).mkdir(parents=True)
    for cell in cells:
        (root / seqcells.VIEWS / f"{cell}.mag").write_text("magic\n")


def fake_magic(folder, script):
    folder.mkdir()
    path = folder / "magic"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)


def test_missing_layout_names_its_path(tmp_path, monkeypatch):
    fake_kit(tmp_path / "pdk", [NAND])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(seqcells.CellError, match="sky130_fd_sc_hd__conb_1.mag is missing"):
        seqcells.build(CASES / "seqcells_mapping.spice", [], tmp_path / "cells.spice", tmp_path / "work")


@pytest.mark.parametrize("script, reason", [
    ("echo 'seqcells: error: no such cell'\n", r"\(error: no such cell\)"),
    ("exit 3\n", r"\(exit 3\)"),
])
def test_magic_failure_shows_the_log(tmp_path, monkeypatch, script, reason):
    fake_kit(tmp_path / "pdk", [NAND, "sky130_fd_sc_hd__conb_1"])
    fake_magic(tmp_path / "bin", script)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:{os.environ['PATH']}")
    with pytest.raises(seqcells.CellError, match=reason + f".*see {tmp_path / 'work' / 'magic.log'}"):
        seqcells.build(CASES / "seqcells_mapping.spice", [], tmp_path / "cells.spice", tmp_path / "work")


def test_build_writes_a_marked_file(tmp_path, monkeypatch):
    fake_kit(tmp_path / "pdk", [NAND, "sky130_fd_sc_hd__conb_1"])
    conb = (".subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO\n"
            "X0 VPWR HI sky130_fd_pr__res_generic_po w=0.48 l=0.045\n"
            "X1 LO VGND sky130_fd_pr__res_generic_po w=0.48 l=0.045\n.ends\n")
    fake_magic(tmp_path / "bin", f"cp {CASES / 'seqcells_nand2.spice'} {NAND}.spice\n"
                                 f"printf '{conb}' > sky130_fd_sc_hd__conb_1.spice\n"
                                 "echo 'seqcells: done'\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:{os.environ['PATH']}")
    output = tmp_path / "cells.spice"
    counts, _, _ = seqcells.build(CASES / "seqcells_mapping.spice", [], output, tmp_path / "work")
    assert counts == {NAND: 4, "sky130_fd_sc_hd__conb_1": 2}
    text = output.read_text()
    assert text.startswith("* Generated by flow/seqcells.py")
    assert f".subckt {NAND} A B VGND VNB VPB VPWR Y\n" in text


def test_extra_cell_must_be_a_kit_cell(tmp_path):
    with pytest.raises(seqcells.CellError, match="not a sky130_fd_sc_hd__ cell"):
        seqcells.build(CASES / "seqcells_mapping.spice", ["buf_2"], tmp_path / "cells.spice", tmp_path / "work")
