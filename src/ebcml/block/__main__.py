"""python -m ebcml.block NETLIST.v TOP [PNG]: the block flow, a summary,
and (with PNG) a picture of the routed block if it is signed off."""
import sys
from pathlib import Path

from . import flow, picture

if len(sys.argv) not in (3, 4):
    raise SystemExit(__doc__)
result = flow.run(sys.argv[1], sys.argv[2])
print(flow.summary(result))
ok = (result["route_violations"] == 0 and not result["drc"] and not result["lvs"])
# The picture only of a signed-off block (it goes into docs/).
if ok and len(sys.argv) == 4:
    picture.render(result["gds"], Path(sys.argv[3]))
sys.exit(0 if ok else 1)
