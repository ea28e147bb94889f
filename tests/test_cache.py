import hashlib
import json
import os
import shutil

import numpy
import pytest

from cutab.spice.cache import Cache, CacheError, file_hash, ngspice_version, point_key

COMMON = "* inverter arc\nXdut a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_8\n"
POINT = {"slew": 5e-11, "load": 1.2e-15, "edge": "rise"}
MODELS = {"libs.tech/combined/continuous/models_fet.spice": "ab" * 32}


def test_ngspice_version():
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert ngspice_version().startswith("ngspice-")
    assert ngspice_version()[len("ngspice-"):][0].isdigit()


# keys

def test_key_is_stable():
    key = point_key(COMMON, POINT, MODELS)
    assert len(key) == 64
    assert key == point_key(COMMON, dict(reversed(POINT.items())), dict(MODELS))
    assert key == point_key(COMMON, {**POINT, "slew": numpy.float64(5e-11)}, MODELS)


@pytest.mark.parametrize(
    "common, point, models",
    [
        (COMMON + "Cload y 0 1f\n", POINT, MODELS),
        (COMMON, {**POINT, "load": 2.4e-15}, MODELS),
        (COMMON, {**POINT, "edge": "fall"}, MODELS),
        (COMMON, {**POINT, "vdd": 1.8}, MODELS),
        (COMMON, POINT, {"libs.tech/combined/continuous/models_fet.spice": "cd" * 32}),
        (COMMON, POINT, {**MODELS, "libs.tech/combined/continuous/models_global.spice": "ab" * 32}),
        (COMMON, POINT, {}),
    ],
)
def test_key_changes_with_any_input(common, point, models):
    assert point_key(common, point, models) != point_key(COMMON, POINT, MODELS)


def test_key_keeps_parts_apart():
    # text moved between the deck and a point must not give the same key
    assert point_key("ab", {"c": 1}, {}) != point_key("a", {"bc": 1}, {})


def test_file_hash_follows_contents(tmp_path):
    path = tmp_path / "model.spice"
    path.write_text(".param a=1\n")
    first = file_hash(path)
    assert first == hashlib.sha256(b".param a=1\n").hexdigest()
    assert file_hash(path) == first

    path.write_text(".param a=2\n")
    status = path.stat()
    os.utime(path, ns=(status.st_atime_ns, status.st_mtime_ns + 1_000_000_000))
    assert file_hash(path) != first
    assert file_hash(tmp_path / "model.spice") == file_hash(path)


# entries

def test_round_trip(tmp_path):
    cache = Cache(tmp_path / "cache", "m1")
    key = point_key(COMMON, POINT, MODELS)
    assert cache.get(key) is None

    record = {"delay": 3.1e-11, "slew": [1e-11, 2e-11], "ok": True}
    cache.put(key, record)
    assert cache.get(key) == record

    path = tmp_path / "cache" / key[:2] / f"{key}.json"
    entry = json.loads(path.read_text())
    assert entry["measure_version"] == "m1"
    assert entry["ngspice_version"] == ngspice_version()
    assert entry["record"] == record
    assert [item.name for item in path.parent.iterdir()] == [path.name]


def test_other_measure_version_is_ignored(tmp_path):
    key = point_key(COMMON, POINT, MODELS)
    Cache(tmp_path, "m1").put(key, {"delay": 1.0})
    assert Cache(tmp_path, "m2").get(key) is None
    assert Cache(tmp_path, "m1").get(key) == {"delay": 1.0}


def test_garbled_entry_fails(tmp_path):
    cache = Cache(tmp_path, "m1")
    key = point_key(COMMON, POINT, MODELS)
    cache.put(key, {"delay": 1.0})
    path = cache.path(key)
    path.write_text(path.read_text()[:-5])
    with pytest.raises(CacheError, match="garbled") as error:
        cache.get(key)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("text", ["[]", '{"record": {}}', '{"measure_version": "m1", "record": 3}', ""])
def test_entry_of_wrong_shape_fails(tmp_path, text):
    cache = Cache(tmp_path, "m1")
    key = "0" * 64
    cache.path(key).parent.mkdir(parents=True)
    cache.path(key).write_text(text)
    with pytest.raises(CacheError):
        cache.get(key)


def test_bad_key_fails(tmp_path):
    with pytest.raises(ValueError, match="hex"):
        Cache(tmp_path, "m1").get("../outside")


def test_failed_write_leaves_no_file(tmp_path):
    cache = Cache(tmp_path, "m1")
    key = point_key(COMMON, POINT, MODELS)

    # a value that fails half-way through serialisation
    with pytest.raises(TypeError):
        cache.put(key, {"a": 1.0, "z": object()})
    assert [item for item in tmp_path.rglob("*") if item.is_file()] == []

    cache.put(key, {"delay": 1.0})
    with pytest.raises(TypeError):
        cache.put(key, {"a": 1.0, "z": object()})
    assert cache.get(key) == {"delay": 1.0}
    assert [item.name for item in cache.path(key).parent.iterdir()] == [cache.path(key).name]
