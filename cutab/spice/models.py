"""Model corners of the kit's combined ngspice library, expanded into deck lines."""

from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

from cutab.spice.cache import file_hash


class ModelError(ValueError):
    pass


VARIANT = "sky130A"
COMBINED = Path("libs.tech/combined")
INCLUDE = re.compile(r"""\s*\.inc(?:lude)?\s+["']?([^"'\s]+)["']?\s*$""", re.IGNORECASE)


def library_path(pdk_root) -> Path:
    return Path(pdk_root) / VARIANT / COMBINED / "sky130.lib.spice"


def _read_library(pdk_root) -> tuple[Path, list[str]]:
    path = library_path(pdk_root)
    try:
        return path, path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: cannot read model library ({error.strerror})") from error


def _section_names(lines: list[str]) -> list[str]:
    names = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            names.append(words[1])
    return names


def sections(pdk_root) -> list[str]:
    return _section_names(_read_library(pdk_root)[1])


def _normal(path: Path) -> Path:
    # normpath keeps the kit's own spelling of the path where resolve() would follow links
    return Path(os.path.normpath(path))


@dataclass
class ModelSection:
    name: str
    library: Path
    params: list[str]
    files: list[Path]

    def lines(self) -> list[str]:
        return self.params + [f'.include "{path}"' for path in self.files]

    def all_files(self) -> list[Path]:
        """The section's files and every file they include in turn."""
        found: list[Path] = []
        pending = list(self.files)
        while pending:
            path = pending.pop(0)
            if path in found:
                continue
            found.append(path)
            try:
                text = path.read_text(errors="replace")
            except OSError as error:
                raise ModelError(f"{path}: cannot read model file ({error.strerror})") from error
            for line in text.splitlines():
                match = INCLUDE.match(line)
                if match:
                    pending.append(_normal(path.parent / match.group(1)))
        return found

    def hashes(self) -> dict[str, str]:
        # keyed by the path inside the kit, so the same kit gives the same keys on every machine
        root = self.library.parents[2]
        hashes = {}
        for path in self.all_files():
            if not path.is_relative_to(root):
                raise ModelError(f"{path}: model file outside the kit folder {root}")
            hashes[path.relative_to(root).as_posix()] = file_hash(path)
        return hashes


def model_section(section: str, pdk_root) -> ModelSection:
    library, lines = _read_library(pdk_root)
    known = _section_names(lines)
    if section not in known:
        raise ModelError(f"{library}: unknown section {section!r}, the sections are {', '.join(known)}")

    start = next(index for index, line in enumerate(lines) if line.split() == [".lib", section])
    params: list[str] = []
    files: list[Path] = []
    for number, line in enumerate(lines[start + 1:], start + 2):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        words = stripped.split()
        keyword = words[0].lower()
        if keyword == ".endl":
            if words[1:] not in ([], [section]):
                raise ModelError(f"{library}:{number}: section {section} closed by {stripped!r}")
            break
        if keyword == ".param":
            params.append(stripped)
            continue
        match = INCLUDE.match(stripped)
        if not match:
            # anything else would be dropped from the deck without notice
            raise ModelError(f"{library}:{number}: unexpected statement in section {section}: {stripped!r}")
        path = _normal(library.parent / match.group(1))
        if not path.is_file():
            raise ModelError(f"{library}:{number}: included file {path} is missing")
        files.append(path)
    else:
        raise ModelError(f"{library}: section {section} has no .endl")
    return ModelSection(name=section, library=library, params=params, files=files)


def spiceinit_lines(pdk_root) -> list[str]:
    """The kit's ngspice settings, for the .spiceinit beside a deck."""
    path = Path(pdk_root) / VARIANT / COMBINED / "spinit"
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ngspice settings ({error.strerror})") from error
    return [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
