"""Sizing table lookup"""

import csv

import pytest

from sizing import lookup

GMID_FIELDS = ["corner", "device", "l", "vds", "vgs", "id_w", "gm_id", "vdsat", "vth", "gds_w", "gm_gds",
               "cgg_w", "ft"]


def write(path, fields, rows):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        writer.writerows(rows)


@pytest.fixture
def tables(tmp_path):
    rows = []

    # Synthetic curve: gm/ID falls from 20 to 5 as VGS goes 0.4 to 1.0, ID/W = 10 VGS times the VDS scale
    for vds, scale in ((0.3, 1.0), (0.9, 2.0)):
        rows.append({"corner": "tt", "device": "nfet_01v8", "l": 0.5, "vds": vds, "vgs": 0.3,
                     "id_w": 3 * scale, "gm_id": 18, "vdsat": 0.05, "vth": 0.6, "gds_w": 0.1, "gm_gds": 100,
                     "cgg_w": 2, "ft": 1})
        for k in range(7):
            vgs = 0.4 + 0.1 * k
            rows.append({"corner": "tt", "device": "nfet_01v8", "l": 0.5, "vds": vds, "vgs": vgs,
                         "id_w": 10 * vgs * scale, "gm_id": 20 - 2.5 * k, "vdsat": 0.05 + 0.05 * k,
                         "vth": 0.6, "gds_w": 0.1, "gm_gds": 100, "cgg_w": 2, "ft": 1 + k})
    write(tmp_path / "gmid.csv", GMID_FIELDS, rows)

    write(tmp_path / "fo4.csv", ["corner", "cell", "tphl_ps", "tplh_ps", "tpd_ps"],
          [{"corner": "tt", "cell": "inv_1", "tphl_ps": 60, "tplh_ps": 70, "tpd_ps": 65},
           {"corner": "ss_hot", "cell": "inv_1", "tphl_ps": 80, "tplh_ps": 90, "tpd_ps": 85}])

    # Starved delay of exactly 1000 ps x (C / 10 fF) / (I / 10 uA)
    starved = [{"corner": "tt", "current_ua": i, "load_ff": c, "tpd_ps": 1000 * (c / 10) / (i / 10)}
               for i in (5, 10, 20, 40) for c in (5, 10, 50)]
    write(tmp_path / "starved.csv", ["corner", "current_ua", "load_ff", "tpd_ps"], starved)
    return tmp_path


def test_width_at_swept_vds(tables):
    # gm/ID 12.5 sits at VGS 0.7, where ID/W is 7 uA/um
    assert lookup.width(14e-6, 12.5, 0.5, "tt", vds=0.3, folder=tables) == pytest.approx(2.0)
    assert lookup.width(14e-6, 12.5, 0.5, "tt", vds=0.9, folder=tables) == pytest.approx(1.0)


def test_point_between_vds_and_gm_id(tables):
    found = lookup.point("nfet_01v8", 0.5, "tt", 11.25, vds=0.6, folder=tables)
    assert found["vgs"] == pytest.approx(0.75)
    assert found["id_w"] == pytest.approx(7.5 * 1.5)
    assert found["ft"] == pytest.approx(4.5)


def test_weak_side_is_ignored(tables):
    # gm/ID 19 appears on the weak side too (VGS 0.3 reads 18), so the strong side must be taken
    assert lookup.point("nfet_01v8", 0.5, "tt", 19, vds=0.3, folder=tables)["vgs"] == pytest.approx(0.44)


def test_out_of_range_and_unknown(tables):
    with pytest.raises(lookup.TableError):
        lookup.point("nfet_01v8", 0.5, "tt", 25, folder=tables)
    with pytest.raises(lookup.TableError):
        lookup.point("nfet_01v8", 0.5, "tt", 10, vds=1.5, folder=tables)
    with pytest.raises(lookup.TableError):
        lookup.point("nfet_01v8", 0.3, "tt", 10, folder=tables)
    with pytest.raises(lookup.TableError):
        lookup.fo4("ff_cold", folder=tables)


def test_fo4_picks_the_corner(tables):
    assert lookup.fo4("tt", folder=tables) == 65
    assert lookup.fo4("ss_hot", folder=tables) == 85


def test_starved_delay_power_law(tables):
    assert lookup.starved_delay("tt", 15e-6, 30e-15, folder=tables) == pytest.approx(2000, rel=1e-6)
    assert lookup.starved_delay("tt", 40e-6, 5e-15, folder=tables) == pytest.approx(125, rel=1e-6)
    with pytest.raises(lookup.TableError):
        lookup.starved_delay("tt", 80e-6, 5e-15, folder=tables)


def test_missing_and_garbled_tables(tmp_path):
    with pytest.raises(lookup.TableError):
        lookup.fo4("tt", folder=tmp_path)
    write(tmp_path / "fo4.csv", ["corner", "cell", "tpd_ps"], [{"corner": "tt", "cell": "inv_1", "tpd_ps": "abc"}])
    with pytest.raises(lookup.TableError):
        lookup.fo4("tt", folder=tmp_path)
