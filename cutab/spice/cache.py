"""Measurement cache: one JSON file a simulated point, keyed by what the point's deck depends on."""

from __future__ import annotations

import functools
import hashlib
import json
import os
import re
import subprocess
import tempfile
from pathlib import Path


class CacheError(ValueError):
    pass


KEY_PATTERN = re.compile(r"[0-9a-f]{64}")


def _plain(value):
    # numpy scalars in a point
    if hasattr(value, "item"):
        return value.item()
    raise TypeError(f"{type(value).__name__} is not JSON serialisable")


def point_key(common_text: str, point: dict, model_hashes: dict[str, str]) -> str:
    # the deck text enters through its own hash, so the long model lines are encoded once
    document = {"common": hashlib.sha256(common_text.encode()).hexdigest(), "point": point, "models": model_hashes}
    text = json.dumps(document, sort_keys=True, separators=(",", ":"), default=_plain)
    return hashlib.sha256(text.encode()).hexdigest()


_file_hashes: dict[tuple[str, int, int], str] = {}


def file_hash(path) -> str:
    path = Path(path)
    status = path.stat()
    memo = (str(path.absolute()), status.st_mtime_ns, status.st_size)
    if memo not in _file_hashes:
        digest = hashlib.sha256()
        with path.open("rb") as stream:
            for block in iter(lambda: stream.read(1 << 20), b""):
                digest.update(block)
        _file_hashes[memo] = digest.hexdigest()
    return _file_hashes[memo]


@functools.cache
def ngspice_version() -> str:
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise RuntimeError(f"cannot run ngspice -v: {error}") from error
    match = re.search(r"\bngspice-(\d[\w.+-]*)", result.stdout + result.stderr)
    if not match:
        raise RuntimeError(f"no version in the output of ngspice -v: {result.stdout.strip()[:200]!r}")
    return match.group(0)


class Cache:
    def __init__(self, root, measure_version: str):
        self.root = Path(root)
        self.measure_version = measure_version

    def path(self, key: str) -> Path:
        if not KEY_PATTERN.fullmatch(key):
            raise ValueError(f"cache key must be 64 lower-case hex digits, got {key!r}")
        return self.root / key[:2] / f"{key}.json"

    def get(self, key: str) -> dict | None:
        path = self.path(key)
        try:
            text = path.read_text()
        except FileNotFoundError:
            return None
        try:
            entry = json.loads(text)
        except json.JSONDecodeError as error:
            raise CacheError(f"{path}: garbled cache entry ({error})") from None
        if not isinstance(entry, dict) or not isinstance(entry.get("record"), dict) or "measure_version" not in entry:
            raise CacheError(f"{path}: not a cache entry (needs measure_version and a record object)")
        if entry["measure_version"] != self.measure_version:
            return None
        return entry["record"]

    def put(self, key: str, record: dict) -> None:
        path = self.path(key)
        entry = {"measure_version": self.measure_version, "ngspice_version": ngspice_version(), "record": record}
        path.parent.mkdir(parents=True, exist_ok=True)

        # write beside the entry, then rename over it, so a reader never sees half a file
        handle, temporary = tempfile.mkstemp(prefix=f".{key[:8]}.", suffix=".tmp", dir=path.parent)
        try:
            with os.fdopen(handle, "w") as stream:
                json.dump(entry, stream, sort_keys=True, indent=1, default=_plain)
                stream.flush()
                os.fsync(stream.fileno())
            os.replace(temporary, path)
        except BaseException:
            Path(temporary).unlink(missing_ok=True)
            raise
