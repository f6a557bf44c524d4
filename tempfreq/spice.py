# ----------------------------------------------------------------------------
# spice.py    ngspice runner for command benches
# ----------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

REPO_ROOT  = Path(__file__).resolve().parents[1]
ERROR_LINE = re.compile(r"^[ \t]*error\b|fatal|timestep too small", re.IGNORECASE | re.MULTILINE)
TEMP_LINE  = re.compile(r"^[ \t]*\.temp\b.*$", re.IGNORECASE | re.MULTILINE)


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    return root


def spiceinit(repo_root=REPO_ROOT, osdi_files=()):
    pdk = pdk_root()
    osdi = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi"
    cells = f"{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice"
    return "\n".join([
        "set num_threads=1",
        "set ng_nomodcheck",
        "set numdgt=10",
        f"osdi {osdi}/psp103.osdi",
        f"osdi {osdi}/psp103_nqs.osdi",
        f"osdi {osdi}/r3_cmc.osdi",
        f"osdi {osdi}/mosvar.osdi",
        *[f"osdi {Path(path).resolve()}" for path in osdi_files],
        f"setcs sourcepath = ( $sourcepath '{repo_root}' {cells} )",
    ]) + "\n"


def replace_temp(header, temp):
    if len(TEMP_LINE.findall(header)) != 1:
        raise SpiceError("corner header must hold exactly one .temp line")
    return TEMP_LINE.sub(f".temp {temp:g}", header)


def error_line(text):
    """The first line of an ngspice log that reports an error, or None."""
    match = ERROR_LINE.search(text)
    if not match:
        return None
    start = text.rfind("\n", 0, match.start()) + 1
    return text[start:].splitlines()[0].strip()


def run_deck(deck, folder, output="out.txt", timeout=3600, osdi_files=()):
    """Run ngspice -b on the deck text in folder and return the output path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(osdi_files=osdi_files))
    (folder / "run.sp").write_text(deck)
    result = folder / output
    result.unlink(missing_ok=True)

    # Output and log
    log = folder / "run.log"
    with log.open("w") as handle:
        try:
            process = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                     stdout=handle, stderr=subprocess.STDOUT, timeout=timeout,
                                     env={**os.environ, "SPICE_USERINIT_DIR": str(folder.resolve())})
        except FileNotFoundError:
            raise SpiceError("ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise SpiceError(f"ngspice ran past {timeout} s in {folder}") from None

    line = error_line(log.read_text(errors="replace"))
    if line is not None:
        raise SpiceError(f"ngspice reported '{line}' in {log}")
    if process.returncode != 0:
        raise SpiceError(f"ngspice exited with {process.returncode} in {folder}")
    if not result.is_file():
        raise SpiceError(f"ngspice wrote no {output} in {folder}")
    return result
