# lacvt layout pictures

from pathlib import Path

import pya

# Settings come from klayout -rd gds=FOLDER -rd out=FOLDER
settings = globals()
gds = Path(settings.get("gds", "build/gds"))
out = Path(settings.get("out", "doc"))
technology = Path(settings.get("lyp", ""))

for name in ("vt0_core", "vt0_buffer", "lacvt", "lacvtp"):
    source = gds / f"{name}.gds"
    if not source.is_file():
        raise SystemExit(f"{source}: not drawn; run make layout first")

    # Draw each cell with the kit's layer colours, every level of hierarchy shown
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(source), True)
    if technology.is_file():
        view.load_layer_props(str(technology))
    view.max_hier()
    view.zoom_fit()
    target = out / f"layout_{name}.png"
    view.save_image(str(target), 800, 800)
    print(f"wrote {target}", flush=True)
