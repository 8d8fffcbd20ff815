"""PNG of a routed block: views/picture.py's renderer on the block's GDS."""
from ..views.picture import render_gds


def render(gds, out, width=700):
    return render_gds(gds, out, width)
