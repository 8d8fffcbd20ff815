"""PNG of a routed block (KLayout's renderer, the kit's layer colours),
like views/picture.py for one cell."""
import klayout.lay as klay

from ..views.picture import LYP


def render(gds, out, width=800):
    view = klay.LayoutView()
    view.load_layout(str(gds), True)
    if LYP.exists():
        view.load_layer_props(str(LYP))
    view.max_hier()
    view.zoom_fit()
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name("." + out.name + ".tmp.png")
    bbox = view.active_cellview().cell.dbbox()
    view.save_image(str(tmp), width, max(int(width * bbox.height() / bbox.width()), 200))
    tmp.replace(out)
    return out
