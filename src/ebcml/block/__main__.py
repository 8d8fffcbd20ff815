"""python -m ebcml.block NETLIST.v TOP [PNG] [--clock P,N]: the block flow,
a summary, and (with PNG) a picture of the routed block if it is signed
off. --clock: OpenSTA with the differential clock on ports P and N at the
demonstrator's clock rate (block/prbs_report.clock_period_ns)."""
import sys
from pathlib import Path

from . import flow, picture, prbs_report

args = sys.argv[1:]
clock = None
if "--clock" in args:
    i = args.index("--clock")
    if i + 1 >= len(args) or len(args[i + 1].split(",")) != 2:
        raise SystemExit("--clock needs two port names: P,N\n" + __doc__)
    clock = (tuple(args[i + 1].split(",")), prbs_report.clock_period_ns())
    del args[i:i + 2]
if len(args) not in (2, 3):
    raise SystemExit(__doc__)
result = flow.run(args[0], args[1], clock=clock)
print(flow.summary(result))
ok = (result["route_violations"] == 0 and not result["drc"] and not result["lvs"])
# The picture only of a signed-off block (it goes into docs/).
if ok and len(args) == 3:
    picture.render(result["gds"], Path(args[2]))
sys.exit(0 if ok else 1)
