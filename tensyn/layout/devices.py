# --------------------------------------------------------------------------------------------------------------
# devices.py  each device cell of a plan drawn by the kit's generator in Magic (devices.tcl), one GDS each,
#             in a fresh folder, moved into the layout's cells folder when Magic has written them all
# --------------------------------------------------------------------------------------------------------------
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from tensyn.layout.floorplan import LayoutError

TCL = Path(__file__).with_name("devices.tcl")


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set: the sky130A kit's magicrc cannot be found")
    rc = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise LayoutError(f"no kit magicrc at {rc}")
    return rc


def _tcl_dict(d):
    return " ".join(f"{k} {v:g}" if isinstance(v, float) else f"{k} {v}" for k, v in d.items())


def draw(cells, outdir):
    """Draw cells {name: (gencell, sizes)} into outdir/<name>.gds; returns {name: path}."""
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    magic = shutil.which("magic")
    if magic is None:
        raise LayoutError("magic is not on PATH")
    rc = magicrc()
    with tempfile.TemporaryDirectory(prefix=".devices-", dir=outdir) as tmp:
        tmp = Path(tmp)
        jobs = tmp / "jobs.tcl"
        lines = [f"set outdir {{{tmp}}}", "set jobs {"]
        for name, (gen, sizes) in sorted(cells.items()):
            lines.append(f"  {{{name} {gen} {{{_tcl_dict(sizes)}}}}}")
        lines.append("}")
        jobs.write_text("\n".join(lines) + "\n")
        env = dict(os.environ, TENSYN_DEVICE_JOBS=str(jobs))
        run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(TCL)], cwd=tmp, env=env,
                             capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
        (outdir / "magic_devices.log").write_text(run.stdout + "\n--- stderr ---\n" + run.stderr)
        errors = [ln for ln in run.stderr.splitlines() if ln.startswith("TENSYN-ERROR")]
        done = {ln.split()[1] for ln in run.stdout.splitlines() if ln.startswith("TENSYN-DEVICE ")}
        missing = sorted(set(cells) - done)
        if errors or missing or run.returncode != 0:
            raise LayoutError(f"Magic did not draw {missing or 'all cells'}: "
                              f"{'; '.join(errors) or 'exit ' + str(run.returncode)} (log: {outdir / 'magic_devices.log'})")
        out = {}
        for name in cells:
            src = tmp / f"{name}.gds"
            if not src.is_file() or src.stat().st_size == 0:
                raise LayoutError(f"Magic wrote no {src.name}")
            dst = outdir / f"{name}.gds"
            os.replace(src, dst)
            out[name] = dst
    return out
