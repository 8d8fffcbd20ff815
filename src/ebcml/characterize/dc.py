"""DC measurements: every input combination's logic and swing, swing =
I_tail x R_load (loads measured through the pins), the headroom of stacked
levels at slow (generic stacks and the XOR-latch's transparent state), a
follower's shift, the bias cell's VBN and current, the termination.
Every function takes `netlist_text` (None: the hand CDL), see bench."""
from .. import cells, tech
from . import bench, latch, sim


def unit_reference(vbn="vbn"):
    """Deck lines of one tail unit (two stacked tech.TAIL_W_PER_UNIT x
    TAIL_L devices, as in ebcml_bias) on VBN, its drain held at V(VBN) by a
    VCVS (no load on VBN): a diode-connected unit, whose current i(vunit)
    is one bias unit at any bias cell's VBN."""
    w, l, nf = (tech.TAIL_W_PER_UNIT, tech.TAIL_L,
                round(tech.TAIL_W_PER_UNIT / tech.TAIL_FINGER_W))
    return "\n".join([
        f"Eunit unit_d 0 {vbn} 0 1", "Vunit unit_d unit_t 0",
        f"Xunit1 unit_t {vbn} unit_s 0 sg13_lv_nmos w={w}u l={l}u ng={nf} m=1",
        f"Xunit2 unit_s {vbn} 0 0 sg13_lv_nmos w={w}u l={l}u ng={nf} m=1"])


def dc_logic(name, corner="typ", netlist_text=None, scheme="library"):
    """Every input combination in one operating point, each input pair at
    its level's CML levels (pair_shift with `scheme`; other schemes than
    the library's are for planted faults).

    One DUT copy per combination, each on its own VDD source: that source's
    current is the cell's tail current (only the loads draw from VDD).
    Returns {"rows": [...], "errors": [...], "bias_current": A}; a row holds
    inputs, expected outputs, differential V(P)-V(N) and swing per output
    pair, and the tail current. Errors: a wrong or too small (below
    MIN_LOGIC_SWING_FRACTION x SWING_TARGET) output differential, or a tail
    current off units x one bias unit by more than TAIL_MIRROR_TOLERANCE.
    One bias unit ("bias_current"): the current of a diode-connected tail
    unit at the deck's VBN (unit_reference), which is ebcml_bias itself;
    the replica bias's supply current is 1.6 units of its own branches.
    """
    c = cells.cell(name)
    text, ports = bench.cell_netlist(name, netlist_text)
    bias_text, bias_line = bench._bias(name)
    v = sim.vdd(corner)
    combos = bench._combos(name)
    body = [f"Vvdd_bias vdd_bias 0 {v}", bias_line, unit_reference()]
    ctl = ["op", sim.echo("ibias", "i(vunit)")]
    for k, combo in enumerate(combos):
        ins = [(f"i{k}_{j}p", f"i{k}_{j}n") for j in range(len(combo))]
        outs = [(f"o{k}_{j}p", f"o{k}_{j}n") for j in range(len(c["outputs"]))]
        body.append(f"Vvdd{k} vdd{k} 0 {v}")
        body += [bench._drive(f"in{k}_{j}", ins[j], val, corner, cells.swing(name),
                              bench.pair_shift(name, j, scheme))
                 for j, val in enumerate(combo)]
        body.append(sim.instance(f"dut{k}", name, ports,
                                 bench._conn(name, ins, outs, vdd=f"vdd{k}")))
        ctl.append(sim.echo(f"itail{k}", f"-i(vvdd{k})"))
        for j, (p, n) in enumerate(outs):
            ctl.append(sim.echo(f"d{k}_{j}", f"v({p})-v({n})"))
    res, _ = sim.run(sim.deck(corner, "\n".join(body), "\n".join(ctl),
                              [bias_text, text], f"{name} dc logic"),
                     f"{name}-dc-{corner}")
    rows, errors = [], []
    need = bench.need_v(name)
    for k, combo in enumerate(combos):
        expect = bench._logic(name, combo)
        diff = [res[f"d{k}_{j}"] for j in range(len(expect))]
        rows.append({"inputs": combo, "expect": expect, "diff": diff,
                     "swing": [abs(d) for d in diff],
                     "tail_current": res[f"itail{k}"]})
        for j, (e, d) in enumerate(zip(expect, diff)):
            if (d > 0) != bool(e) or abs(d) < need:
                errors.append(f"{name} {corner} inputs {combo}: output "
                              f"{c['outputs'][j]} differential {d:+.3f} V, "
                              f"expected {'+' if e else '-'}{need:.3f} V or "
                              f"beyond")
        mirror = rows[-1]["tail_current"] / (c["units"] * res["ibias"])
        if abs(mirror - 1) > tech.TAIL_MIRROR_TOLERANCE:
            errors.append(f"{name} {corner} inputs {combo}: tail "
                          f"{rows[-1]['tail_current'] * 1e6:.1f} uA is "
                          f"{mirror:.3f} x {c['units']} bias units")
    return {"rows": rows, "errors": errors, "bias_current": res["ibias"]}


def load_resistance(name, corner="typ", netlist_text=None, scheme="library",
                    common=False):
    """Load resistance of each output pin, measured through the pins.

    The tail is switched off (VBN at VSS: no current in the pair) and the
    outputs are held at V_f = VDD - swing (the cell's), i.e. the rppd at its
    working voltage. Three copies per output pair: P alone held (N open),
    N alone held, both held. A cell whose loads hang from a common-mode
    rppd R_cm (cells' "cm_shift": the loads meet at an inner node, not at
    VDD) then gives R_P, R_N and R_cm from
        V_f = I_P1 (R_P + R_cm) = I_N1 (R_N + R_cm)
        V_f = I_P2 R_P + (I_P2 + I_N2) R_cm;
    for a plain cell R_cm comes out ~0 (the wiring R the loads share).
    A pin that carries no current (a cut load, < 1 nA) gets R = V_f / I
    and R_cm is taken as 0 (not solvable). Returns {pin: ohm}, and with
    common=True ({pin: ohm}, {output pair index: R_cm}).
    """
    c = cells.cell(name)
    text, ports = bench.cell_netlist(name, netlist_text)
    v = sim.vdd(corner)
    vf = cells.swing(name)
    ins = [(f"i{j}p", f"i{j}n") for j in range(len(c["inputs"]))]
    body = [f"Vvdd vdd 0 {v}"]
    body += [bench._drive(f"in{j}", p, True, corner, vf, bench.pair_shift(name, j, scheme))
             for j, p in enumerate(ins)]
    ctl = ["op"]
    for mode in ("p", "n", "b"):
        outs = [(f"o{mode}{j}p", f"o{mode}{j}n")
                for j in range(len(c["outputs"]))]
        body.append(sim.instance(f"dut{mode}", name, ports,
                                 bench._conn(name, ins, outs, vbn="0")))
        for net_p, net_n in outs:
            for side, net in (("p", net_p), ("n", net_n)):
                if mode in (side, "b"):
                    body.append(f"Vf{net} {net} 0 {v - vf}")
                    # The source sinks the load current (into its + node).
                    ctl.append(sim.echo(net, f"i(vf{net})"))
    res, _ = sim.run(sim.deck(corner, "\n".join(body), "\n".join(ctl),
                              [text], f"{name} load R"),
                     f"{name}-rload-{corner}")
    r, r_cm = {}, {}
    for j, (pin_p, pin_n) in enumerate(c["outputs"]):
        ip1, in1 = res[f"op{j}p"], res[f"on{j}n"]
        ip2, in2 = res[f"ob{j}p"], res[f"ob{j}n"]
        if min(ip1, in1, ip2, in2) < 1e-9:
            cm = 0.0
        else:
            a, b = vf / ip1, vf / in1
            # Both solutions of the pair; their mean (equal in theory).
            cm = ((vf - ip2 * a) / in2 + (vf - in2 * b) / ip2) / 2
        r[pin_p] = vf / ip1 - cm if ip1 >= 1e-9 else vf / max(ip1, 1e-30)
        r[pin_n] = vf / in1 - cm if in1 >= 1e-9 else vf / max(in1, 1e-30)
        r_cm[j] = cm
    return (r, r_cm) if common else r


def swing_vs_IR(name, corner="typ", netlist_text=None, scheme="library"):
    """Check swing = I_tail x R_load within tech.SWING_TOLERANCE.

    For every input combination and output pair the low side's load carries
    the tail (one tail per output pair is assumed: the current is split
    evenly between output pairs). Also the two loads of a pair must agree
    (|R_P/R_N - 1|) and so must the swings of the two states, within the
    same tolerance: a wrong load shows as an asymmetric swing.
    """
    c = cells.cell(name)
    dc = dc_logic(name, corner, netlist_text, scheme)
    r, r_cm = load_resistance(name, corner, netlist_text, scheme, True)
    tol = tech.SWING_TOLERANCE
    errors, rows = list(dc["errors"]), []
    for row in dc["rows"]:
        i_pair = row["tail_current"] / len(c["outputs"])
        for j, (p, n) in enumerate(c["outputs"]):
            low_pin = n if row["expect"][j] else p
            ir = i_pair * r[low_pin]
            ratio = row["swing"][j] / ir
            rows.append({"inputs": row["inputs"], "output": (p, n),
                         "swing": row["swing"][j], "tail_current": i_pair,
                         "r_load": r[low_pin], "ir": ir, "ratio": ratio})
            if abs(ratio - 1) > tol:
                errors.append(f"{name} {corner} inputs {row['inputs']} "
                              f"{p}/{n}: swing {row['swing'][j]:.3f} V vs "
                              f"I*R {ir:.3f} V (ratio {ratio:.3f})")
    for j, (p, n) in enumerate(c["outputs"]):
        if abs(r[p] / r[n] - 1) > tol:
            errors.append(f"{name} {corner}: loads {p} {r[p]:.0f} ohm vs "
                          f"{n} {r[n]:.0f} ohm")
        sw = [row["swing"][j] for row in dc["rows"]]
        if max(sw) / min(sw) - 1 > tol:
            errors.append(f"{name} {corner}: {p}/{n} swings differ between "
                          f"states: {min(sw):.3f}..{max(sw):.3f} V")
    return {"rows": rows, "r_load": r, "r_common": r_cm, "errors": errors}


HEADROOM_UNITS = 2             # test stacks: a 200 uA (2 unit) cell


def _nmos(inst, d, g, s, w):
    fingers = max(1, round(w / tech.W_FINGER))
    return (f"XM{inst} {d} {g} {s} 0 sg13_lv_nmos w={w}u l={tech.L_MIN}u "
            f"ng={fingers}")


def _tail(tag, top, w):
    """The two-device tail at VBN from node `top` to VSS."""
    return [f"XM{tag}t1 {top} vbn {tag}ts 0 sg13_lv_nmos w={w}u "
            f"l={tech.TAIL_L}u ng={max(1, round(w / tech.W_FINGER))}",
            f"XM{tag}t2 {tag}ts vbn 0 0 sg13_lv_nmos w={w}u "
            f"l={tech.TAIL_L}u ng={max(1, round(w / tech.W_FINGER))}"]


def headroom(corner="slow", depths=(1, 2, 3), scheme="library",
             units=HEADROOM_UNITS, drive="base"):
    """Operating point of generic stacks of 1..3 switching levels over the
    two-device tail, every input steering the current down one path.

    Devices as the family `drive` sizes them (tech.FAMILIES): pairs
    pair_w_per_unit x units wide, tail devices TAIL_W_PER_UNIT x units, rppd
    loads of the family's load w per 2 units x units/2 by its length;
    three-level stacks with the wider pairs of three-level cells; the
    family's swing and (scheme "library") level step.
    Shifted input levels are CML levels less s steps of the scheme. Returns a list of rows, one per depth, with the common
    source voltage of each level, V(T), per tail-device V_DS, tail current,
    the share of it in the intended (Z_N) load ("steered": a scheme that
    keeps V(T) up by not switching the lower pairs shows here), margin
    V(T) - MIN_TAIL_STACK_V and ok (V(T) >= MIN_TAIL_STACK_V); the table
    is views/headroom.py's.
    """
    fam = tech.FAMILIES[drive]
    shifts, step = bench.LEVEL_SCHEMES[scheme]
    step = fam["level_step"] if step is None else step
    bias_text, bias_line = bench._bias(cells.FAMILY_CELLS[drive]["buffer"])
    hi, lo = bench._levels(corner, fam["swing"])
    v = sim.vdd(corner)
    body = [f"Vvdd vdd 0 {v}", f"Vvdd_bias vdd_bias 0 {v}", bias_line,
            f"Vl0h l0h 0 {hi}", f"Vl0l l0l 0 {lo}"]
    # l<s>h / l<s>l: the high / low levels s shifts down.
    for s in range(1, max(shifts) + 1):
        body += [f"Vl{s}h l{s}h 0 {hi - s * step}",
                 f"Vl{s}l l{s}l 0 {lo - s * step}"]
    w_tail = tech.TAIL_W_PER_UNIT * units
    w_load, l_load = fam["load"][0] * units / 2, fam["load"][1]
    ctl = ["op"]
    for d in depths:
        w_pair = fam["pair_w_per_unit"] * units * (
            tech.PAIR_W_3LEVEL_FACTOR if d == 3 else 1)
        # Each load on its own supply: the on-path (Z_N) share of the tail
        # current shows whether the inputs really steer it.
        body += [f"Vvdd{d}p vdd{d}p 0 {v}", f"Vvdd{d}n vdd{d}n 0 {v}",
                 f"XRp{d} d{d}zp vdd{d}p 0 rppd w={w_load}u l={l_load}u",
                 f"XRn{d} d{d}zn vdd{d}n 0 rppd w={w_load}u l={l_load}u"]
        for k in range(1, d + 1):
            src = f"d{d}t" if k == d else f"d{d}cs{k}"
            on_drain = f"d{d}zn" if k == 1 else f"d{d}cs{k - 1}"
            s = shifts[k - 1]
            body.append(_nmos(f"d{d}l{k}a", on_drain, f"l{s}h", src, w_pair))
            body.append(_nmos(f"d{d}l{k}b", f"d{d}zp", f"l{s}l", src, w_pair))
            ctl.append(sim.echo(f"d{d}cs{k}", f"v({src})"))
        body += _tail(f"d{d}", f"d{d}t", w_tail)
        ctl += [sim.echo(f"d{d}t", f"v(d{d}t)"),
                sim.echo(f"d{d}ts", f"v(d{d}ts)"),
                sim.echo(f"d{d}i", f"-i(vvdd{d}p)-i(vvdd{d}n)"),
                sim.echo(f"d{d}in", f"-i(vvdd{d}n)")]
    for s in range(max(shifts) + 1):
        ctl.append(sim.echo(f"l{s}h", f"v(l{s}h)"))
    res, _ = sim.run(sim.deck(corner, "\n".join(body), "\n".join(ctl),
                              [bias_text], "headroom"),
                     f"headroom-{drive}-{scheme}-{corner}")
    rows = []
    for d in depths:
        vt, vts = res[f"d{d}t"], res[f"d{d}ts"]
        rows.append({
            "depth": d, "scheme": scheme, "corner": corner, "drive": drive,
            "shifts": shifts, "step": step,
            "input_high": [res[f"l{shifts[k]}h"] for k in range(d)],
            "v_cs": [res[f"d{d}cs{k}"] for k in range(1, d + 1)],
            "v_t": vt, "vds_t1": vt - vts, "vds_t2": vts,
            "tail_current": res[f"d{d}i"],
            "steered": res[f"d{d}in"] / res[f"d{d}i"],
            "margin": vt - tech.MIN_TAIL_STACK_V,
            "ok": vt >= tech.MIN_TAIL_STACK_V})
    return rows


def follower_shift(name, corner="typ", netlist_text=None):
    """DC shift of a source-follower cell: its input pair at CML levels
    (A_P high = VDD), the high output's distance below VDD. Returns
    {"shift_v", "errors"}; an error when the shift is outside
    tech.FOLLOWER_SHIFT_V (one V_GS: the stated DC test of the cell)."""
    text, ports = bench.cell_netlist(name, netlist_text)
    bias_text, bias_line = bench._bias(name)
    v = sim.vdd(corner)
    body = [f"Vvdd vdd 0 {v}", f"Vvdd_bias vdd_bias 0 {v}", bias_line,
            bench._drive("in", ("ip", "in"), True, corner, cells.swing(name)),
            sim.instance("dut", name, ports, bench._conn(name, [("ip", "in")], [("op", "on")]))]
    ctl = "op\n" + sim.echo("zp", "v(op)")
    res, _ = sim.run(sim.deck(corner, "\n".join(body), ctl, [bias_text, text],
                              f"{name} follower shift"), f"{name}-shift-{corner}")
    shift = v - res["zp"]
    lo, hi = tech.FOLLOWER_SHIFT_V
    errors = [] if lo <= shift <= hi else [
        f"{name} {corner}: follower shift {shift:.3f} V outside {lo}-{hi} V"]
    return {"shift_v": shift, "errors": errors}


def bias_dc(corner="typ", netlist_text=None, name="ebcml_bias"):
    """VBN (V), the bias cell's supply current (A) and errors against
    tech.BIAS_CURRENT_UA (the replica bias: RBIAS_CURRENT_UA) / BIAS_VBN_V."""
    text, ports = bench.cell_netlist(name, netlist_text)
    v = sim.vdd(corner)
    body = f"Vvdd vdd 0 {v}\n" + sim.instance(
        "bias", name, ports, {"VBN": "vbn", "VDD": "vdd", "VSS": "0"})
    ctl = "op\n" + sim.echo("vbn", "v(vbn)") + sim.echo("i", "-i(vvdd)")
    res, _ = sim.run(sim.deck(corner, body, ctl, [text], "bias"),
                     f"bias-{corner}")
    lo, hi = (tech.RBIAS_CURRENT_UA if cells.cell(name).get("replica")
              else tech.BIAS_CURRENT_UA)[corner]
    errors = []
    if not lo <= res["i"] * 1e6 <= hi:
        errors.append(f"bias {corner}: current {res['i'] * 1e6:.1f} uA "
                      f"outside {lo}..{hi} uA")
    if not tech.BIAS_VBN_V[0] <= res["vbn"] <= tech.BIAS_VBN_V[1]:
        errors.append(f"bias {corner}: VBN {res['vbn']:.3f} V outside "
                      f"{tech.BIAS_VBN_V}")
    return {"vbn": res["vbn"], "current": res["i"], "errors": errors}


def rbias_swing_faults(swing, corner, buffer="ebcml_buf_10"):
    """The replica bias's DC test: the buffer's swing (V) within
    tech.RBIAS_SWING_TOL of its family's swing."""
    want = cells.swing(buffer)
    if abs(swing / want - 1) <= tech.RBIAS_SWING_TOL:
        return []
    return [f"{buffer} {corner}: swing {swing:.4f} V, more than "
            f"{tech.RBIAS_SWING_TOL:.0%} from {want:.2f} V (biased by ebcml_rbias)"]


def rbias_swing(corner="typ", netlist_text=None, name="ebcml_rbias",
                buffer="ebcml_buf_10"):
    """DC swing of `buffer` (its hand CDL) biased by the replica bias (its
    hand CDL, or netlist_text) on its own supply: the input pair held at
    the family's CML levels, then swapped; swing = half the difference of
    the two output differentials. Returns {"swing", "vbn", "current"
    (the bias's supply, A), "errors"}."""
    text, ports = bench.cell_netlist(name, netlist_text)
    buf_text, buf_ports = bench.cell_netlist(buffer)
    v, sw = sim.vdd(corner), cells.swing(buffer)
    body = "\n".join([
        f"Vvdd vdd 0 {v}", f"Vvdd_bias vdd_bias 0 {v}",
        sim.instance("bias", name, ports, {"VBN": "vbn", "VDD": "vdd_bias", "VSS": "0"}),
        bench._drive("in", ("ip", "in"), True, corner, sw).strip(),
        sim.instance("dut", buffer, buf_ports, bench._conn(buffer, [("ip", "in")],
                                                             [("op", "on")]))])
    hi, lo = v, v - sw
    ctl = ("op\n" + sim.echo("d1", "v(op)-v(on)") + sim.echo("vbn", "v(vbn)")
           + sim.echo("i", "-i(vvdd_bias)")
           + f"alter vinp dc={lo}\nalter vinn dc={hi}\nop\n"
           + sim.echo("d2", "v(op)-v(on)"))
    res, _ = sim.run(sim.deck(corner, body, ctl, [text, buf_text], f"{name} swing"),
                     f"{name}-swing-{corner}")
    swing = (res["d1"] - res["d2"]) / 2
    return {"swing": swing, "vbn": res["vbn"], "current": res["i"],
            "errors": rbias_swing_faults(swing, corner, buffer)}


def term_dc(corner="typ", netlist_text=None):
    """Resistance (ohm) from A_P and from A_N to VDD, each pin held at
    VDD - swing (the low CML level): R = swing / current.
    Errors against tech.TERM_R_NOM_OHM, TERM_R_TOL and TERM_MATCH_TOL."""
    text, ports = bench.cell_netlist("ebcml_term", netlist_text)
    v, swing = sim.vdd(corner), cells.swing("ebcml_term")
    body = "\n".join([
        f"Vvdd vdd 0 {v}", f"Vfp ap 0 {v - swing}",
        f"Vfn an 0 {v - swing}",
        sim.instance("term", "ebcml_term", ports,
                     {"A_P": "ap", "A_N": "an", "VBN": "0", "VDD": "vdd",
                      "VSS": "0"})])
    ctl = ("op\n" + sim.echo("rp", f"{swing}/i(vfp)")
           + sim.echo("rn", f"{swing}/i(vfn)"))
    res, _ = sim.run(sim.deck(corner, body, ctl, [text], "term"),
                     f"term-{corner}")
    tol, nom = tech.TERM_R_TOL[corner], tech.TERM_R_NOM_OHM
    errors = [f"term {corner}: {pin} {r:.0f} ohm outside {nom:.0f} ohm "
              f"+-{tol:.0%}" for pin, r in (("A_P", res["rp"]),
                                           ("A_N", res["rn"]))
              if abs(r / nom - 1) > tol]
    if abs(res["rp"] / res["rn"] - 1) > tech.TERM_MATCH_TOL:
        errors.append(f"term {corner}: A_P {res['rp']:.0f} ohm vs A_N "
                      f"{res['rn']:.0f} ohm")
    return {"A_P": res["rp"], "A_N": res["rn"], "errors": errors}


def transparent_headroom(name="ebcml_xorlatch_1", corner="slow",
                         scheme="library"):
    """DC, clock at 1, every data combination, on the hand CDL (its node
    names are known): V(T) (the tail top), V(TS) (between the two tail
    devices) and the tail current. Returns rows [{combo, vt, vts, itail}]."""
    c = cells.cell(name)
    text, ports = bench.cell_netlist(name)
    bias_text, bias_line = bench._bias(name)
    v = sim.vdd(corner)
    ck_idx = cells.clock_index(name)
    data_idx = [j for j in range(len(c["inputs"])) if j != ck_idx]
    body = [f"Vvdd_bias vdd_bias 0 {v}", bias_line]
    ctl = ["op"]
    combos = list(latch.sequence(name))[:2 ** len(data_idx)]
    for k, combo in enumerate(combos):
        conn = {"VBN": "vbn", "VDD": f"vdd{k}", "VSS": "0",
                "Z_P": f"z{k}p", "Z_N": f"z{k}n"}
        body.append(f"Vvdd{k} vdd{k} 0 {v}")
        for j, pair in enumerate(c["inputs"]):
            nets = (f"i{k}_{j}p", f"i{k}_{j}n")
            conn.update(zip(pair, nets))
            val = True if j == ck_idx else combo[data_idx.index(j)]
            body.append(bench._drive(f"i{k}_{j}", nets, val, corner, cells.swing(name),
                                     bench.pair_shift(name, j, scheme)))
        body.append(sim.instance(f"d{k}", name, ports, conn))
        ctl += [sim.echo(f"vt{k}", f"v(xd{k}.t)"),
                sim.echo(f"vts{k}", f"v(xd{k}.ts)"),
                sim.echo(f"it{k}", f"-i(vvdd{k})"),
                sim.echo(f"dz{k}", f"v(z{k}p)-v(z{k}n)")]
    res, _ = sim.run(sim.deck(corner, "\n".join(body), "\n".join(ctl),
                              [bias_text, text], f"{name} headroom"),
                     f"{name}-headroom-{corner}")
    return [{"combo": combo, "vt": res[f"vt{k}"], "vts": res[f"vts{k}"],
             "itail": res[f"it{k}"], "dz": res[f"dz{k}"]}
            for k, combo in enumerate(combos)]
