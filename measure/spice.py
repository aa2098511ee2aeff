import os
import re
import subprocess
from pathlib import Path

from measure.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
KIT_INIT = "sky130A/libs.tech/ngspice/spinit"
TIMEOUT = 1800


def fresh(built, sources):
    """A built file of the project, refused when it is missing or older than any of its sources."""
    built = ROOT / built
    if not built.is_file():
        raise MeasureError(f"{built}: no such file; run make all")
    for source in sorted(ROOT.glob(sources)):
        if built.stat().st_mtime < source.stat().st_mtime:
            raise MeasureError(f"{built} is older than {source}; run make all")
    return built


def init_folder(folder, osdi=None):
    """The kit's ngspice initialisation, and the compiled model if given, as the folder's .spiceinit.
    ngspice reads a .spiceinit in its working folder in place of the one signoff gives the decks it
    runs, so a command bench's own decks need the kit's compatibility mode written here."""
    text = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_INIT).read_text()
    if osdi is not None:
        text += f"osdi {osdi}\n"
    Path(folder, ".spiceinit").write_text(text)


def run(folder, deck, log, timeout=TIMEOUT):
    """Runs ngspice on DECK in FOLDER, its output in LOG; fails on an error, a non-zero exit, a
    time-out or a run without the kit's compatibility mode."""
    folder = Path(folder)
    with open(folder / log, "w") as out:
        try:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                    timeout=timeout)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{deck}: ngspice ran over {timeout} s") from None
    lines = (folder / log).read_text(errors="replace").splitlines()
    errors = [line for line in lines if re.match(r"\s*error", line, re.I)]
    if result.returncode != 0 or errors:
        raise MeasureError(f"{deck}: ngspice failed ({errors[0] if errors else f'exit {result.returncode}'}), "
                           f"see {folder / log}")
    if not any("Compatibility modes selected: hs" in line for line in lines):
        raise MeasureError(f"{deck}: ngspice ran without the kit's compatibility mode, see {folder / log}")


def inline(deck, root, files):
    """Deck text with its project includes inlined: names in `files` from there, others from the
    project's root; includes by absolute path, the kit's, stay."""
    text = []
    for line in Path(deck).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            name = words[1].replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
            if name in files:
                text.append(inline(files[name], root, files))
            elif not Path(name).is_absolute():
                text.append(inline(Path(root, name), root, files))
            else:
                text.append(f".include {name}")
        else:
            text.append(line)
    return "\n".join(text)
