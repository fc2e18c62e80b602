# ----------------------------------------------------------------------------
# test_corner.py : corner names, kits and shipped corners
# ----------------------------------------------------------------------------

import pytest

from uvhat.corner import (Corner, CornerError, KitNotFound, kits, listing,
                          nearest_shipped, parse, shipped)

LIBRARY = "sky130_fd_sc_hd"


def lib_folder(base, kit="sky130A"):
    folder = base / kit / "libs.ref" / LIBRARY / "lib"
    folder.mkdir(parents=True)
    return folder


# ----------------------------------------------------------------------------
# Names
# ----------------------------------------------------------------------------

def test_parse_fields():
    assert parse("ss_125C_1v60") == Corner("ss_125C_1v60", "ss", 125.0, 1.60)
    assert parse("tt_n40C_1v80") == Corner("tt_n40C_1v80", "tt", -40.0, 1.80)
    assert parse("tt_025C_1v80").temp == 25.0
    assert parse("ff_100C_1v95").vdd == 1.95
    assert parse("sf_150C_1v60").process == "sf"


@pytest.mark.parametrize("name", ["ss125C_1v60", "xx_125C_1v60", "ss_125_1v60",
                                  "ss_125C_160", "", "ss_125C_1v60_ccsnoise",
                                  "SS_125C_1v60", None])
def test_malformed_name_fails(name):
    with pytest.raises(CornerError) as error:
        parse(name)
    assert repr(name) in str(error.value)
    assert "ss_125C_1v60" in str(error.value)


@pytest.mark.parametrize("name, extrapolated", [
    ("ss_n40C_1v60", False),
    ("ss_125C_1v60", False),
    ("ss_n41C_1v60", True),
    ("ss_126C_1v60", True),
    ("ss_150C_1v60", True),
    ("tt_025C_1v80", False),
])
def test_extrapolation_limits(name, extrapolated):
    assert parse(name).extrapolated is extrapolated


# ----------------------------------------------------------------------------
# Kits
# ----------------------------------------------------------------------------

def test_kits_sorted_folders_only(tmp_path):
    (tmp_path / "sky130A").mkdir()
    (tmp_path / "ihp-sg13g2").mkdir()
    (tmp_path / "asap7").mkdir()
    (tmp_path / ".cache").mkdir()
    (tmp_path / "README.md").write_text("")
    assert kits(tmp_path) == ["asap7", "ihp-sg13g2", "sky130A"]


def test_kits_from_environment():
    assert "sky130A" in kits()


def test_missing_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitNotFound, match="PDK_ROOT is not set"):
        kits()
    with pytest.raises(KitNotFound, match="not a folder"):
        kits(tmp_path / "absent")


# ----------------------------------------------------------------------------
# Shipped corners
# ----------------------------------------------------------------------------

def test_shipped_sky130a():
    names = [c.name for c in shipped()]
    assert len(names) == len(set(names))
    assert {"tt_025C_1v80", "tt_100C_1v80", "ss_100C_1v60", "ff_100C_1v95",
            "ss_n40C_1v60", "ff_n40C_1v95"} <= set(names)
    assert "ss_125C_1v60" not in names
    assert not any(c.extrapolated for c in shipped())


def test_ccsnoise_listed_once(tmp_path):
    folder = lib_folder(tmp_path)
    (folder / f"{LIBRARY}__ss_n40C_1v60.lib").write_text("")
    (folder / f"{LIBRARY}__ss_n40C_1v60_ccsnoise.lib").write_text("")
    (folder / f"{LIBRARY}__ff_n40C_1v95_ccsnoise.lib").write_text("")
    assert [c.name for c in shipped(pdk_root=tmp_path)] == ["ss_n40C_1v60",
                                                            "ff_n40C_1v95"]


def test_shipped_malformed_file_name_fails(tmp_path):
    folder = lib_folder(tmp_path)
    (folder / f"{LIBRARY}__ss_100C_1v60.lib").write_text("")
    (folder / f"{LIBRARY}__ss_100C.lib").write_text("")
    with pytest.raises(CornerError, match="ss_100C.lib"):
        shipped(pdk_root=tmp_path)


def test_shipped_empty_folder_fails(tmp_path):
    lib_folder(tmp_path)
    with pytest.raises(KitNotFound, match="no sky130_fd_sc_hd__"):
        shipped(pdk_root=tmp_path)


def test_nokit_lists_kits_found():
    with pytest.raises(KitNotFound) as error:
        shipped(kit="nokit")
    assert error.value.found == kits()
    assert "sky130A" in error.value.found
    assert "nokit" in str(error.value) and "sky130A" in str(error.value)


# ----------------------------------------------------------------------------
# Nearest shipped corner
# ----------------------------------------------------------------------------

def corners(*names):
    return [parse(name) for name in names]


def test_nearest_prefers_temperature_at_equal_supply():
    target = parse("ss_125C_1v60")
    for order in (corners("ss_n40C_1v60", "ss_100C_1v60"),
                  corners("ss_100C_1v60", "ss_n40C_1v60")):
        assert nearest_shipped(target, order).name == "ss_100C_1v60"


def test_nearest_prefers_supply_before_temperature():
    target = parse("ss_125C_1v60")
    for order in (corners("ss_100C_1v40", "ss_n40C_1v60"),
                  corners("ss_n40C_1v60", "ss_100C_1v40")):
        assert nearest_shipped(target, order).name == "ss_n40C_1v60"


def test_nearest_keeps_process():
    target = parse("ff_125C_1v95")
    for order in (corners("tt_100C_1v80", "ss_100C_1v60", "ff_n40C_1v95"),
                  corners("ff_n40C_1v95", "ss_100C_1v60", "tt_100C_1v80")):
        assert nearest_shipped(target, order).name == "ff_n40C_1v95"


def test_nearest_tie_ignores_order():
    target = parse("tt_030C_1v80")
    for order in (corners("tt_100C_1v80", "tt_n40C_1v80"),
                  corners("tt_n40C_1v80", "tt_100C_1v80")):
        assert nearest_shipped(target, order).name == "tt_n40C_1v80"


def test_nearest_in_kit():
    assert nearest_shipped(parse("ss_125C_1v60"), shipped()).name == "ss_100C_1v60"
    assert nearest_shipped(parse("ff_125C_1v95"), shipped()).name == "ff_100C_1v95"


def test_nearest_without_process_fails():
    with pytest.raises(LookupError, match="no shipped corner of process sf"):
        nearest_shipped(parse("sf_125C_1v60"), shipped())


# ----------------------------------------------------------------------------
# Listing
# ----------------------------------------------------------------------------

def test_listing_names_every_kit_and_corner():
    text = listing()
    for kit in kits():
        assert f"  {kit}\n" in text

    lines  = text.splitlines()
    header = next(line for line in lines if "process" in line)
    rows   = {line.split()[0]: line for line in lines[lines.index(header) + 1:]}
    assert list(rows) == [c.name for c in shipped()]

    column = header.index("process")
    for corner in shipped():
        row = rows[corner.name]
        assert len(row) == len(header)
        assert row[column:].split()[0] == corner.process
        assert row.endswith(f"{corner.vdd:.2f}")


def test_listing_without_sky130a_fails(tmp_path):
    (tmp_path / "asap7").mkdir()
    with pytest.raises(KitNotFound, match="sky130A"):
        listing(tmp_path)
