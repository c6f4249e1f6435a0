"""Kit access for the sizing sweeps"""
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "temtrim.limits.toml"
SWEEP_CORNERS = ("typical", "slow_cold", "fast_hot")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SystemExit(f"kit not found: {kit}")
    return kit


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {c["name"]: c for c in table["corner"]}


def model_lines(corner):
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ])


def run_deck(deck_text, folder):
    """Run one deck in its own folder on one thread; fail on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = pdk_root() / "libs.tech" / "ngspice" / "osdi"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        + "".join(f"osdi {osdi}/{name}.osdi\n" for name in ("psp103", "r3_cmc", "mosvar")))
    (folder / "run.sp").write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith("error") or "singular matrix" in line.lower()
           or "timestep too small" in line.lower()]
    if result.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {folder}: {bad[:3] or result.returncode}")
    return log


def need_ngspice():
    if shutil.which("ngspice") is None:
        raise SystemExit("ngspice not found")
