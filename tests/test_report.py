# ----------------------------------------------------------------------------
# test_report.py  Tables of the committed report
# ----------------------------------------------------------------------------
from onqrit import report

NFET = "sky130_fd_pr__special_nfet_latch"


def vth_row(length, temp_c, method, vds, vth, flag=""):
    return {"model": NFET, "kind": "nfet", "roles": "pull_down access", "devices": "X0 X1", "w_um": 0.21,
            "l_um": length, "netlist_l_um": 0.15, "temp_c": temp_c, "vds_v": vds, "method": method,
            "vth_v": vth, "extrapolated": bool(flag), "flag": flag}


def table_line(lines, start):
    found = [line for line in lines if line.startswith(start)]
    assert len(found) == 1, found
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_device_vth_table_and_spread():
    rows = [
        vth_row(0.15, 25.0, "constant_current", 1.8, 0.574),
        vth_row(0.1725, 25.0, "constant_current", 1.8, 0.590, "length above bound bin 0.075 to 0.1505 um"),
        vth_row(0.1275, 25.0, "constant_current", 1.8, 0.551),
        vth_row(0.15, -40.0, "constant_current", 1.8, 0.640),
        vth_row(0.15, 125.0, "constant_current", 1.8, 0.480),
        vth_row(0.15, 25.0, "max_gm", 0.05, 0.601),
        vth_row(0.15, 25.0, "constant_current", 0.05, 0.612),
    ]
    # The spread is the range, whatever the order of the rows
    for table in (rows, rows[::-1]):
        lines = report.device_lines(table)
        head = table_line(lines, "| Model | W (um) | Netlist L (um) | L (um)")
        assert head[4:7] == ["Constant current at 0.05 V (V)", "Constant current at 1.8 V (V)", "Max gm at 0.05 V (V)"]
        assert table_line(lines, f"| {NFET} | 0.21 | 0.15 | 0.15 |")[4:] == ["0.612", "0.574", "0.601", ""]
        assert table_line(lines, f"| {NFET} | 0.21 | 0.15 | 0.1725 |")[-1] == "length above bound bin 0.075 to 0.1505 um"
        spread = table_line(lines, f"| {NFET} | 0.21 | 0.15 | Constant current at 1.8 V |")
        assert spread[4:] == ["23", "160", "-40 to 125", "1"]
        single = table_line(lines, f"| {NFET} | 0.21 | 0.15 | Max gm at 0.05 V |")
        assert single[4:6] == ["", ""]
