"""Liberty writer and merge: liberty-parser reads what we write, round trips are exact,
the header follows the kit's conventions, and bad frames fail naming the cell."""
import numpy as np
import pandas as pd
import pytest
from liberty.parser import parse_liberty

from yovmin import kit
from yovmin.liberty import merge, write

TT = "tt_025C_1v80"


def frames(cell="inv_1", scale=1.0):
    """Small frames in the writer's schema (values are arbitrary, the writer must keep them exactly)."""
    rows = []
    for tab in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        for i, s in enumerate([0.01, 0.1, 1.5]):
            for j, c in enumerate([0.0005, 0.01]):
                rows.append(dict(cell=cell, corner=TT, netlist="schematic", pin="Y", related_pin="A",
                                 timing_type="combinational", timing_sense="negative_unate", when="",
                                 table=tab, i=i, j=j, index_1=s, index_2=c,
                                 value=scale * (0.0123456789 + s + 7 * c + len(tab) * 1e-4)))
    pins = pd.DataFrame([
        dict(cell=cell, corner=TT, pin="A", direction="input", capacitance=0.00231, rise_capacitance=0.0024,
             fall_capacitance=0.00222, function="", three_state="", clock=False),
        dict(cell=cell, corner=TT, pin="Y", direction="output", capacitance=np.nan, rise_capacitance=np.nan,
             fall_capacitance=np.nan, function="(!A)", three_state="", clock=False)])
    leak = pd.DataFrame([dict(cell=cell, corner=TT, when="", value=0.0047),
                         dict(cell=cell, corner=TT, when="!A", value=0.0034),
                         dict(cell=cell, corner=TT, when="A", value=0.0059)])
    return pd.DataFrame(rows), pins, leak


def test_round_trip_is_identity(tmp_path):
    p = write.write_cell("inv_1", TT, "schematic", *frames(), path=tmp_path / "inv_1.lib")
    text = p.read_text()
    assert str(parse_liberty(text)) + "\n" == text


def test_values_kept_to_seven_digits(tmp_path):
    t, pins, leak = frames()
    p = write.write_cell("inv_1", TT, "schematic", t, pins, leak, path=tmp_path / "inv_1.lib")
    cell = parse_liberty(p.read_text()).get_groups("cell")[0]
    tab = [g for g in cell.get_groups("pin") if "Y" in str(g.args[0])][0]
    cr = tab.get_groups("timing")[0].get_group("cell_rise").get_array("values")
    want = t[t.table == "cell_rise"].pivot(index="i", columns="j", values="value").to_numpy()
    assert np.allclose(cr, want, rtol=1e-6, atol=0)


def test_header_follows_kit(tmp_path):
    h = kit.header(TT)
    lib = parse_liberty((write.write_cell("inv_1", TT, "x", *frames(), path=tmp_path / "a.lib")).read_text())
    assert str(lib["time_unit"]).strip('"') == h.time_unit == "1ns"
    assert float(lib["slew_derate_from_library"]) == h.slew_derate_from_library
    assert float(lib["slew_lower_threshold_pct_rise"]) == h.slew_lower_threshold_pct_rise
    assert str(lib["default_operating_conditions"]).strip('"') == TT
    oc = lib.get_groups("operating_conditions")[0]
    assert float(oc["voltage"]) == 1.8 and float(oc["temperature"]) == 25.0
    vmap = {str(a.value[0]).strip('"'): float(a.value[1]) for a in lib.attributes if a.name == "voltage_map"}
    assert vmap == {"VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VPWR": 1.8}
    cell = lib.get_groups("cell")[0]
    pg = {str(g.args[0]).strip('"'): str(g["pg_type"]).strip('"') for g in cell.get_groups("pg_pin")}
    assert pg == {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
    for p in cell.get_groups("pin"):
        assert str(p["related_power_pin"]).strip('"') == "VPWR"
        assert str(p["related_ground_pin"]).strip('"') == "VGND"


def test_low_supply_corner_header(tmp_path):
    # below the shipped supplies the header keeps the kit's conventions and names our corner
    lib = parse_liberty(write.write_cell("inv_1", "tt_n40C_0v45", "x", *frames(), path=tmp_path / "a.lib").read_text())
    assert float(lib["nom_voltage"]) == 0.45 and float(lib["nom_temperature"]) == -40.0
    assert str(lib["default_operating_conditions"]).strip('"') == "tt_n40C_0v45"
    assert float(lib["input_threshold_pct_rise"]) == kit.header(TT).input_threshold_pct_rise


def test_merge_equals_direct_write(tmp_path):
    a = write.write_cell("inv_1", TT, "x", *frames("inv_1"), path=tmp_path / "c" / "inv_1.lib")
    b = write.write_cell("inv_4", TT, "x", *frames("inv_4", 0.5), path=tmp_path / "c" / "inv_4.lib")
    m = merge.merge([b, a], TT, tmp_path / "m.lib")
    direct = write.library_group(TT, [write.cell_group("inv_1", TT, *frames("inv_1")),
                                      write.cell_group("inv_4", TT, *frames("inv_4", 0.5))])
    assert m.read_text() == write.text(direct)
    assert str(parse_liberty(m.read_text())) + "\n" == m.read_text()


def test_merge_refuses_mixed_corners(tmp_path):
    a = write.write_cell("inv_1", TT, "x", *frames(), path=tmp_path / "a.lib")
    b = write.write_cell("inv_4", "tt_100C_1v80", "x", *frames("inv_4"), path=tmp_path / "b.lib")
    with pytest.raises(ValueError, match="disagree"):
        merge.merge([a, b], TT, tmp_path / "m.lib")


def test_missing_table_entry_names_cell(tmp_path):
    t, pins, leak = frames()
    t.loc[3, "value"] = np.nan
    with pytest.raises(ValueError, match="inv_1"):
        write.write_cell("inv_1", TT, "x", t, pins, leak, path=tmp_path / "a.lib")


def test_ff_group_written(tmp_path):
    t, pins, leak = frames()
    ff = {"ff": {"IQ": "IQ", "IQN": "IQN", "next_state": "D", "clocked_on": "CLK", "clear": "!RESET_B"}}
    lib = parse_liberty(write.write_cell("inv_1", TT, "x", t, pins, leak, ff, path=tmp_path / "a.lib").read_text())
    g = lib.get_groups("cell")[0].get_groups("ff")[0]
    assert str(g["next_state"]).strip('"') == "D" and str(g["clear"]).strip('"') == "!RESET_B"
