# ==============================================================================
# plots.py  typical-corner plots of LEPIF and its layout
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from lepif import measure

ROOT   = Path(__file__).resolve().parents[1]
CONFIG = "signoff/lepif.toml"
RUNS   = ROOT / "build" / "plots"
DOC    = ROOT / "doc"
NETLIST = "extracted op-amp"


CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def simulate(bench, corners=("tt",)):
    out = RUNS / bench
    subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "-j", "2",
                    "--out", str(out.relative_to(ROOT))],
                   cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    folders = {corner: out / "spec" / bench / corner for corner in corners}
    return folders if len(corners) > 1 else folders["tt"]


def caption(axes, text):
    axes.set_title(text, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)


# ------------------------------------------------------------------------------
# Filter response
# ------------------------------------------------------------------------------

def ac():
    folders = simulate("ac", CORNERS)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, folder in folders.items():
        data = measure.read_wrdata(folder / "ac.txt")
        axes.semilogx(data["frequency"], 20 * np.log10(np.abs(data["v(vout)"])), label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VOUT / VS (dB)")
    axes.legend(fontsize=7)
    caption(axes, f"Filter response, five corners, {NETLIST} (ac bench)")
    figure.tight_layout()
    figure.savefig(DOC / "ac_corners.png")


# ------------------------------------------------------------------------------
# Step
# ------------------------------------------------------------------------------

def step():
    data = measure.read_wrdata(simulate("step") / "step.txt")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(data["time"] * 1e6, data["v(vout)"])
    axes.set_xlim(3.5, 12)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT (V)")
    caption(axes, f"0.8 V output steps, tt, {NETLIST} (step bench)")
    figure.tight_layout()
    figure.savefig(DOC / "step_tt.png")


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

def wakeup():
    data = measure.read_wrdata(simulate("wakeup") / "wakeup.txt")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(data["time"] * 1e6, data["v(vout)"])
    axes.axvline(0.5, color="gray", linestyle=":")
    axes.set_xlabel("time (us), PD released at 0.5 us")
    axes.set_ylabel("VOUT (V)")
    caption(axes, f"Wake-up, VIN = VREF + 40 mV, tt, {NETLIST} (wakeup bench)")
    figure.tight_layout()
    figure.savefig(DOC / "wakeup_tt.png")


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def loop():
    folder = simulate("loop")
    voltage = measure.read_wrdata(folder / "loop_voltage_mid.txt")
    current = measure.read_wrdata(folder / "loop_current_mid.txt")
    freq = voltage["frequency"]
    gain = measure.tian_loop_gain(voltage["v(vout)"], voltage["i(vprobe)"], current["v(vout)"], current["i(vprobe)"])
    margin, crossing = measure.phase_margin(freq, gain)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    top.semilogx(freq, 20 * np.log10(np.abs(gain)))
    top.set_ylabel("|T| (dB)")
    caption(top, f"Loop gain, VOUT 0.8 V, tt, {NETLIST}: {margin:.1f} deg at {crossing / 1e6:.0f} MHz")
    bottom.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))))
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylabel("phase (deg)")
    bottom.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "loop_tt.png")


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def layout():
    import klayout.db as kdb
    import klayout.lay as klay

    subprocess.run(["make", "layout"], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    for cell, picture in (("lepif_opamp", "layout.png"), ("lepif_network", "layout_network.png")):
        view = klay.LayoutView()
        view.load_layout(str(ROOT / "build" / "gds" / f"{cell}.gds"), 0)
        view.load_layer_props(str(properties))
        view.max_hier()
        view.zoom_fit()
        view.save_image_with_options(str(DOC / picture), 900, 600, 0, 0, 0, kdb.DBox(), False)


if __name__ == "__main__":
    for plot in (ac, step, wakeup, loop, layout):
        plot()
    sys.exit(0)
