# ==============================================================================
#  test_tables.py  table files, interpolation and table2D text
# ==============================================================================

import numpy as np
import pytest

from ebbcurrent import spice, tables
from ebbcurrent.spice import Job
from ebbcurrent.tables import Table, TableError

VGS = np.array([0.0, 0.3, 0.5, 1.2])         # V, uneven steps
VDS = np.array([0.0, 0.2, 0.9])              # V, uneven steps

RECORD = {"device": "sky130_fd_pr__nfet_01v8", "corner": "tt", "vdd": 1.8}

TABLE2D_DECK = """* table2D source beside the Table interpolation
.model tab table2d (offset=0 gain=1 order=2 file="ids.table")
Vx  x  0  {vds}
Vy  y  0  {vgs}
Vo  o  0  0
a1  %vd(x 0) %vd(y 0) %id(o 0) tab

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
op
let table = -i(Vo)
wrdata table.dat table
.endc

.end
"""


# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

# The squared cross term keeps the surface off any bilinear form. Expected
# values therefore come from the four corner values, not from the formula.
def surface(vgs, vds):
    return 1.0 + 2.0 * vgs + 3.0 * vds + 5.0 * vgs * vds + 7.0 * vgs ** 2 * vds ** 2


def make_table(**changes):
    ids = surface(VGS[:, None], VDS[None, :])
    arrays = {"vgs": VGS.copy(), "vds": VDS.copy(), "ids": ids,
              "qg": 1e-15 * ids, "qd": -2e-15 * ids, "record": dict(RECORD)}
    arrays.update(changes)
    return Table(**arrays)


def by_hand(values, vgs, vds, row, column):
    low_g, high_g = VGS[row], VGS[row + 1]
    low_d, high_d = VDS[column], VDS[column + 1]
    share_g = (vgs - low_g) / (high_g - low_g)
    share_d = (vds - low_d) / (high_d - low_d)
    return ((1 - share_g) * (1 - share_d) * values[row, column]
            + share_g * (1 - share_d) * values[row + 1, column]
            + (1 - share_g) * share_d * values[row, column + 1]
            + share_g * share_d * values[row + 1, column + 1])


def read_table2d(text):
    numbers = [line.split() for line in text.splitlines()
               if line.strip() and not line.lstrip().startswith("*")]
    columns, rows = int(numbers[0][0]), int(numbers[1][0])
    x_axis = np.array(numbers[2], dtype=float)
    y_axis = np.array(numbers[3], dtype=float)
    data = np.array(numbers[4:], dtype=float)
    return columns, rows, x_axis, y_axis, data


# ------------------------------------------------------------------------------
#  Interpolation
# ------------------------------------------------------------------------------

def test_surface():
    ids = make_table().ids
    corners = [ids[0, 0], ids[0, -1], ids[-1, 0], ids[-1, -1]]
    assert len(set(corners)) == 4
    assert by_hand(ids, 0.4, 0.5, 1, 1) != pytest.approx(surface(0.4, 0.5), rel=1e-3)


@pytest.mark.parametrize("vgs, vds, row, column", [
    (0.4,  0.5,  1, 1),
    (1.0,  0.75, 2, 1),
    (0.1,  0.85, 0, 1),
    (1.15, 0.05, 2, 0),
    (1.2,  0.9,  2, 1),
])
def test_bilinear(vgs, vds, row, column):
    table = make_table()
    for name in tables.QUANTITIES:
        values = getattr(table, name)
        expected = by_hand(values, vgs, vds, row, column)
        assert table(name, vgs, vds) == pytest.approx(expected, rel=1e-12)


def test_bilinear_arrays():
    table = make_table()
    vgs = np.array([[0.4, 1.0], [0.1, 1.15]])
    vds = np.array([[0.5, 0.75], [0.85, 0.05]])
    found = table("ids", vgs, vds)
    assert found.shape == (2, 2)
    assert found[1, 0] == pytest.approx(by_hand(table.ids, 0.1, 0.85, 0, 1), rel=1e-12)


@pytest.mark.parametrize("vgs, vds", [
    (1.2 + 1e-6, 0.5),
    (0.4, 0.9 + 1e-6),
    (-1e-6, 0.5),
    (0.4, -1e-6),
    (np.nan, 0.5),
])
def test_probe_out_of_range(vgs, vds):
    with pytest.raises(ValueError):
        make_table()("ids", vgs, vds)


def test_unknown_quantity():
    with pytest.raises(TableError, match="gm"):
        make_table()("gm", 0.4, 0.5)


# ------------------------------------------------------------------------------
#  Table record checks
# ------------------------------------------------------------------------------

def test_value_not_finite():
    ids = make_table().ids.copy()
    ids[2, 1] = np.nan
    with pytest.raises(TableError, match="ids"):
        make_table(ids=ids)

    qd = make_table().qd.copy()
    qd[0, 2] = np.inf
    with pytest.raises(TableError, match="qd"):
        make_table(qd=qd)


@pytest.mark.parametrize("axis", [
    np.array([0.0, 0.3, 0.3, 1.2]),
    np.array([0.0, 0.5, 0.3, 1.2]),
    np.array([1.2, 0.5, 0.3, 0.0]),
])
def test_axis_not_rising(axis):
    with pytest.raises(TableError, match="rising"):
        make_table(vgs=axis)


def test_axis_nan():
    with pytest.raises(TableError):
        make_table(vgs=np.array([0.0, np.nan, 0.5, 1.2]))


def test_shape_mismatch():
    with pytest.raises(TableError, match="shape"):
        make_table(vds=np.array([0.0, 0.9]))


# ------------------------------------------------------------------------------
#  Files
# ------------------------------------------------------------------------------

def test_round_trip(tmp_path):
    table = make_table()
    path = tables.table_path(tmp_path, "tt", "sky130_fd_pr__nfet_01v8_w0.42_l0.15")
    assert path == tmp_path / "tables" / "tt" / "sky130_fd_pr__nfet_01v8_w0.42_l0.15.npz"

    tables.save(table, path)
    loaded = tables.load(path)
    for name in ("vgs", "vds") + tables.QUANTITIES:
        assert np.array_equal(getattr(loaded, name), getattr(table, name))
    assert loaded.record == RECORD
    assert sorted(item.name for item in path.parent.iterdir()) == [path.name]


def test_load_missing(tmp_path):
    with pytest.raises(TableError, match="missing"):
        tables.load(tmp_path / "absent.npz")


def test_load_random_bytes(tmp_path):
    path = tmp_path / "garbled.npz"
    path.write_bytes(np.random.default_rng(7).bytes(512))
    with pytest.raises(TableError, match="garbled.npz"):
        tables.load(path)


@pytest.mark.parametrize("name", ("vgs", "vds") + tables.QUANTITIES + ("record",))
def test_load_lacking_array(tmp_path, name):
    table = make_table()
    arrays = {key: getattr(table, key) for key in ("vgs", "vds") + tables.QUANTITIES}
    arrays["record"] = np.array('{"device": "sky130_fd_pr__nfet_01v8"}')
    del arrays[name]
    path = tmp_path / "short.npz"
    np.savez(path, **arrays)
    with pytest.raises(TableError, match="short.npz"):
        tables.load(path)


def test_load_garbled_record(tmp_path):
    table = make_table()
    path = tmp_path / "record.npz"
    np.savez(path, vgs=table.vgs, vds=table.vds, ids=table.ids, qg=table.qg, qd=table.qd,
             record=np.array("{device: nfet"))
    with pytest.raises(TableError, match="record.npz"):
        tables.load(path)


def test_load_value_not_finite(tmp_path):
    table = make_table()
    path = tmp_path / "nan.npz"
    ids = table.ids.copy()
    ids[1, 1] = np.nan
    np.savez(path, vgs=table.vgs, vds=table.vds, ids=ids, qg=table.qg, qd=table.qd,
             record=np.array("{}"))
    with pytest.raises(TableError, match="finite"):
        tables.load(path)


def test_load_truncated(tmp_path):
    path = tmp_path / "truncated.npz"
    tables.save(make_table(), path)
    path.write_bytes(path.read_bytes()[:400])
    with pytest.raises(TableError):
        tables.load(path)


# ------------------------------------------------------------------------------
#  table2D text
# ------------------------------------------------------------------------------

def test_table2d_layout():
    table = make_table()
    columns, rows, x_axis, y_axis, data = read_table2d(tables.table2d_text(table, "ids"))
    assert (columns, rows) == (len(VDS), len(VGS))
    assert np.array_equal(x_axis, VDS)
    assert np.array_equal(y_axis, VGS)
    assert data.shape == (len(VGS), len(VDS))
    assert np.allclose(data, table.ids, rtol=1e-12, atol=0)


def test_table2d_scale():
    table = make_table()
    text = tables.table2d_text(table, "qg", scale=1e15)
    assert text.splitlines()[0] == "* sky130_fd_pr__nfet_01v8 qg"
    data = read_table2d(text)[4]
    assert np.allclose(data, table.qg * 1e15, rtol=1e-12, atol=0)


def test_table2d_in_ngspice(tmp_path, fresh_version):
    table = make_table()
    vgs, vds = 0.4, 0.5
    job = Job(name="table2d", deck=TABLE2D_DECK.format(vgs=vgs, vds=vds),
              outputs={"table.dat": 1}, inputs={"ids.table": tables.table2d_text(table, "ids")})
    result, = spice.run_jobs([job], "", build=tmp_path)

    simulated = np.loadtxt(result.path("table.dat"), skiprows=1, ndmin=2)[0, -1]
    expected = float(table("ids", vgs, vds))
    assert expected == pytest.approx(by_hand(table.ids, vgs, vds, 1, 1), rel=1e-12)
    assert simulated == pytest.approx(expected, rel=1e-9)
