"""Picture of the routed logic"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

GDS = "results/asap7/knitclock_logic/base/6_final.gds"
LAYER_PROPERTIES = "platforms/asap7/KLayout/asap7.lyp"
RUN_LINE = re.compile(r"^run = (.+)$", re.MULTILINE)
AREA_LINE = re.compile(r"^logic_area_um2 (\S+)$", re.MULTILINE)

# KLayout script, run under the Python that has the klayout module
RENDER = """
import sys
import klayout.lay as lay
gds, properties, output, pixels = sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4])
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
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


def render(folder, output, pixels=900):
    """Render the routed GDS with KLayout, then add a caption naming the run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.image as image
    import matplotlib.pyplot as plt

    folder = Path(folder)
    gds = folder / GDS
    if not gds.is_file():
        raise FileNotFoundError(f"no routed GDS {gds}")
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    python = os.environ.get("PYTHON_EXE", "python3")
    run = run_name(folder)
    area = logic_area(folder)

    # render the layout
    with tempfile.TemporaryDirectory() as scratch:
        raw = Path(scratch) / "layout.png"
        print(f"rendering {gds}", flush=True)
        subprocess.run([python, "-c", RENDER, str(gds), str(flow_home / LAYER_PROPERTIES), str(raw), str(pixels)],
                       check=True)
        picture = image.imread(raw)

    # add the caption and save a small PNG
    figure, axes = plt.subplots(figsize=(5.0, 5.4), dpi=100)
    axes.imshow(picture)
    axes.set_axis_off()
    axes.set_title(f"knitclock_logic routed on ASAP7 LVT, {area:.0f} um2 of cells\n{run}", fontsize=8)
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
