#!/usr/bin/env python3
"""Generates doc/startup_ripple.png, the datasheet's start-up plot, from a whole-circuit run at tt with the pump extracted."""

import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.pumpbench import RESET_CODE  # noqa: E402
from measure import rawfile  # noqa: E402

BUILD = ROOT / "build" / "plots"
# the reset code, which the product runs until calibration
CODE = RESET_CODE
CONFIG = """\
kind = "models"
kit = "sky130"

[models]
no_liberty = "plots only"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

{cells}
[[bench]]
name = "waveform"
deck = "build/plots/waveform.sp"
"""
DECK = """\
Filkor start-up and regulation waveform
.include analog/filkor_top.spice
.include benches/fixture.spice
.param code={code} trim={trim} enable_time=0.5u disable_time=1 reenable_time=2

Xfilkor VDD 0 CLK EN REF TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 OUT PUMP_ON CAL_LOAD ABOVE filkor_top

.save v(OUT) v(EN) v(PUMP_ON)
.tran 1n 13u

.control
set filetype=binary
run
write {raw}
meas tran vout_mean AVG v(OUT) from=9u to=13u
.endc
.end
"""


def main():
    trim = int(sys.argv[1]) if len(sys.argv) > 1 else 8
    BUILD.mkdir(parents=True, exist_ok=True)
    raw = BUILD / "waveform.raw"
    cells = "".join(f'[[cell]]\nname = "{name}"\nschematic = "analog/{name}.spice"\n'
                    + ('layout = "build/gds/filkor_pump.gds"\n' if name == "filkor_pump" else "") + "\n"
                    for name in ("filkor_clkgen", "filkor_pump", "filkor_divider", "filkor_comparator", "filkor_calload"))
    (BUILD / "plots.toml").write_text(CONFIG.format(cells=cells))
    (BUILD / "waveform.sp").write_text(DECK.format(trim=trim, code=CODE, raw=raw))
    subprocess.run(["signoff", "sim", str(BUILD / "plots.toml"), "waveform", "--corner", "tt"], cwd=ROOT, check=True)

    plot = rawfile.last_plot(raw)
    time = plot["time"] * 1e6
    out = plot["v(out)"]
    figure, (whole, detail) = plt.subplots(2, 1, figsize=(7, 6))
    whole.plot(time, out, linewidth=0.8)
    whole.axhspan(6.86, 7.14, color="tab:green", alpha=0.15, label="7.00 V +/-2%")
    whole.set_xlabel("time (us)")
    whole.set_ylabel("OUT (V)")
    whole.set_title(f"Start-up, tt 1.8 V 27 C, TRIM {trim}, CODE {CODE}, 100 uA, extracted pump")
    whole.legend(loc="lower right")
    whole.grid(alpha=0.3)

    steady = (time >= 11) & (time <= 13)
    detail.plot(time[steady], out[steady], linewidth=0.8, label="OUT")
    pump_on = plot["v(pump_on)"][steady]
    low, high = out[steady].min(), out[steady].max()
    detail.plot(time[steady], low - 0.05 + 0.03 * pump_on / pump_on.max(), linewidth=0.8, label="PUMP_ON")
    detail.set_xlabel("time (us)")
    detail.set_ylabel("OUT (V)")
    detail.set_title(f"Regulation by pulse skipping, ripple {1e3 * (high - low):.0f} mV peak to peak")
    detail.legend(loc="upper right")
    detail.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "startup_ripple.png", dpi=80)
    raw.unlink()


if __name__ == "__main__":
    main()
