import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CELLS = ("bias", "pfd", "phase_monitor")

# name: process, passives, vdd, temperature
CROSSINGS = {
    "ss_cold": ("ss", "wcs", 1.14, -40),
    "ff_hot_low": ("ff", "bcs", 1.14, 125),
    "ss_bcs_low": ("ss", "bcs", 1.14, 125),
    "ss_bcs_high": ("ss", "bcs", 1.26, 125),
    "ss_bcs_cold": ("ss", "bcs", 1.14, -40),
    "ff_wcs_low": ("ff", "wcs", 1.14, -40),
    "ff_wcs_high": ("ff", "wcs", 1.26, -40),
    "ff_wcs_hot": ("ff", "wcs", 1.14, 125),
}


def header(process, passives, vdd, temp):
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{passives}", "CAP": f"cap_{passives}",
                "HBT": f"hbt_{passives}", "DIO": f"dio_{process}"}
    lines = [f".lib {MODELS}/models/corner{part}.lib {section}" for part, section in sections.items()]
    lines += [f".include {MODELS}/models/sg13g2_bondpad.lib", ".option seed=1", f".temp {temp}", f".param vdd={vdd}",
              ".param fref_mhz=200"]
    return "\n".join(lines) + "\n"


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {MODELS}/osdi/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    return "\n".join(lines) + "\n"


def run(name, cells):
    process, passives, vdd, temp = CROSSINGS[name]
    folder = ROOT / "build" / "crossings" / "phase_monitor" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "header.spice").write_text(header(process, passives, vdd, temp))
    (folder / "cells.spice").write_text("".join((cells / f"{cell}.sp").read_text() for cell in CELLS))
    environ = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                   SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp), SIGNOFF_CORNER=name,
                   SIGNOFF_FREF_MHZ="200")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "phase_monitor.py")], cwd=ROOT, env=environ,
                          capture_output=True, text=True)
    figures = " ".join(line.replace(" ", "") for line in done.stdout.split("\n") if " = " in line)
    print(f"{name} ({process}, res and cap {passives}, {vdd} V, {temp} C): {figures or done.stderr.strip()}", flush=True)
    return done.returncode


def main():
    parser = argparse.ArgumentParser(description="phase monitor bench at the crossings, run by hand")
    parser.add_argument("names", nargs="*", help=f"some of {', '.join(CROSSINGS)}; all by default")
    parser.add_argument("--cells", type=Path, default=ROOT / "cells", help="folder of the bias, pfd and phase_monitor cells")
    arguments = parser.parse_args()
    unknown = [name for name in arguments.names if name not in CROSSINGS]
    if unknown:
        parser.error(f"no crossing named {', '.join(unknown)}")
    failed = [name for name in arguments.names or CROSSINGS if run(name, arguments.cells.resolve())]
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
