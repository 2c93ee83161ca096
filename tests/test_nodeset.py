import pytest

from analysis import nodeset

CASE = "tests/cases/op_listing.txt"


def test_named_column_nodes_are_kept():
    lines = nodeset.nodeset(nodeset.read_operating_point(CASE), "xcolumn.")
    assert lines == [
        ".nodeset v(xcolumn.out_cg)=1.65",
        ".nodeset v(xcolumn.vbn)=0.721798",
        ".nodeset v(xcolumn.xbias.kick)=0.00864012",
    ]


def test_control_block_becomes_an_operating_point():
    deck = "title\nr1 a 0 1k\n.control\ntran 1n 1u\nmeas tran x find v(a) at=1n\n.endc\n.end\n"
    out = nodeset.op_deck(deck)
    assert "tran" not in out
    assert ".control\nop\nprint all > opall.txt\n.endc\n.end\n" in out
    assert out.startswith("title\nr1 a 0 1k\n")


def test_deck_without_control_block_fails():
    with pytest.raises(nodeset.NodesetError):
        nodeset.op_deck("title\nr1 a 0 1k\n.end\n")


def test_garbled_listing_fails(tmp_path):
    listing = tmp_path / "opall.txt"
    listing.write_text("xcolumn.vbn = 0.72\nxcolumn.vbt 0.64\n")
    with pytest.raises(nodeset.NodesetError):
        nodeset.read_operating_point(str(listing))


def test_prefix_with_no_node_fails():
    with pytest.raises(nodeset.NodesetError):
        nodeset.nodeset(nodeset.read_operating_point(CASE), "xother.")


def test_missing_listing_fails(tmp_path):
    assert nodeset.main(["nodeset", "write", str(tmp_path / "absent.txt"), "xcolumn.", str(tmp_path / "out.spice")]) == 1


def test_bare_names_drop_the_prefix_only():
    lines = nodeset.nodeset(nodeset.read_operating_point(CASE), "xcolumn.", bare=True)
    assert lines == [
        ".nodeset v(out_cg)=1.65",
        ".nodeset v(vbn)=0.721798",
        ".nodeset v(xbias.kick)=0.00864012",
    ]


def test_bare_file_is_written(tmp_path):
    out = tmp_path / "core.spice"
    assert nodeset.main(["nodeset", "bare", CASE, "xcolumn.", str(out)]) == 0
    text = out.read_text()
    assert ".nodeset v(xbias.kick)=0.00864012\n" in text
    assert "xcolumn." not in text
