"""A small PNG of the routed control logic from the flow's GDS, drawn by KLayout with the ASAP7
platform's layer colours, metal layers M1 to M5. Run with $PYTHON_EXE, which has the klayout module:
    $PYTHON_EXE flow/plot_layout.py [WORK_FOLDER] [PNG]
(defaults build/flow and build/layout-plot/layout_control.png)."""

import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]
PIXELS = 640


def main():
    work = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/flow"
    png = pathlib.Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build/layout-plot/layout_control.png"
    gds = work / "results/asap7/control/base/6_final.gds"
    if not gds.exists():
        sys.exit(f"plot_layout: no {gds}; run flow/run.sh first")
    colours = pathlib.Path(os.environ["FLOW_HOME"]) / "platforms/asap7/KLayout/asap7.lyp"
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(colours))
    # the routing layers M1 to M5 alone; the device and fill layers inside the cells hide them
    shown = {f"M{index} drawing" for index in range(1, 6)}
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = any(props.name.endswith(name) for name in shown)
        view.set_layer_properties(layer, props)
        layer.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), PIXELS, PIXELS)
    print(f"plot_layout: {png} from {gds}")


if __name__ == "__main__":
    main()
