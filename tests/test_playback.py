# ==============================================================================
#  test_playback.py  transient playback against planted charge errors
# ==============================================================================

import copy

import pytest

from ebbcurrent import netlist, spice, studies, verify


def _with_gate_charge(table, change):
    bad = copy.deepcopy(table)
    bad.qg = change(bad)
    return bad


def _worst(narrow_tables, loaded, build):
    pairs = [tuple(narrow_tables.kinds)]
    driver = netlist.read_cell(studies.RING_CELL)
    job, names = verify.playback_tran_job(pairs, loaded, "tt", narrow_tables.header, 26e3, driver)
    [result] = spice.run_jobs([job], narrow_tables.header, build)
    delays, charges = verify.playback_tran_points(pairs, result, names, "tt")
    return (max(delays, key=lambda point: point.ratio), max(charges, key=lambda point: point.ratio))


@pytest.fixture(scope="module")
def worst_points(narrow_tables, tmp_path_factory):
    # The gate charge reaches the delay only through the clkinv_1 driver, so
    # doubling it, or losing its Vds offsets, must fail the bound.
    clean = dict(narrow_tables.tables)
    zero, _ = narrow_tables.tables[narrow_tables.kinds[0].key].record["rails"]
    doubled = {key: _with_gate_charge(table, lambda bad: 2 * bad.qg) for key, table in clean.items()}
    no_offsets = {key: _with_gate_charge(table, lambda bad: bad.qg - bad.qg[zero:zero + 1, :])
                  for key, table in clean.items()}
    build = tmp_path_factory.mktemp("playback")
    return {name: _worst(narrow_tables, loaded, build)
            for name, loaded in (("clean", clean), ("doubled", doubled), ("no_offsets", no_offsets))}


def test_clean_tables_play_back_within_the_bounds(worst_points):
    delay, charge = worst_points["clean"]
    assert delay.ratio < 1 and charge.ratio < 1
    assert delay.off_grid == ""


def test_doubled_gate_charge_fails_both_bounds(worst_points):
    delay, charge = worst_points["doubled"]
    assert delay.ratio > 1 and charge.ratio > 1


def test_gate_charge_without_its_vds_offsets_fails_the_charge_bound(worst_points):
    # measured: the delay bound alone stays at 0.15 for this error
    _, charge = worst_points["no_offsets"]
    assert charge.ratio > 1
