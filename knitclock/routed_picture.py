"""Picture of the routed logic"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

GDS = "results/asap7/knitclock_logic/base/6_final.gds"
RUN_LINE = re.compile(r"^run = (.+)$", re.MULTILINE)
AREA_LINE = re.compile(r"^logic_area_um2 (\S+)$", re.MULTILINE)

# metal layers drawn, as GDS layer/datatype and colour
METALS = [("M2", "20/0", "#9fb8d8"), ("M3", "30/0", "#e0a0a0"), ("M4", "40/0", "#3a9a4a"),
          ("M5", "50/0", "#d08c00"), ("M6", "60/0", "#7040b0"), ("M7", "70/0", "#008080")]

# KLayout script, run under the Python that has the klayout module
RENDER = """
import sys
import klayout.lay as lay
gds, output, pixels = sys.argv[1], sys.argv[2], int(sys.argv[3])
metals = [item.split(":") for item in sys.argv[4:]]
view = lay.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for source, colour in metals:
    node = lay.LayerPropertiesNode()
    node.source = source + "@1"
    node.fill_color = int(colour[1:], 16)
    node.frame_color = int(colour[1:], 16)
    node.dither_pattern = 0
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(output, pixels, pixels)
print("rendered", output)
"""


def run_name(folder):
    """The flow run recorded beside its reports."""
    text = (Path(folder) / "flow_cpu.txt").read_text()
    runs = RUN_LINE.findall(text)
    if len(runs) != 1:
        raise ValueError(f"{folder}/flow_cpu.txt names {len(runs)} runs")
    return runs[0]


def logic_area(folder):
    """Standard-cell area in um2 from the flow's design check."""
    areas = AREA_LINE.findall((Path(folder) / "design_check.rpt").read_text())
    if len(areas) != 1:
        raise ValueError(f"{folder}/design_check.rpt gives {len(areas)} logic areas")
    return float(areas[0])


def render(folder, output, pixels=640):
    """Render the routed GDS with KLayout, then add a caption naming the run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.image as image
    import matplotlib.pyplot as plt

    folder = Path(folder)
    gds = folder / GDS
    if not gds.is_file():
        raise FileNotFoundError(f"no routed GDS {gds}")
    python = os.environ.get("PYTHON_EXE", "python3")
    run = run_name(folder)
    area = logic_area(folder)

    # render the layout
    with tempfile.TemporaryDirectory() as scratch:
        raw = Path(scratch) / "layout.png"
        print(f"rendering {gds}", flush=True)
        subprocess.run([python, "-c", RENDER, str(gds), str(raw), str(pixels)]
                       + [f"{source}:{colour}" for name, source, colour in METALS], check=True)
        picture = image.imread(raw)

    # add the caption, a key of the metals and save a small PNG
    from matplotlib.patches import Patch
    figure, axes = plt.subplots(figsize=(4.6, 5.0), dpi=100)
    axes.imshow(picture)
    axes.set_axis_off()
    axes.legend(handles=[Patch(color=colour, label=name) for name, source, colour in METALS],
                loc="upper center", bbox_to_anchor=(0.5, 0.0), ncol=len(METALS), fontsize=7, frameon=False)
    axes.set_title(f"knitclock_logic routed on ASAP7 LVT, {area:.0f} um2 of cells, metals only\n{run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output} ({Path(output).stat().st_size // 1024} kB)", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the routed logic from the flow's GDS")
    parser.add_argument("folder", help="the flow's build folder, such as build/flow")
    parser.add_argument("output", help="PNG to write")
    args = parser.parse_args(argv)
    try:
        render(args.folder, args.output)
    except (OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"routed picture: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
