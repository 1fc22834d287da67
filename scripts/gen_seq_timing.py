#!/usr/bin/env python3
"""Write benches/seq_timing.sp and seq_timing_margin.sp: the sequencer's input timing at the
datasheet's setup and hold, and 1 ns inside them.

The deck holds the sequencer (seq_rc, build/seq/seq_rc.spice: the kit cells from their extracted
layouts, with junction areas, and estimated wire loads) and what its outputs and CLK drive in the macro
(benches/seq_loads.spice). Every input comes from a sky130_fd_sc_hd__buf_2, CLK from a
sky130_fd_sc_hd__clkbuf_16, with 0.1 ns source edges. Setup and hold are taken at the macro's
pins at VDD/2: a first 0.45 us transient, with RST_N held low, measures each buffer's rising
and falling delay to its pin, and the sources of the main transient are moved earlier by it.

At each clock edge that the bench gives a value to an input (EN, WE, RET, TRIM), the input holds
that value only from its setup before the edge to its hold after it, and the complement outside
that window: so EN and WE change at their setup before every access, RET rises at its hold after
every access edge and falls at its setup before the next, TRIM changes at its setup and at its
hold. The sequence, all pin times:
  - RST_N rises at 0.5 us; 8 edges at 2 MHz count the wake (RDY rises at the 8th).
  - 7 edges at 10 MHz: write + TRIM 5, read + 5 (WE falls at its setup), read + 10, write + 10
    (WE rises at its setup), no access + 5, read + 5, and the entry edge: RET with a write
    presented and TRIM 10. Each access must start (a write: WEN; a read: SAE), and no other;
    the trim register must take each code (a code that repeats the last one is the hold's
    test: TRIM turns to the other code at its hold), and keep 5 at the entry edge, where RDY
    falls and BOOST rises.
  - 24 edges at 2 MHz count the boosted entry (RET 0 from its hold after the entry edge until
    1 us later, then 1): BOOST falls at the 24th.
  - 5 edges at 10 MHz in retention, RET held 1: the sequencer's gated clock stays low.
  - the clock stops low for 1.2 us; RET falls 0.15 us into the stop and rises at its setup
    before the next edge, which must not wake the sequencer (PG_N and SLEEP stay 1, the gated
    clock low).
  - the wake edge 0.5 us later: RET 0 from its setup to its hold, then 1 for 0.25 us, then 0;
    PG_N falls before the next edge, SLEEP at the 4th edge after it, RDY rises at the 8th
    (2 MHz).
  - 2 edges at 10 MHz: read + TRIM 10 (WE falls at its setup), write + 10.
Figures: seq_timing prints fails (checks failed with the datasheet's figures, DATASHEET below:
setup 6 ns for EN, WE and RET and 3 ns for TRIM; hold 3 ns for EN, WE and RET and 6 ns for
TRIM); seq_timing_margin prints fails_margin (the same with every setup and hold 1 ns
shorter). seq_timing also prints the
delays behind them (ns): d_clk_gclk and
d_clk_tclk (CLK pin rising to the gated clock and to the trim register's clock, first access
edge), d_we_rdq (WE pin falling to RDQ rising, second access edge), s_rdq (RDQ rising to timing's
qualifier latch closing, CLKB falling), tsu_we_pin (WE falling at its pin to CLK rising at its
pin, the check of the pin timing), d_ret_ren and s_ren (at the edge after the stopped clock: RET
rising at its pin to the clock gate's enable falling, and that to CLK rising at its pin).

usage: gen_seq_timing.py [FOLDER]   (default benches): writes seq_timing.sp and
seq_timing_margin.sp
"""
import sys

INPUTS = ["EN", "WE", "RET", "TRIM0", "TRIM1", "TRIM2", "TRIM3"]
INIT = {"EN": 0, "WE": 0, "RET": 0, "TRIM0": 1, "TRIM1": 1, "TRIM2": 1, "TRIM3": 1}
SETUP = {"EN": "tsu", "WE": "tsu", "RET": "tsu", "TRIM0": "tsu_trim", "TRIM1": "tsu_trim",
         "TRIM2": "tsu_trim", "TRIM3": "tsu_trim"}
HOLD = {"EN": "th", "WE": "th", "RET": "th", "TRIM0": "th_trim", "TRIM1": "th_trim",
        "TRIM2": "th_trim", "TRIM3": "th_trim"}
EDGE_NS = 0.1  # source edges
# the datasheet's input timing at the pins (ns): setup of EN, WE and RET (tsu) and of TRIM
# (tsu_trim), hold of EN, WE and RET (th) and of TRIM (th_trim); the margin deck takes 1 ns
# off each
DATASHEET = {"tsu": 6, "tsu_trim": 3, "th": 3, "th_trim": 6}
MARGIN_NS = 1


class Plan:
    def __init__(self):
        self.t = {s: [] for s in INPUTS}     # (pin time expression in ns, value)
        self.clk = []                        # (rise ns, fall ns)
        self.checks = []                     # (name, ngspice let expression of a failure)
        self.meas = []

    def edge(self, t, high=50.0):
        self.clk.append((t, t + high))

    def run(self, t, n, period, high=50.0):
        """n edges from t, period apart; returns the last edge's time."""
        for k in range(n):
            self.edge(t + k * period, high)
        return t + (n - 1) * period

    def window(self, t_edge, values, t_next_values_edge=None):
        """values: {input: v} held from tsu before t_edge to its hold after it; the complement
        of the next window's value outside (written when the next window is set)."""
        for s, v in values.items():
            self.t[s].append((f"{t_edge:.3f}-{SETUP[s]}", v))
            self.t[s].append((f"{t_edge:.3f}+{HOLD[s]}", None))  # filled in by finish()

    def steady(self, t, values):
        for s, v in values.items():
            self.t[s].append((f"{t:.3f}", v))

    def finish(self):
        """Replace each hold's None by the complement of the input's next window value, or of
        its own window's value when a steady value comes next."""
        for s in INPUTS:
            ev = self.t[s]
            for i, (when, v) in enumerate(ev):
                if v is None:
                    nxt = ev[i + 1] if i + 1 < len(ev) else None
                    if nxt is not None and "-tsu" in nxt[0]:
                        ev[i] = (when, 1 - nxt[1])
                    else:
                        ev[i] = (when, 1 - ev[i - 1][1])


def trim_bits(code):
    return {f"TRIM{i}": (code >> i) & 1 for i in range(4)}


def access(kind):
    return {"write": {"EN": 1, "WE": 1}, "read": {"EN": 1, "WE": 0},
            "none": {"EN": 0, "WE": 0}}[kind]


def build():
    p = Plan()
    checks = []
    # counted wake from RST_N at 500 ns: 8 edges at 2 MHz
    t_rdy = p.run(750.0, 8, 500.0, 250.0)
    # accesses at 10 MHz
    seq = [("write", 5), ("read", 5), ("read", 10), ("write", 10), ("none", 5), ("read", 5)]
    # before the first window every input at its complement
    p.steady(t_rdy + 200.0, dict(EN=0, WE=0, RET=1, **trim_bits(10)))
    t = t_rdy + 500.0
    code = 15
    for k, (kind, c) in enumerate(seq, 1):
        p.edge(t)
        v = dict(access(kind), RET=0, **trim_bits(c))
        p.window(t, v)
        checks.append(("access", f"a{k}", t, kind, c))
        code = c
        t += 100.0
    t_entry = t
    p.edge(t_entry, 50.0)
    p.window(t_entry, dict(EN=1, WE=1, RET=1, **trim_bits(10)))
    checks.append(("entry", "a7", t_entry, None, code))
    # after the entry edge: EN, WE 0 and TRIM 5 (the complement of its 10) steady; RET 0 (its
    # complement) then 1 from 1 us after the entry edge
    p.steady(t_entry + 50.0, dict(EN=0, WE=0, **trim_bits(5)))
    p.steady(t_entry + 1000.0, dict(RET=1))
    t_b24 = p.run(t_entry + 500.0, 24, 500.0, 250.0)
    checks.append(("boost", "b24", t_b24, None, None))
    t_r5 = p.run(t_b24 + 100.0, 5, 100.0)
    # clock stopped low; RET falls 150 ns into the stop, rises at its setup before the next edge
    t_s1 = t_r5 + 1250.0
    p.steady(t_r5 + 200.0, dict(RET=0))
    p.edge(t_s1, 250.0)
    p.t["RET"].append((f"{t_s1:.3f}-tsu", 1))
    checks.append(("asleep", "s1", t_b24, None, t_s1))
    # the wake edge
    t_w0 = t_s1 + 500.0
    p.edge(t_w0, 250.0)
    p.t["RET"].append((f"{t_w0:.3f}-tsu", 0))
    p.t["RET"].append((f"{t_w0:.3f}+th", 1))
    p.t["RET"].append((f"{t_w0 + 250.0:.3f}", 0))
    t_w8 = p.run(t_w0 + 500.0, 8, 500.0, 250.0)
    checks.append(("wake", "w0", t_w0, None, t_w8))
    # two accesses after the wake
    t = t_w8 + 500.0
    p.steady(t_w8 + 200.0, dict(EN=0, WE=1, RET=1, **trim_bits(5)))
    for k, (kind, c) in enumerate([("read", 10), ("write", 10)], 1):
        p.edge(t)
        p.window(t, dict(access(kind), RET=0, **trim_bits(c)))
        checks.append(("access", f"c{k}", t, kind, c))
        t += 100.0
    t_end = t
    p.finish()
    return p, checks, t_end


def num(x):
    return f"{x:g}"


def pwl_input(p, s):
    """PWL of the source of input s: pin times moved earlier by the buffer's delay."""
    v = INIT[s]
    low = s.lower()
    # calibration while RST_N is low: each input leaves its initial value at 100 ns and comes
    # back at 300 ns (source times)
    pts = [f"0 {{vdd*{v}}}",
           f"100n {{vdd*{v}}} {num(100 + EDGE_NS)}n {{vdd*{1 - v}}}",
           f"300n {{vdd*{1 - v}}} {num(300 + EDGE_NS)}n {{vdd*{v}}}"]
    for when, new in p.t[s]:
        if new == v:
            continue
        d = f"d_{low}_{'r' if new else 'f'}"
        t0 = f"{{({when}-{d})*1n}}"
        t1 = f"{{({when}-{d}+{EDGE_NS})*1n}}"
        pts.append(f"{t0} {{vdd*{v}}} {t1} {{vdd*{new}}}")
        v = new
    return pts


def pwl_clock(p):
    pts = ["0 0", "100n 0 100.1n {vdd} 300n {vdd} 300.1n 0"]
    clk = sorted(p.clk)
    # CLK high for the time asked, at most half the time to the next edge
    clk = [(r, min(f, r + (clk[i + 1][0] - r) / 2) if i + 1 < len(clk) else f)
           for i, (r, f) in enumerate(clk)]
    for rise, fall in clk:
        pts.append(f"{{({rise:.3f}-d_clk_r)*1n}} 0 {{({rise:.3f}-d_clk_r+{EDGE_NS})*1n}} {{vdd}}")
        pts.append(f"{{({fall:.3f}-d_clk_f)*1n}} {{vdd}} {{({fall:.3f}-d_clk_f+{EDGE_NS})*1n}} 0")
    return pts


def wrap(head, pts, width=96):
    lines, cur = [], head + "("
    for x in pts:
        if len(cur) + len(x) + 1 > width:
            lines.append(cur)
            cur = "+ "
        cur += x + " "
    lines.append(cur.rstrip() + ")")
    return lines


def control(checks, t_end):
    c = []
    a = c.append
    a("let vh = v(vdd)[0]/2")
    a("let f = 0")
    for kind, name, t, what, arg in checks:
        if kind == "access" or kind == "entry":
            lo, hi = t, t + 90.0
            a(f"meas tran {name}_wen max v(wen) from={num(lo)}n to={num(hi)}n")
            a(f"meas tran {name}_sae max v(sae) from={num(lo)}n to={num(hi)}n")
            a(f"meas tran {name}_fen max v(fen) from={num(lo)}n to={num(hi)}n")
            for i in range(4):
                a(f"meas tran {name}_tq{i} find v(tq{i}) at={num(hi)}n")
            a(f"let {name}_c = ({name}_tq0 gt vh) + 2*({name}_tq1 gt vh) + 4*({name}_tq2 gt vh)"
              f" + 8*({name}_tq3 gt vh)")
            if kind == "access":
                wr = "1" if what == "write" else "0"
                rd = "1" if what == "read" else "0"
                a(f"let {name}_f = (({name}_wen gt vh) ne {wr}) + (({name}_sae gt vh) ne {rd})"
                  f" + ({name}_c ne {arg})")
                a(f"echo \"{name}: {what}, TRIM {arg}: WEN $&{name}_wen SAE $&{name}_sae"
                  f" FEN $&{name}_fen TQ $&{name}_c checks failed $&{name}_f\"")
            else:
                a(f"meas tran {name}_rdy find v(rdy) at={num(hi)}n")
                a(f"meas tran {name}_boost find v(boost) at={num(hi)}n")
                a(f"meas tran {name}_tclk max v(xseq.tclk) from={num(lo)}n to={num(hi)}n")
                a(f"let {name}_f = ({name}_wen gt vh) + ({name}_sae gt vh) + ({name}_fen gt vh)"
                  f" + ({name}_c ne {arg}) + ({name}_rdy gt vh) + ({name}_boost lt vh)"
                  f" + ({name}_tclk gt vh)")
                a(f"echo \"{name}: entry edge, TQ kept {arg}: WEN $&{name}_wen SAE $&{name}_sae"
                  f" FEN $&{name}_fen TQ $&{name}_c RDY $&{name}_rdy BOOST $&{name}_boost"
                  f" TCLK $&{name}_tclk checks failed $&{name}_f\"")
        elif kind == "boost":
            a(f"meas tran b23_boost find v(boost) at={num(t - 10.0)}n")
            a(f"meas tran b24_boost find v(boost) at={num(t + 240.0)}n")
            a("let b24_f = (b23_boost lt vh) + (b24_boost gt vh)")
            a("echo \"b24: BOOST before $&b23_boost after $&b24_boost checks failed $&b24_f\"")
            name = "b24"
        elif kind == "asleep":
            t_s1 = arg
            a(f"meas tran s1_gclk max v(xseq.gclk) from={num(t + 80.0)}n to={num(t_s1 + 240.0)}n")
            a(f"meas tran s1_pg find v(pg_n) at={num(t_s1 + 240.0)}n")
            a(f"meas tran s1_sleep find v(sleep) at={num(t_s1 + 240.0)}n")
            a("let s1_f = (s1_gclk gt vh) + (s1_pg lt vh) + (s1_sleep lt vh)")
            a("echo \"s1: asleep through the stopped clock: GCLK max $&s1_gclk PG_N $&s1_pg"
              " SLEEP $&s1_sleep checks failed $&s1_f\"")
        elif kind == "wake":
            t_w8 = arg
            a(f"meas tran w0_pg find v(pg_n) at={num(t + 400.0)}n")
            a(f"meas tran w3_sleep find v(sleep) at={num(t + 2000.0 - 10.0)}n")
            a(f"meas tran w4_sleep find v(sleep) at={num(t + 2000.0 + 400.0)}n")
            a(f"meas tran w7_rdy find v(rdy) at={num(t_w8 - 10.0)}n")
            a(f"meas tran w8_rdy find v(rdy) at={num(t_w8 + 400.0)}n")
            a("let w0_f = (w0_pg gt vh) + (w3_sleep lt vh) + (w4_sleep gt vh) + (w7_rdy gt vh)"
              " + (w8_rdy lt vh)")
            a("echo \"w0: wake: PG_N $&w0_pg SLEEP $&w3_sleep then $&w4_sleep RDY $&w7_rdy then"
              " $&w8_rdy checks failed $&w0_f\"")
        a(f"let f = f + {name}_f")
    return c


def deck(margin=False):
    p, checks, t_end = build()
    L = []
    a = L.append
    if margin:
        a("seq_timing_margin: the sequencer's inputs 1 ns inside the datasheet's setup and hold")
    else:
        a("seq_timing: the sequencer's inputs at the datasheet's setup and hold, at the pins")
    a("* generated by scripts/gen_seq_timing.py; do not edit (what it runs: the script's text)")
    a(".include $ROOT/model/trim_codes.spice")
    if margin:
        a(f"* the datasheet's setups and holds less {MARGIN_NS} ns (ns); the buffers' delays to the")
        a("* pins (ns, measured below)")
        a(".param " + " ".join(f"{k}={num(v - MARGIN_NS)}" for k, v in DATASHEET.items()))
    else:
        a("* the datasheet's setups and holds (ns); the buffers' delays to the pins (ns, measured")
        a("* below)")
        a(".param " + " ".join(f"{k}={num(v)}" for k, v in DATASHEET.items()))
    a(".param d_clk_r=0 d_clk_f=0 " + " ".join(f"d_{s.lower()}_r=0 d_{s.lower()}_f=0"
                                              for s in INPUTS))
    a("vdd VDD 0 {vdd}")
    a("vtb VTB 0 {vdd}")
    L += wrap("vs_clk S_CLK 0 pwl", pwl_clock(p))
    a("xb_clk S_CLK 0 0 VTB VTB CLK sky130_fd_sc_hd__clkbuf_16")
    a(f"vs_rst S_RST 0 pwl(0 0 500n 0 {num(500 + EDGE_NS)}n {{vdd}})")
    a("xb_rst S_RST 0 0 VTB VTB RST_N sky130_fd_sc_hd__buf_2")
    for s in INPUTS:
        L += wrap(f"vs_{s.lower()} S_{s} 0 pwl", pwl_input(p, s))
        a(f"xb_{s.lower()} S_{s} 0 0 VTB VTB {s} sky130_fd_sc_hd__buf_2")
    a("* address and data held (their timing is the column's and periph_access's)")
    a("vs_az S_AZ 0 0")
    a("xb_az S_AZ 0 0 VTB VTB AZ sky130_fd_sc_hd__buf_2")
    a("vs_d S_D 0 {vdd}")
    a("xb_d S_D 0 0 VTB VTB DIN sky130_fd_sc_hd__buf_2")
    a("xseq CLK RST_N EN WE RET TRIM0 TRIM1 TRIM2 TRIM3 RDQ WRQ TQ0 TQ1 TQ2 TQ3 PG_N SLEEP RETEN"
      " BOOST")
    a("+ BYP_N RDY VDD 0 seq_rc")
    a(".include $ROOT/benches/seq_loads.spice")
    a(".options klu method=gear")
    a(".option gmin=1e-15")
    a(".save v(VDD) v(S_CLK) v(CLK) v(xseq.ren) " + " ".join(f"v(S_{s}) v({s})" for s in INPUTS))
    a("+ v(RDQ) v(WRQ) v(xtim.CLKB) v(WEN) v(FEN) v(SAE) v(RDY) v(TQ0) v(TQ1) v(TQ2) v(TQ3)")
    a("+ v(xseq.tclk) v(xseq.gclk) v(PG_N) v(SLEEP) v(BOOST)")
    a(".control")
    a("* the buffers' delays to the pins, RST_N low: each input and CLK rise at 100 ns and fall")
    a("* at 300 ns at their sources")
    a("tran 0.02n 450n 0 10n")
    a("let vh = v(vdd)[0]/2")
    for s in ["CLK"] + INPUTS:
        low = s.lower()
        for e, k in (("rise", "r"), ("fall", "f")):
            a(f"meas tran dd_{low}_{k} trig v(s_{low}) val=vh {e}=1 targ v({low}) val=vh {e}=1")
            a(f"let dn = dd_{low}_{k}*1e9")
            a("set dv = \"$&dn\"")
            a(f"alterparam d_{low}_{k} = $dv")
        a(f"echo \"{low}: buffer delay rise $&dd_{low}_r fall $&dd_{low}_f\"")
    a("reset")
    a(f"tran 0.02n {num(t_end)}n 0 10n")
    for line in control(checks, t_end):
        a(line)
    if margin:
        a("echo \"fails_margin = $&f\"")
    else:
        a("echo \"fails = $&f\"")
        t_a1, t_a2 = checks[0][2], checks[1][2]
        a(f"meas tran t_c1 when v(clk)=vh rise=1 td={num(t_a1 - 20)}n")
        a(f"meas tran t_g1 when v(xseq.gclk)=vh rise=1 td={num(t_a1 - 20)}n")
        a(f"meas tran t_t1 when v(xseq.tclk)=vh rise=1 td={num(t_a1 - 20)}n")
        a("let d_clk_gclk_ns = (t_g1 - t_c1)*1e9")
        a("let d_clk_tclk_ns = (t_t1 - t_c1)*1e9")
        a(f"meas tran t_c2 when v(clk)=vh rise=1 td={num(t_a2 - 20)}n")
        a(f"meas tran t_we2 when v(we)=vh fall=1 td={num(t_a2 - 20)}n")
        a(f"meas tran t_rdq2 when v(rdq)=vh rise=1 td={num(t_a2 - 20)}n")
        a(f"meas tran t_ckb2 when v(xtim.clkb)=vh fall=1 td={num(t_a2 - 20)}n")
        a("let d_we_rdq_ns = (t_rdq2 - t_we2)*1e9")
        a("let s_rdq_ns = (t_ckb2 - t_rdq2)*1e9")
        a("let tsu_we_pin_ns = (t_c2 - t_we2)*1e9")
        # the edge after the stopped clock: RET rising at its pin to the clock gate's enable
        # falling, and that to CLK rising at its pin
        t_s1 = [c for c in checks if c[0] == "asleep"][0][4]
        a(f"meas tran t_rs when v(ret)=vh rise=1 td={num(t_s1 - 20)}n")
        a(f"meas tran t_es when v(xseq.ren)=vh fall=1 td={num(t_s1 - 20)}n")
        a(f"meas tran t_cs when v(clk)=vh rise=1 td={num(t_s1 - 20)}n")
        a("let d_ret_ren_ns = (t_es - t_rs)*1e9")
        a("let s_ren_ns = (t_cs - t_es)*1e9")
        for n in ["d_clk_gclk_ns", "d_clk_tclk_ns", "d_we_rdq_ns", "s_rdq_ns", "tsu_we_pin_ns",
                  "d_ret_ren_ns", "s_ren_ns"]:
            a(f"echo \"{n} = $&{n}\"")
    a(".endc")
    a(".end")
    return "\n".join(L) + "\n"


def main(argv):
    folder = argv[1] if len(argv) > 1 else "benches"
    for name, margin in (("seq_timing", False), ("seq_timing_margin", True)):
        with open(f"{folder}/{name}.sp", "w") as f:
            f.write(deck(margin))


if __name__ == "__main__":
    main(sys.argv)
