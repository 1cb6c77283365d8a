import numpy as np
import pytest

from discas import tables


# Synthetic tables

def linear_mos(out_dir, corner="tt", device="nfet_01v8", length=1, vds=0.6):
    vgs = np.arange(101) * 0.01
    gm_id = 30 - 20 * vgs
    density = 1e-7 + 1e-5 * vgs
    current = density * tables.WIDTH
    columns = {
        "vgs": vgs,
        "id": current,
        "id_per_w": density,
        "gm": gm_id * current,
        "gm_id": gm_id,
        "gds": current / 10,
        "vth": np.full(vgs.size, 0.5),
        "vdsat": 0.05 + 0.5 * vgs,
        "cgg": np.full(vgs.size, 1e-15),
    }
    path = tables.mos_path(out_dir, corner, device, length, vds)
    rows = zip(*(columns[name] for name in tables.MOS_COLUMNS))
    tables.write_table(path, "synthetic", tables.MOS_COLUMNS, rows)
    return path


def write_delays(out_dir, corner="tt"):
    rows = [
        ("inv_2", 20e-15, 120e-12, 70e-12, 170e-12, 75e-12),
        ("inv_2", 2e-15, 50e-12, 30e-12, 45e-12, 30e-12),
        ("buf_1", 2e-15, 90e-12, 80e-12, 40e-12, 35e-12),
    ]
    path = tables.delay_path(out_dir, corner)
    tables.write_table(path, "synthetic", tables.DELAY_COLUMNS, rows)
    return path


def replace_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


# MOS loader and width

def test_load_mos_round_trip(tmp_path):
    linear_mos(tmp_path)
    table = tables.load_mos(tmp_path, "tt", "nfet_01v8", 1)
    assert set(table) == set(tables.MOS_COLUMNS)
    assert table["vgs"].size == 101
    assert table["gm_id"][50] == pytest.approx(20)


def test_width_for_linear_table(tmp_path):
    linear_mos(tmp_path)
    # gm/ID = 20 sits at 0.5 V, where the density is 5.1 uA/um
    width = tables.width_for(tmp_path, "tt", "nfet_01v8", 1, gm_id=20, current=10.2e-6)
    assert width == pytest.approx(2.0, rel=1e-12)


def test_width_for_between_points(tmp_path):
    linear_mos(tmp_path)
    width = tables.width_for(tmp_path, "tt", "nfet_01v8", 1.0, gm_id=19.93, current=1e-6)
    density = 1e-7 + 1e-5 * (30 - 19.93) / 20
    assert width == pytest.approx(1e-6 / density, rel=1e-12)


@pytest.mark.parametrize("gm_id", [35, 9.9])
def test_width_for_outside_table(tmp_path, gm_id):
    linear_mos(tmp_path)
    with pytest.raises(ValueError, match="outside"):
        tables.width_for(tmp_path, "tt", "nfet_01v8", 1, gm_id=gm_id, current=1e-6)


def test_width_for_rejects_zero_current(tmp_path):
    linear_mos(tmp_path)
    with pytest.raises(ValueError):
        tables.width_for(tmp_path, "tt", "nfet_01v8", 1, gm_id=20, current=0)


def test_density_takes_crossing_nearest_strong_inversion():
    table = {
        "gm_id": np.array([30.0, 20.0, 22.0, 10.0]),
        "id_per_w": np.array([1.0, 2.0, 3.0, 4.0]),
    }
    assert tables.density_at(table, 21.0) == pytest.approx(3.0 + 1 / 12)


def test_missing_table(tmp_path):
    linear_mos(tmp_path)
    with pytest.raises(FileNotFoundError):
        tables.load_mos(tmp_path, "tt", "nfet_01v8", 2)
    with pytest.raises(FileNotFoundError):
        tables.width_for(tmp_path, "ss_cold", "nfet_01v8", 1, gm_id=20, current=1e-6)


@pytest.mark.parametrize(
    "number, text",
    [
        (0, "# some other table"),
        (1, "vgs,id,gm"),
        (5, "0.03,1e-7"),
        (6, "0.04,abc,1,1,1,1,1,1,1"),
        (7, "0.05,nan,1,1,1,1,1,1,1"),
        (8, ""),
    ],
)
def test_garbled_mos_table(tmp_path, number, text):
    path = linear_mos(tmp_path)
    replace_line(path, number, text)
    with pytest.raises(ValueError):
        tables.load_mos(tmp_path, "tt", "nfet_01v8", 1)


def test_empty_mos_table(tmp_path):
    path = linear_mos(tmp_path)
    path.write_text("")
    with pytest.raises(ValueError):
        tables.load_mos(tmp_path, "tt", "nfet_01v8", 1)


# Delay loader

def test_load_delays_sorted(tmp_path):
    write_delays(tmp_path)
    table = tables.load_delays(tmp_path, "tt")
    assert list(table["cell"]) == ["buf_1", "inv_2", "inv_2"]
    assert list(table["load"]) == [2e-15, 2e-15, 20e-15]


def test_load_delays_one_cell(tmp_path):
    write_delays(tmp_path)
    table = tables.load_delays(tmp_path, "tt", "inv_2")
    assert list(table["load"]) == [2e-15, 20e-15]
    assert table["tpd_rise"][1] == pytest.approx(120e-12)
    with pytest.raises(KeyError):
        tables.load_delays(tmp_path, "tt", "inv_16")


def test_garbled_delay_table(tmp_path):
    path = write_delays(tmp_path)
    replace_line(path, 3, ",2e-15,1,1,1,1")
    with pytest.raises(ValueError):
        tables.load_delays(tmp_path, "tt")
    with pytest.raises(FileNotFoundError):
        tables.load_delays(tmp_path, "ff_hot")


# ngspice output parsing

def write_wrdata(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.7e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_read_wrdata(tmp_path):
    path = tmp_path / "sweep.dat"
    write_wrdata(path, ["v-sweep", "@m.xm1.msky130_fd_pr__nfet_01v8[gm]"], [(0, 1e-9), (0.01, 2e-9)])
    data = tables.read_wrdata(path, ["v-sweep", "@m.xm1.msky130_fd_pr__nfet_01v8[gm]"])
    assert data.shape == (2, 2)
    assert data[1, 1] == pytest.approx(2e-9)


def test_read_wrdata_wrong_vectors(tmp_path):
    path = tmp_path / "sweep.dat"
    write_wrdata(path, ["v-sweep", "v(a)"], [(0, 1)])
    with pytest.raises(ValueError, match="vectors"):
        tables.read_wrdata(path, ["v-sweep", "v(b)"])


@pytest.mark.parametrize("body", ["", "v-sweep v(a)\n", "v-sweep v(a)\n0 1\n0.01\n", "v-sweep v(a)\n0 x\n"])
def test_read_wrdata_garbled(tmp_path, body):
    path = tmp_path / "sweep.dat"
    path.write_text(body)
    with pytest.raises(ValueError):
        tables.read_wrdata(path, ["v-sweep", "v(a)"])


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        tables.read_wrdata(tmp_path / "absent.dat", ["v-sweep"])


def sweep_data(vdd, step=tables.VGS_STEP):
    vgs = np.arange(int(round(vdd / step)) + 1) * step
    current = -1e-6 * (1 + vgs)
    return np.column_stack([vgs, current, 1e-5 * (1 + vgs), 1e-7 + 0 * vgs, -0.9 + 0 * vgs,
                            -0.1 + 0 * vgs, 1e-15 + 0 * vgs])


def test_mos_table_pfet_magnitudes():
    table = tables.mos_table(sweep_data(1.8), 1.8, "p")
    assert table["vgs"].size == 181
    assert np.all(table["id"] > 0)
    assert table["vth"][0] == pytest.approx(0.9)
    assert table["vdsat"][0] == pytest.approx(0.1)
    assert table["gm_id"][0] == pytest.approx(10)
    assert table["id_per_w"][0] == pytest.approx(1e-6 / tables.WIDTH)


def test_mos_table_short_sweep():
    with pytest.raises(ValueError, match="points"):
        tables.mos_table(sweep_data(1.62), 1.8, "n")


def test_mos_table_negative_nfet_current():
    with pytest.raises(ValueError, match="not positive"):
        tables.mos_table(sweep_data(1.8), 1.8, "n")


# Edge measurement

def inverter_waves(vdd=1.8):
    time = np.arange(0, 4001) * 1e-12
    vin = np.interp(time, [0, 1e-9, 1.1e-9, 3e-9, 3.1e-9], [0, 0, vdd, vdd, 0])
    vout = np.interp(time, [0, 1.02e-9, 1.12e-9, 3.05e-9, 3.25e-9], [vdd, vdd, 0, 0, vdd])
    return time, vin, vout


def test_measure_inverter():
    time, vin, vout = inverter_waves()
    edges = tables.measure_cell(time, vin, vout, 1.8, 2e-9)
    assert edges["tpd_fall"] == pytest.approx(20e-12, abs=1e-15)
    assert edges["t_fall"] == pytest.approx(80e-12, abs=1e-15)
    assert edges["tpd_rise"] == pytest.approx(100e-12, abs=1e-15)
    assert edges["t_rise"] == pytest.approx(160e-12, abs=1e-15)


def test_measure_unsettled_output():
    time, vin, vout = inverter_waves()
    vout = np.minimum(vout, 1.7)
    with pytest.raises(ValueError, match="settled"):
        tables.measure_cell(time, vin, vout, 1.8, 2e-9)


def test_measure_stuck_output():
    time, vin, _ = inverter_waves()
    with pytest.raises(ValueError, match="switch"):
        tables.measure_cell(time, vin, np.zeros_like(time), 1.8, 2e-9)


def test_crossing_absent():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="crossing"):
        tables.crossing(time, np.zeros(11), 0.9, rising=True)


# Corners, decks and cell netlists

def test_read_corners(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'
                    '[[corner]]\nname = "ss_cold"\nprocess = "ss"\nvdd = 1.62\ntemp = -20\n')
    corners = tables.read_corners(path)
    assert corners == [tables.Corner("tt", "tt", 1.8, 27.0), tables.Corner("ss_cold", "ss", 1.62, -20.0)]


def test_read_corners_incomplete(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\n')
    with pytest.raises(ValueError, match="temp"):
        tables.read_corners(path)
    path.write_text('kind = "models"\n')
    with pytest.raises(ValueError, match="corner"):
        tables.read_corners(path)


def test_missing_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FileNotFoundError):
        tables.model_library()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RuntimeError):
        tables.cell_library()


def test_mos_netlist_junctions():
    instances = tables.mos_instances()
    lines = tables.mos_netlist(instances)
    devices = [line for line in lines if line.startswith("xm")]
    assert len(devices) == sum(len(d.lengths) for d in tables.DEVICES.values()) * len(tables.VDS_VALUES)
    for line in devices:
        for key in ("ad=", "as=", "pd=", "ps=", "l=", "w="):
            assert key in line


LIBRARY = """* made-up cells
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u
+ l=150000u
.ends
.subckt sky130_fd_sc_hd__odd_1 A B VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


def test_extract_cells_adds_junctions():
    cells = tables.extract_cells(LIBRARY, ("inv_1",))
    text, ports = cells["inv_1"]
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert "ad=0.1885" in text
    assert "pd=2.58" in text
    assert "l=150000u ad=0.29" in text


def test_extract_cells_missing():
    with pytest.raises(KeyError):
        tables.extract_cells(LIBRARY, ("inv_1", "buf_2"))


def test_cell_netlist_ports():
    corner = tables.Corner("tt", "tt", 1.8, 27)
    lines = tables.cell_netlist(tables.extract_cells(LIBRARY, ("inv_1",)), corner)
    assert "xo_inv_1_20f in 0 0 vdd vdd o_inv_1_20f sky130_fd_sc_hd__inv_1" in lines
    assert "co_inv_1_20f o_inv_1_20f 0 2e-14" in lines
    with pytest.raises(ValueError, match="port"):
        tables.cell_netlist(tables.extract_cells(LIBRARY, ("odd_1",)), corner)


def test_device_line_without_width():
    with pytest.raises(ValueError, match="width"):
        tables.with_junctions("X0 a b c d sky130_fd_pr__nfet_01v8 l=150000u")
