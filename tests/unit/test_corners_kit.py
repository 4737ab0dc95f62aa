"""Corner names and the kit Liberty header (values read from sky130_fd_sc_hd__tt_025C_1v80.lib, open_pdks sky130A)."""
import pytest

from yovmin import kit
from yovmin.corners import Corner


@pytest.mark.parametrize("name", ["tt_025C_1v80", "ss_n40C_1v28", "ff_100C_1v95", "tt_125C_0v35", "tt_n40C_0v45"])
def test_corner_round_trip(name):
    assert Corner.parse(name).name == name


def test_corner_rejects_garbage():
    with pytest.raises(ValueError, match="tt_25C"):
        Corner.parse("tt_25C_1v8")


def test_every_shipped_corner_parses():
    names = kit.shipped_corners()
    assert "tt_025C_1v80" in names and "ss_n40C_1v28" in names
    for n in names:
        c = Corner.parse(n)
        oc = kit.header(n).operating_conditions[n] if n == "tt_025C_1v80" else None
        if oc:
            assert oc["voltage"] == pytest.approx(c.vdd_V) and oc["temperature"] == pytest.approx(c.temp_C)


def test_header_conventions_tt():
    h = kit.header("tt_025C_1v80")
    assert (h.slew_lower_threshold_pct_rise, h.slew_upper_threshold_pct_rise) == (20.0, 80.0)
    assert h.input_threshold_pct_rise == h.output_threshold_pct_fall == 50.0
    assert h.slew_derate_from_library == 1.0
    assert h.time_scale_s == pytest.approx(1e-9) and h.cap_scale_F == pytest.approx(1e-12)
    assert h.templates["del_1_7_7"]["variable_2"] == "total_output_net_capacitance"


def test_ss_corner_header_matches_its_name():
    h = kit.header("ss_n40C_1v28")
    oc = h.operating_conditions["ss_n40C_1v28"]
    assert oc["voltage"] == pytest.approx(1.28) and oc["temperature"] == pytest.approx(-40)


def test_cell_grids_and_functions():
    rows = kit.timing_groups("tt_025C_1v80", "inv_1")
    assert len(rows) == 1 and rows[0]["timing_sense"] == "negative_unate"
    grid = rows[0]["tables"]["cell_rise"]
    assert len(grid["index_1"]) == 7 and grid["index_1"][0] == pytest.approx(0.01)
    assert kit.pin_functions("tt_025C_1v80", "inv_1") == {"Y": "(!A)"}


def test_ports_in_kit_order():
    assert kit.kit_subckt_ports("dfrtp_1") == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_missing_cell_named():
    with pytest.raises(kit.KitError, match="nosuch_7"):
        kit.kit_subckt_ports("nosuch_7")
    with pytest.raises(kit.KitError, match="tt_025C_9v99"):
        kit.liberty_path("tt_025C_9v99")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.pdk_root()
