import pytest

from analysis import soa

CASE = "tests/cases/soa_run.txt"


def test_largest_value_and_count_per_device():
    table = soa.read_warnings([CASE])
    entry = table[("xcolumn.xbias.xms1", "Vgs")]
    assert entry["largest"] == pytest.approx(3.6)
    assert entry["count"] == 3
    assert entry["limit"] == pytest.approx(3.0)


def test_worst_device_is_found_in_either_order(tmp_path):
    lines = open(CASE).read().splitlines()
    reordered = tmp_path / "reordered.log"
    reordered.write_text("\n".join(reversed(lines)) + "\n")
    for path in (CASE, str(reordered)):
        summary = soa.by_quantity(soa.read_warnings([path]))
        assert summary["Vgs"]["where"] == "xcolumn.xbias.xms1"
        assert summary["Vgs"]["devices"] == 2
        assert summary["Vdb"]["largest"] == pytest.approx(2.1)


def test_devices_are_counted_by_cell():
    cells = soa.by_cell(soa.read_warnings([CASE]))
    assert cells == {"xcolumn.xbias": 1, "xcolumn.xcomp.xlatch": 1, "xpixel_a": 1}


def test_garbled_warning_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("OSDI(debug) n.xcolumn.xbias.xms1.nsg13_hv_pmos: PSP103VA: Vgs=3.6 has exceeded\n")
    with pytest.raises(soa.SoaError):
        soa.read_warnings([str(log)])


def test_log_without_warnings_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 59\n")
    with pytest.raises(soa.SoaError):
        soa.read_warnings([str(log)])


def test_missing_log_fails(tmp_path):
    assert soa.main(["soa", "title", str(tmp_path / "absent.log")]) == 1


def test_solver_iterates_are_kept_out(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(open(CASE).read()
                   + "OSDI(debug) n.xcolumn.xbias.xms1.nsg13_hv_pmos: PSP103VA: Vgs=2.2e+10 has exceeded Vgs_max=3\n")
    iterates = {}
    table = soa.read_warnings([str(log)], iterates=iterates)
    assert table[("xcolumn.xbias.xms1", "Vgs")]["largest"] == pytest.approx(3.6)
    assert iterates == {("xcolumn.xbias.xms1", "Vgs"): 1}
