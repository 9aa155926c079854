"""Plot ID/W and gm/gds against gm/ID at tt; python -m gmid.plot TABLES OUT.png"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from gmid.table import TableError, curves

LENGTHS_UM = (0.13, 0.5, 2.0, 10.0)
STYLES = {"nmos": "-", "pmos": "--"}


def plot(folder, output):
    figure, (density_axis, gain_axis) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for device, style in STYLES.items():
        table = curves(device, "tt", folder)
        for colour, length in zip(colours, LENGTHS_UM):
            curve = table[length]
            label = f"{device} L={length:g} um"
            density_axis.semilogy(curve["gm_id_per_V"], curve["id_per_w_A_per_um"],
                                  style, color=colour, label=label)
            gain_axis.semilogy(curve["gm_id_per_V"], curve["gm_gds"], style, color=colour)

    density_axis.set_xlabel("gm/ID (1/V)")
    density_axis.set_ylabel("ID/W (A/um)")
    gain_axis.set_xlabel("gm/ID (1/V)")
    gain_axis.set_ylabel("gm/gds")
    for axis in (density_axis, gain_axis):
        axis.set_xlim(5, 30)
        axis.grid(True, which="both", linewidth=0.3)
    density_axis.legend(fontsize=6, ncol=2)
    figure.suptitle("sg13_lv, tt 27 C, VDS 0.3 V, W 1 um", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m gmid.plot TABLES OUT.png", file=sys.stderr)
        return 2
    output = Path(argv[1])
    output.parent.mkdir(parents=True, exist_ok=True)
    try:
        plot(argv[0], output)
    except TableError as error:
        print(f"gmid plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
